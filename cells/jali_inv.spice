* jali_inv CML inverter with start hold

.subckt jali_inv INP INN OUTP OUTN NB VC NS START VCC GND

* input level shift
* The far end P6 and the near end P0 are one DC net through the coils, so the
* pair's base sat a whole line swing above its collector (VBC 0.34 to 0.38 V).
* Each base is taken 0.2 V under the line by 400 ohm carrying one 0.5 mA tail
* unit, and 400 fF across the resistor, several times the pair's input, passes
* the edges. The shift is DC-coupled, so the hold still reaches the pair.
XRshiftP INP baseP GND rppd w=2u l=2.8u
XRshiftN INN baseN GND rppd w=2u l=2.8u
XCshiftP INP baseP cap_cmim w=16.3u l=16.3u
XCshiftN INN baseN cap_cmim w=16.3u l=16.3u
XMshift_cascodeP baseP VC shift_tailP GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMshift_cascodeN baseN VC shift_tailN GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMshift_sourceP shift_tailP NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMshift_sourceN shift_tailN NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* input pair
* four Nx=1 a side at 1.25 mA/Nx, half the peak-fT density (2.36 mA/Nx, hbt tables, tt)
* The kit draws a 10% area mismatch for each instance whatever its Nx. Near
* peak-fT density a small draw falls past the fT cliff and moves the loop
* frequency, so each side is four instances well below that density.
XQP1 OUTP baseP emitter GND npn13G2 Nx=1
XQP2 OUTP baseP emitter GND npn13G2 Nx=1
XQP3 OUTP baseP emitter GND npn13G2 Nx=1
XQP4 OUTP baseP emitter GND npn13G2 Nx=1
XQN1 OUTN baseN emitter GND npn13G2 Nx=1
XQN2 OUTN baseN emitter GND npn13G2 Nx=1
XQN3 OUTN baseN emitter GND npn13G2 Nx=1
XQN4 OUTN baseN emitter GND npn13G2 Nx=1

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
* The base is taken from the common mode of P0 and N0, 0.4 V under it, rather
* than from VCC. In the hold P0 falls 0.86 V at fast_hot and 0 C (15 mA), which
* put a VCC-referred base 0.39 V above its collector. Referred to the line, VBC
* stays near -0.1 V in the hold, and VCE near 1.35 V while the hold current
* ramps with P0 still at VCC. Two 4 kohm arms load the line differentially by
* 8 kohm, and the divider draws 0.2 mA while VC is up.
XRholdP OUTP holdbase GND rppd w=1u l=15.1u
XRholdN OUTN holdbase GND rppd w=1u l=15.1u
XRholdbottom holdbase holdfoot GND rppd w=1u l=30.4u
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
