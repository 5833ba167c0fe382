* jali_bias bias bench

* restart sequence on (steps = 1), or EN held high with 100 MHz ripple (steps = 0)
.param steps = 1 ripple = 0

* supply
VCC vcc 0 SIN({vdd} {ripple} 100meg 0)
VSUPPLY vcc vcc_bias 0

* EN at 1 ns, then low for 2, 10 and 50 ns, 100 ps edges through 50 ohm
VEN en_drive en_held PWL(0 0 1n 0 1.1n {steps*vdd} 15n {steps*vdd} 15.1n 0 17n 0 17.1n {steps*vdd}
+ 30n {steps*vdd} 30.1n 0 40n 0 40.1n {steps*vdd} 53n {steps*vdd} 53.1n 0 103n 0 103.1n {steps*vdd}
+ 120n {steps*vdd} 120.1n 0)
VHELD en_held 0 {(1-steps)*vdd}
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

* run the restart sequence
echo "bias: restart sequence"
tran 10p 122n

* supply and thresholds
meas tran supply avg v(vcc) from=0 to=1n
let half = supply/2
set vdd_nominal = "$&supply"

* settle and release after every EN rise
* Each final value is the mean over the 0.5 ns before the next EN fall.
compose rise_at values 1n 17n 40n 103n
compose fall_at values 15n 30n 53n 120n
let index = 0
let worst_margin = 1e3
let worst_nb = 0
let worst_vc = 0
foreach low first after2 after10 after50
  let from = rise_at[index]
  let to = fall_at[index]
  let final_from = to - 0.5n
  meas tran en_up when v(en)=$&half rise=1 from=$&from
  meas tran start_down when v(start)=$&half fall=1 from=$&from
  meas tran nb_end avg v(nb) from=$&final_from to=$&to
  meas tran vc_end avg v(vc) from=$&final_from to=$&to
  let nb_error = abs(v(nb)/nb_end - 1)
  let vc_error = abs(v(vc)/vc_end - 1)
  meas tran nb_in when nb_error=0.02 fall=last from=$&from to=$&to
  meas tran vc_in when vc_error=0.02 fall=last from=$&from to=$&to
  let nb_ns = (nb_in - en_up)*1e9
  let vc_ns = (vc_in - en_up)*1e9
  let start_ns = (start_down - en_up)*1e9
  let margin_ns = start_ns - max(nb_ns, vc_ns)
  echo "nb_settle_ns_$low = $&nb_ns"
  echo "vc_settle_ns_$low = $&vc_ns"
  echo "start_fall_ns_$low = $&start_ns"
  echo "margin_ns_$low = $&margin_ns"
  if index = 0
    let start_delay_ns = start_ns
    let ns_from = start_down - 1n
    let ns_to = start_down - 0.5n
  end
  if index = 1
    let start_restart_ns = start_ns
  end
  let worst_margin = min(worst_margin, margin_ns)
  let worst_nb = max(worst_nb, nb_ns)
  let worst_vc = max(worst_vc, vc_ns)
  unlet en_up start_down nb_end vc_end nb_in vc_in
  let index = index + 1
end

* start return after the first EN fall
meas tran en_fall when v(en)=$&half fall=1
meas tran start_rise when v(start)=$&half rise=1
let start_reset_ns = (start_rise - en_fall)*1e9

* hold bias and currents
meas tran ns_hold avg v(ns) from=$&ns_from to=$&ns_to
meas tran supply_off avg i(vsupply) from=95n to=102n
meas tran iref_off avg i(viref) from=95n to=102n
* Count IREF in the bias current, since its source sits on VCC.
let ibias_off_ma = (supply_off + iref_off)*1e3

* print restart figures
echo "nb_settle_ns = $&worst_nb"
echo "vc_settle_ns = $&worst_vc"
echo "release_margin_ns = $&worst_margin"
echo "start_delay_ns = $&start_delay_ns"
echo "start_reset_ns = $&start_reset_ns"
echo "start_restart_ns = $&start_restart_ns"
echo "ns_hold_v = $&ns_hold"
echo "ibias_off_ma = $&ibias_off_ma"

* save waveforms
wrdata bias_wave.txt v(en) v(nb) v(vc) v(ns) v(start) i(vemitter)

* run enabled from the operating point, with ripple
echo "bias: enabled with 20 mV ripple at 100 MHz"
alterparam steps = 0
alterparam ripple = 20m
reset
tran 10p 50n
meas tran tail avg i(vemitter) from=40n to=50n
meas tran tail_drain avg v(tail1) from=40n to=50n
meas tran nb_v avg v(nb) from=40n to=50n
meas tran vc_v avg v(vc) from=40n to=50n
meas tran supply_on avg i(vsupply) from=40n to=50n
meas tran iref_on avg i(viref) from=40n to=50n
meas tran tail_max max i(vemitter) from=40n to=50n
meas tran tail_min min i(vemitter) from=40n to=50n
let tail_ma = tail*1e3
let ibias_on_ma = (supply_on + iref_on)*1e3
let tail_ripple_pct = (tail_max - tail_min)/tail*100
echo "tail_ma = $&tail_ma"
echo "tail_drain_v = $&tail_drain"
echo "nb_v = $&nb_v"
echo "vc_v = $&vc_v"
echo "ibias_on_ma = $&ibias_on_ma"
echo "tail_ripple_pct = $&tail_ripple_pct"

* run enabled at each supply end
echo "bias: supply ends"
alterparam ripple = 0
alterparam vdd = 2.375
reset
tran 10p 10n
meas tran tail_low avg i(vemitter) from=5n to=10n
set tail_low = "$&tail_low"
alterparam vdd = 2.625
reset
tran 10p 10n
meas tran tail_high avg i(vemitter) from=5n to=10n
* Thirty units carry the tails of jali_inv, jali_buf and jali_driver.
let tail_low = $tail_low
let tail_ma_2v375 = tail_low*1e3
let tail_ma_2v625 = tail_high*1e3
let unit_ma_2v375 = tail_ma_2v375/30
let unit_ma_2v625 = tail_ma_2v625/30
let tail_pct_per_v = (tail_high - tail_low)/(0.25*(tail_high + tail_low)/2)*100
echo "tail_ma_2v375 = $&tail_ma_2v375"
echo "tail_ma_2v625 = $&tail_ma_2v625"
echo "unit_ma_2v375 = $&unit_ma_2v375"
echo "unit_ma_2v625 = $&unit_ma_2v625"
echo "tail_pct_per_v = $&tail_pct_per_v"

* reference filter pole
alterparam vdd = $vdd_nominal
alterparam steps = 1
reset
ac dec 50 100k 1g
let filter_gain = mag(v(xbias.filtered))/mag(v(iref))
meas ac filter_pole when filter_gain=0.7071 fall=1
let filter_pole_mhz = filter_pole/1e6
echo "filter_pole_mhz = $&filter_pole_mhz"
.endc
.end
