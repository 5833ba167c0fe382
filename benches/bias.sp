* jali_bias bias bench

* supply with 20 mV ripple at 100 MHz from 30 ns
VCC vcc 0 SIN({vdd} 20m 100meg 30n)
VSUPPLY vcc vcc_bias 0

* enable at 1 ns, low from 15 to 17 ns, 100 ps edges through 50 ohm
VEN en_drive 0 PWL(0 0 1n 0 1.1n {vdd} 15n {vdd} 15.1n 0 17n 0 17.1n {vdd})
REN en_drive en 50

* reference current from a source on VCC
IREF vcc iref_source DC 100u AC 1
RIREF vcc iref_source 1meg
CIREF vcc iref_source 1p
VIREF iref_source iref 0

* emitter node of every tail, VBE and 0.15 V below VCC
VEMITTER vcc emitter 0.95

* hold sink drains and hold switch gates
VSINK sink 0 0.5
XMswitch sink start sink 0 sg13_hv_nmos w=100u l=0.45u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

* bias block
XBIAS iref en nb vc ns start vcc_bias 0 jali_bias

* tail sources on NB
XMsource1 tail1 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource2 tail2 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource3 tail3 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource4 tail4 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource5 tail5 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource6 tail6 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource7 tail7 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource8 tail8 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource9 tail9 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource10 tail10 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource11 tail11 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource12 tail12 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource13 tail13 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource14 tail14 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource15 tail15 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource16 tail16 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource17 tail17 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource18 tail18 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource19 tail19 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource20 tail20 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource21 tail21 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource22 tail22 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource23 tail23 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource24 tail24 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource25 tail25 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource26 tail26 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource27 tail27 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource28 tail28 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource29 tail29 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource30 tail30 nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* tail cascodes on VC
XMcascode1 emitter vc tail1 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode2 emitter vc tail2 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode3 emitter vc tail3 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode4 emitter vc tail4 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode5 emitter vc tail5 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode6 emitter vc tail6 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode7 emitter vc tail7 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode8 emitter vc tail8 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode9 emitter vc tail9 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode10 emitter vc tail10 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode11 emitter vc tail11 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode12 emitter vc tail12 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode13 emitter vc tail13 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode14 emitter vc tail14 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode15 emitter vc tail15 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode16 emitter vc tail16 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode17 emitter vc tail17 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode18 emitter vc tail18 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode19 emitter vc tail19 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode20 emitter vc tail20 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode21 emitter vc tail21 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode22 emitter vc tail22 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode23 emitter vc tail23 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode24 emitter vc tail24 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode25 emitter vc tail25 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode26 emitter vc tail26 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode27 emitter vc tail27 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode28 emitter vc tail28 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode29 emitter vc tail29 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode30 emitter vc tail30 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* hold sinks on NS
XMsink1 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink2 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink3 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink4 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink5 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink6 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink7 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink8 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink9 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink10 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink11 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink12 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink13 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink14 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink15 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink16 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink17 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink18 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink19 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink20 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink21 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink22 sink ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(en) v(nb) v(vc) v(ns) v(start) v(vcc) v(iref) v(tail1) v(xbias.filtered) i(vsupply) i(viref) i(vemitter)

* run the enable sequence, then the ripple
tran 10p 90n

* supply and thresholds
meas tran supply avg v(vcc) from=0 to=1n
let half = supply/2
meas tran nb_final avg v(nb) from=27n to=29.5n
meas tran vc_final avg v(vc) from=27n to=29.5n

* settling after the first enable
meas tran en_rise when v(en)=$&half rise=1
let nb_error = abs(v(nb)/nb_final - 1)
let vc_error = abs(v(vc)/vc_final - 1)
meas tran nb_settled when nb_error=0.02 fall=last from=1n to=14.9n
meas tran vc_settled when vc_error=0.02 fall=last from=1n to=14.9n
let nb_settle_ns = (nb_settled - en_rise)*1e9
let vc_settle_ns = (vc_settled - en_rise)*1e9

* start timing
meas tran start_fall when v(start)=$&half fall=1
meas tran en_fall when v(en)=$&half fall=1
meas tran start_rise when v(start)=$&half rise=1
meas tran en_rise2 when v(en)=$&half rise=2
meas tran start_fall2 when v(start)=$&half fall=2
let start_delay_ns = (start_fall - en_rise)*1e9
let start_reset_ns = (start_rise - en_fall)*1e9
let start_restart_ns = (start_fall2 - en_rise2)*1e9

* currents
meas tran tail avg i(vemitter) from=27n to=29.5n
meas tran tail_drain avg v(tail1) from=27n to=29.5n
meas tran ns_hold avg v(ns) from=4n to=4.5n
meas tran supply_on avg i(vsupply) from=27n to=29.5n
meas tran iref_on avg i(viref) from=27n to=29.5n
meas tran supply_off avg i(vsupply) from=0.2n to=0.9n
meas tran iref_off avg i(viref) from=0.2n to=0.9n
let tail_ma = tail*1e3
* Count IREF in the bias current, since its source sits on VCC.
let ibias_on_ma = (supply_on + iref_on)*1e3
let ibias_off_ma = (supply_off + iref_off)*1e3

* ripple over the last period
meas tran tail_max max i(vemitter) from=80n to=90n
meas tran tail_min min i(vemitter) from=80n to=90n
meas tran tail_mean avg i(vemitter) from=80n to=90n
let tail_ripple_pct = (tail_max - tail_min)/tail_mean*100

* print figures
echo "nb_settle_ns = $&nb_settle_ns"
echo "vc_settle_ns = $&vc_settle_ns"
echo "start_delay_ns = $&start_delay_ns"
echo "start_reset_ns = $&start_reset_ns"
echo "start_restart_ns = $&start_restart_ns"
echo "tail_ma = $&tail_ma"
echo "tail_drain_v = $&tail_drain"
echo "nb_v = $&nb_final"
echo "vc_v = $&vc_final"
echo "ns_hold_v = $&ns_hold"
echo "ibias_on_ma = $&ibias_on_ma"
echo "ibias_off_ma = $&ibias_off_ma"
echo "tail_ripple_pct = $&tail_ripple_pct"

* save waveforms
wrdata bias_wave.txt v(en) v(nb) v(vc) v(ns) v(start) i(vemitter)

* reference filter pole
ac dec 50 100k 1g
let filter_gain = mag(v(xbias.filtered))/mag(v(iref))
meas ac filter_pole when filter_gain=0.7071 fall=1
let filter_pole_mhz = filter_pole/1e6
echo "filter_pole_mhz = $&filter_pole_mhz"
.endc
.end
