* jali_inv CML inverter with start hold

.subckt jali_inv INP INN OUTP OUTN NB VC NS START VCC GND

* input pair
* four Nx=1 a side at 1.25 mA/Nx, half the peak-fT density (2.36 mA/Nx, hbt tables, tt)
* The kit draws a 10% area mismatch for each instance whatever its Nx. Near
* peak-fT density a small draw falls past the fT cliff and moves the loop
* frequency, so each side is four instances well below that density.
XQP1 OUTP INP emitter GND npn13G2 Nx=1
XQP2 OUTP INP emitter GND npn13G2 Nx=1
XQP3 OUTP INP emitter GND npn13G2 Nx=1
XQP4 OUTP INP emitter GND npn13G2 Nx=1
XQN1 OUTN INN emitter GND npn13G2 Nx=1
XQN2 OUTN INN emitter GND npn13G2 Nx=1
XQN3 OUTN INN emitter GND npn13G2 Nx=1
XQN4 OUTN INN emitter GND npn13G2 Nx=1

* collector loads
* 100 ohm at 261 ohm/sq with end resistance, 4 um wide for 5 mA
XRP VCC OUTP GND rppd w=4u l=1.27u
XRN VCC OUTN GND rppd w=4u l=1.27u

* tail sources on NB
* ten units for 5 mA
XMsource1 tail1 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource2 tail2 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource3 tail3 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource4 tail4 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource5 tail5 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource6 tail6 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource7 tail7 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource8 tail8 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource9 tail9 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsource10 tail10 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* tail cascodes on VC
* one unit above each source
XMcascode1 emitter VC tail1 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode2 emitter VC tail2 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode3 emitter VC tail3 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode4 emitter VC tail4 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode5 emitter VC tail5 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode6 emitter VC tail6 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode7 emitter VC tail7 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode8 emitter VC tail8 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode9 emitter VC tail9 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMcascode10 emitter VC tail10 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* hold cascode base
* The hold cascode base sits at 5/6 of VCC, about 0.42 V below VCC, so the
* cascode keeps VBC under 0.3 V in the hold and VCE under 1.3 V while its
* current ramps. A GND-referred base such as VC puts VCE near 1.45 V at 1 to
* 2 mA. The divider draws 0.21 mA while VC is up, and nothing with EN low,
* when the base rests at VCC and both cascodes are off.
XRholdtop VCC holdbase GND rppd w=1u l=7.4u
XRholdbottom holdbase holdfoot GND rppd w=1u l=37.4u
* 20 um on VC, about 1% of the divider
XMholdfoot holdfoot VC GND GND sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* hold cascodes
* Nx=4 at 2.75 mA/Nx in the hold, a DC path only, smallest collector capacitance
XQholdP OUTP holdbase hold GND npn13G2 Nx=4
XQholdN OUTN holdbase spare GND npn13G2 Nx=4

* hold switches
* 100 um, about 35 ohm at 11 mA, so the sink drain stays near 0.6 V
* the N side switch stays off and matches the spare emitter to the hold emitter
XMswitchP hold START sink GND sg13_hv_nmos w=100u l=0.45u ng=10 ad=19p as=22p pd=103.8u ps=124.4u
XMswitchN spare GND GND GND sg13_hv_nmos w=100u l=0.45u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

* hold sink on NS
* 22 units for 11 mA, over twice the tail
XMsink1 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink2 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink3 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink4 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink5 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink6 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink7 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink8 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink9 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink10 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink11 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink12 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink13 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink14 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink15 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink16 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink17 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink18 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink19 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink20 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink21 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMsink22 sink NS GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

.ends jali_inv
