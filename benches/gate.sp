* jali_inv gate delay with its ladder load
.include $ROOT/cells/jali_joins.spice
.include $ROOT/benches/trim_code.spice

* supply
VCC vcc 0 {vdd}

* tail bias
* The NB reference is cascoded on VC like the tail, so each unit carries
* exactly its 0.5 mA with its drain near 0.5 V instead of at VGS.
Ibias 0 nbref 0.5m
XMbiascascode nbref vc nbmid 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMbias nbmid nbref 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
Rnb nbref nb 1k
Vcascode vcref 0 1.85
Rvc vcref vc 1k

* hold bias
* NS is live only during the hold, as from the bias block, and comes up after START.
Ihold 0 nsref PWL(0 0 2.4n 0 2.5n 0.5m)
XMholdcascode nsref vc nsmid 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMhold nsmid nsref 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
Rns nsref ns 100

* start control
* low while the edges run, high from 2.3 ns for the hold, released at 7 ns
Vstart startsrc 0 PWL(0 0 2.3n 0 2.4n {vdd} 7n {vdd} 7.05n 0)
Rstart startsrc start 1k

* input drive
* Each source is a drop below VCC: 0 is high and 0.28 V is low, 31 ps ramps for
* 25 ps 10-90. From 2.1 ns the inputs sit where the closed loop holds the far end
* (P6 at VCC - 0.52 V, N6 at VCC - 0.22 V), and a 20 mV step on INP at 6.5 ns
* probes the gain there.
Vinp vcc inpsrc PWL(0 0 0.5n 0 0.53125n 0.28 1.3n 0.28 1.33125n 0 2.1n 0 2.2n 0.52 6.5n 0.52 6.53125n 0.50)
Vinn vcc innsrc PWL(0 0.28 0.5n 0.28 0.53125n 0 1.3n 0 1.33125n 0.28 2.1n 0.28 2.2n 0.22)
Rinp inpsrc inp 100
Rinn innsrc inn 100

* inverter
Xinv inp inn p0 n0 nb vc ns start vcc 0 jali_inv

* ladder load, with the drawn core's wiring at its ends
Xladder p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 vcc 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 jali_ladder
Xcoils p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 jali_coils
Xjoins p0 n0 p6 n6 0 jali_line_joins

* far-end loads as in the loop
* The next inverter drives a ladder of its own, so its input carries the same
* Miller load as in the loop. The buffer drives the driver into its pads.
Xnext p6 n6 q0 n0next nb vc 0 0 vcc 0 jali_inv
Xladdernext q0 q1 q2 q3 q4 q5 q6 n0next m1 m2 m3 m4 m5 m6 vcc 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 jali_ladder
Xcoilsnext q0 q1 q2 q3 q4 q5 q6 n0next m1 m2 m3 m4 m5 m6 jali_coils
Xjoinsnext q0 n0next q6 m6 0 jali_line_joins
Xbuf p6 n6 bufp bufn nb vc vcc 0 jali_buf
Xdriver bufp bufn outp outn nb vc vcc 0 jali_driver
Xbufjoins bufp bufn 0 jali_buffer_joins
Xoutjoins outp outn 0 jali_output_joins
RLOADP vcc outp 50
RLOADN vcc outn 50
CPADP outp 0 150f
CPADN outn 0 150f
* collector runs to the pads, as in jali_top
CwOUTP outp 0 15f
CwOUTN outn 0 15f

.option method=gear reltol=1e-4
.save v(vcc) v(inp) v(inn) v(p0) v(n0) v(p6) v(n6) v(xinv.holdbase) v(xinv.basep) v(xinv.basen) v(xinv.emitter) v(xinv.hold) v(xinv.spare) v(xinv.tail1)

.control
set num_threads=1
option klu
tran 0.5p 7.5n 0 1p

* differential signals
let vin = v(inp) - v(inn)
let vout = v(p0) - v(n0)
let vfar = v(p6) - v(n6)

