* jali_bias tail bias and enable

.subckt jali_bias IREF EN NB VC NS START VCC GND

* sink the reference
* 10/1 um puts IREF near 1.1 V, so the copy below stays saturated at slow_cold and 85 C
XMreference IREF IREF GND GND sg13_hv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* filter the reference
* 12 kohm and 4 pF, pole near 3 MHz
XRfilter IREF filtered GND rppd w=0.5u l=23u
XCfilter filtered GND cap_cmim w=51.6u l=51.6u

* buffer EN
* The first stage drives every reset, so it is twice the size of the others.
XMenable_low_n enable_low EN GND GND sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMenable_low_p enable_low EN VCC VCC sg13_hv_pmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMenable_n enable enable_low GND GND sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMenable_p enable enable_low VCC VCC sg13_hv_pmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
* separate buffer for the kick resets, so they do not slow START
XMrecharge_n recharge enable_low GND GND sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMrecharge_p recharge enable_low VCC VCC sg13_hv_pmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* copy the reference
* 1:4, so 0.4 mA pulls the mirror gate back within about 1 ns when its kick
* misses at the supply ends
XMmirror ref_drain filtered GND GND sg13_hv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* The copy gives up channel charge to the filter when its drain rises at
* enable. This device takes about the same charge back as EN rises, so the
* tails do not drift for 50 ns afterwards.
XMfilter_dummy enable_low filtered enable_low GND sg13_hv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMref_switch pmos_gate enable ref_drain GND sg13_hv_nmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* mirror into NB and VC
* NB and VC have their own outputs, so ripple current injected into VC does
* not flow into the NB replica, and the NB output keeps about 1 V of headroom.
XMpmos_diode pmos_gate pmos_gate VCC VCC sg13_hv_pmos w=64u l=1u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
XMpmos_nb NB pmos_gate VCC VCC sg13_hv_pmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
XMpmos_vc VC pmos_gate VCC VCC sg13_hv_pmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
XMpmos_release pmos_gate enable VCC VCC sg13_hv_pmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* replicate a tail
* unit source under its own cascode on VC, so its drain sits where the tails' do
XMdiode_source replica NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMdiode_cascode NB VC replica GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* bias the cascodes
* 1.2 kohm at 0.5 mA lifts VC 0.6 V over a unit diode, so the tail drains sit near 0.5 V
XRcascode VC vc_foot GND rppd w=2u l=9.2u
XMcascode_diode vc_foot vc_foot GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* turn the tails off
XMoff_nb NB enable_low GND GND sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMoff_vc VC enable_low GND GND sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMoff_foot vc_foot enable_low GND GND sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* time the kick window
* 5 kohm and 0.3 pF hold the window open for about 2 ns
XRwindow enable window_cap GND rppd w=0.5u l=9.6u
XCwindow window_cap GND cap_cmim w=14.1u l=14.1u
XMwindow_reset window_cap enable_low GND GND sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMlate_low_n late_low window_cap GND GND sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMlate_low_p late_low window_cap VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMwindow_low_n1 window_low enable window_stack GND sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMwindow_low_n2 window_stack late_low GND GND sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMwindow_low_p1 window_low enable VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMwindow_low_p2 window_low late_low VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMwindow_n window window_low GND GND sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMwindow_p window window_low VCC VCC sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* kick the bias nodes
* Charged while EN is low and shared with the mirror gate, NB and VC during
* the window, so each node starts near its final value. They are cut off
* afterwards, so no rail couples in. Each reset completes within 2 ns of EN
* falling, so a short EN-low time starts the same way as a long one.
* Each kick's charge follows VCC and the MIM corner while the settled levels
* fall with fast MOS, so each is sized to land at or under its settled value
* with fast MOS, the high MIM corner, 2.625 V and 0 C. Every other case lands
* lower, and the mirror and replica close the gap from below.
* 17 um holds the mirror gate's undershoot to about 0.1 V in that case.
XCkick_gate VCC kick_gate cap_cmim w=17u l=17u
XMkick_gate_reset kick_gate enable_low GND GND sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMkick_gate_share pmos_gate window kick_gate GND sg13_hv_nmos w=24u l=0.45u ng=3 ad=5.76p as=5.76p pd=33.44u ps=33.44u
* cancel the share switch's channel charge when the window closes
XMkick_gate_dummy pmos_gate window_low pmos_gate GND sg13_hv_nmos w=12u l=0.45u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XCkick_nb kick_nb GND cap_cmim w=12u l=12u
XMkick_nb_reset kick_nb recharge VCC VCC sg13_hv_pmos w=32u l=0.45u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
XMkick_nb_share_n NB window kick_nb GND sg13_hv_nmos w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XMkick_nb_share_p NB window_low kick_nb VCC sg13_hv_pmos w=12u l=0.45u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XCkick_vc kick_vc GND cap_cmim w=26u l=26u
XMkick_vc_reset kick_vc recharge VCC VCC sg13_hv_pmos w=48u l=0.45u ng=6 ad=9.12p as=11.52p pd=50.28u ps=66.88u
* Keep this switch at 16 um. A faster VC rise turns the hold cascode base
* divider on before the hold current pulls P0 down, and the hold cascode VCE
* then reaches 1.38 V at typical and 0 C.
XMkick_vc_share VC window_low kick_vc VCC sg13_hv_pmos w=16u l=0.45u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* delay START
* A 40 uA mirror output charges 0.11 pF, so the delay follows the bias rather
* than rppd and MIM, and START falls 5.4 to 7.1 ns after EN, at least 1.4 ns
* after NB and VC settle.
XMdelay_source delay_cap pmos_gate VCC VCC sg13_hv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XCdelay delay_cap GND cap_cmim w=8.56u l=8.56u
XMdelay_reset delay_cap enable_low GND GND sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* threshold the delay
XMdelay_low_n delay_low delay_cap GND GND sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdelay_low_p delay_low delay_cap VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMdelayed_n delayed delay_low GND GND sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdelayed_p delayed delay_low VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* drive START
* NAND of enable and delayed enable, sized for the hold switch gates
XMstart_n1 START enable start_stack GND sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMstart_n2 start_stack delayed GND GND sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMstart_p1 START enable VCC VCC sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMstart_p2 START delayed VCC VCC sg13_hv_pmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* open the hold window
XMhold_low_n1 hold_low enable hold_stack GND sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMhold_low_n2 hold_stack delay_low GND GND sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMhold_low_p1 hold_low enable VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMhold_low_p2 hold_low delay_low VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bias the hold
* NS comes from a resistor, since it only has to be large enough and a second
* mirror output would kick the mirror gate when the hold ends. 1.7 kohm gives
* 0.5 mA or more at slow_cold.
* 40 um keeps the switch drop near 0.1 V
XMhold_switch hold_drain hold_low VCC VCC sg13_hv_pmos w=40u l=0.45u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XRhold hold_drain NS GND rppd w=1u l=6.2u
XMhold_diode NS NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMoff_ns NS hold_low GND GND sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
.ends jali_bias