* find the crossings of both edges
meas tran tin_fall when vin=0 fall=1 from=0.4n
meas tran tout_fall_edge when vout=0 cross=1 from=0.4n to=1.3n
meas tran tfar_fall_edge when vfar=0 cross=1 from=0.4n to=1.3n
meas tran tin_rise when vin=0 rise=1 from=1.2n
meas tran tout_rise_edge when vout=0 cross=1 from=1.2n to=2.1n
meas tran tfar_rise_edge when vfar=0 cross=1 from=1.2n to=2.1n

* take the settled levels before and after each edge
meas tran out_start find vout at=0.45n
meas tran out_low_in find vout at=1.25n
meas tran out_high_in find vout at=2.05n
meas tran far_start find vfar at=0.45n
meas tran far_after find vfar at=1.25n

* check the sign of the gate
let inverts = (out_low_in gt 0.05) * (out_high_in lt -0.05) * (out_start lt -0.05)
echo "inverts = $&inverts"

* report the delays
let tg_in_fall = (tout_fall_edge - tin_fall) * 1e12
let tg_in_rise = (tout_rise_edge - tin_rise) * 1e12
let tg = (tg_in_fall + tg_in_rise) / 2
let td_ladder = ((tfar_fall_edge - tout_fall_edge) + (tfar_rise_edge - tout_rise_edge)) * 0.5e12
echo "tg_in_fall_ps = $&tg_in_fall"
echo "tg_in_rise_ps = $&tg_in_rise"
echo "tg_ps = $&tg"
echo "td_ladder_ps = $&td_ladder"
let half_period = tg + td_ladder
echo "half_period_ps = $&half_period"

* report the differential swings
let swing_p0 = abs(out_low_in - out_high_in) * 500
let swing_p6 = abs(far_after - far_start) * 500
echo "swing_p0_mv = $&swing_p0"
echo "swing_p6_mv = $&swing_p6"

* find the worst HBT junctions
let vce = vecmax(v(p0) - v(xinv.emitter))
let vce = vce + (vecmax(v(n0) - v(xinv.emitter)) - vce) * (vecmax(v(n0) - v(xinv.emitter)) gt vce)
let vce = vce + (vecmax(v(p0) - v(xinv.hold)) - vce) * (vecmax(v(p0) - v(xinv.hold)) gt vce)
let vce_max = vce + (vecmax(v(n0) - v(xinv.spare)) - vce) * (vecmax(v(n0) - v(xinv.spare)) gt vce)
let vbc = vecmax(v(xinv.basep) - v(p0))
let vbc = vbc + (vecmax(v(xinv.basen) - v(n0)) - vbc) * (vecmax(v(xinv.basen) - v(n0)) gt vbc)
let vbc = vbc + (vecmax(v(xinv.holdbase) - v(p0)) - vbc) * (vecmax(v(xinv.holdbase) - v(p0)) gt vbc)
let vbc_max = vbc + (vecmax(v(xinv.holdbase) - v(n0)) - vbc) * (vecmax(v(xinv.holdbase) - v(n0)) gt vbc)
echo "vce_max_v = $&vce_max"
echo "vbc_max_v = $&vbc_max"

* check the hold
* Take the gain from the second difference of three samples, so the slow
* settling of NS cancels.
meas tran hold_p0 find v(p0) at=6.4n
meas tran hold_vcc find v(vcc) at=6.4n
meas tran hold_before find vout at=6.2n
meas tran hold_at find vout at=6.5n
meas tran hold_after find vout at=6.8n
let hold_p0_v = hold_p0 - hold_vcc
let hold_gain = abs(hold_after - 2 * hold_at + hold_before) / 0.02
echo "hold_p0_v = $&hold_p0_v"
echo "hold_gain = $&hold_gain"

* report the tail
meas tran tail_drain find v(xinv.tail1) at=0.45n
echo "tail_drain_v = $&tail_drain"
.endc
.end
