* jali_coils coupled ladder coils and their leads

* Footprint
* Each section is an interwound pair on TopMetal2, 160 um outer, 3 turns a
* winding, 6 um wide at 2 um spacing: 1.44 nH a winding by the modified Wheeler
* formula. The pairs sit at a pitch of 170 um, sections 1 to 3 in a row along
* the core's bottom edge going right, sections 4 to 6 along its top edge going
* back, 10 um off the edge. Each footprint brings its four terminals to its
* edge facing the core, over the core's P and N ports, which sit at the same
* 170 um pitch with P 13.27 um left of N. Node 3 lies on the core's right edge,
* so the two pairs that meet there reach it round the core's corners.
* The coupling between neighbouring footprints is left out.

.subckt jali_coils P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6
.param lcoil=1.41n kcoil=0.4 rcoil=4.96

* coil values
* 1.41 nH for 100 ohm and 19.7 ps per section with the 197 fF sections
* 4.96 ohm for Q = 10 at 4 GHz on the differential inductance

* lead values, 4 um TopMetal2, P beside N at 13.27 um, coil_route scales them
* self inductance 0.2 l (ln(2l/(w+t)) + 0.5) nH/mm, mutual 0.2 l (ln(2l/d) - 1 + d/l)
* 0.04 fF/um to the substrate with fringe, lumped at the port
* leads of 12 um: across the 10 um gap and onto the port, 4.6 pH, k = 0.36, 0.5 fF
* leads of 85 um: from the corner pairs down the right edge to node 3, 63 pH, k = 0.46, 3.4 fF
* 0.03 and 0.23 ohm of lead resistance are left out beside the coil's 4.96 ohm
.param lshort=4.6p kshort=0.36 cshort=0.48f
.param llong=63p klong=0.46 clong=3.4f

* The N coil of each pair is written from its far node back to its near node,
* so positive K adds flux when P and N carry opposite (differential) currents.
* Differential mode then sees (1+k)L = 1.974 nH per side, common mode (1-k)L.
* Each lead runs from its port towards its coil, P beside N, so positive K
* takes flux away in differential mode.

* section 1, bottom row
LPA1 P0 pa1 {coil_route*lshort}
LP1 pa1 pcoil1 {lcoil}
RP1 pcoil1 pb1 {rcoil}
LPB1 P1 pb1 {coil_route*lshort}
LNA1 N0 na1 {coil_route*lshort}
LN1 nb1 ncoil1 {lcoil}
RN1 ncoil1 na1 {rcoil}
LNB1 N1 nb1 {coil_route*lshort}
K1 LP1 LN1 {kcoil}
KA1 LPA1 LNA1 {kshort}
KB1 LPB1 LNB1 {kshort}

* section 2, bottom row
LPA2 P1 pa2 {coil_route*lshort}
LP2 pa2 pcoil2 {lcoil}
RP2 pcoil2 pb2 {rcoil}
LPB2 P2 pb2 {coil_route*lshort}
LNA2 N1 na2 {coil_route*lshort}
LN2 nb2 ncoil2 {lcoil}
RN2 ncoil2 na2 {rcoil}
LNB2 N2 nb2 {coil_route*lshort}
K2 LP2 LN2 {kcoil}
KA2 LPA2 LNA2 {kshort}
KB2 LPB2 LNB2 {kshort}

* section 3, bottom row, its far leads round the corner to node 3
LPA3 P2 pa3 {coil_route*lshort}
LP3 pa3 pcoil3 {lcoil}
RP3 pcoil3 pb3 {rcoil}
LPB3 P3 pb3 {coil_route*llong}
LNA3 N2 na3 {coil_route*lshort}
LN3 nb3 ncoil3 {lcoil}
RN3 ncoil3 na3 {rcoil}
LNB3 N3 nb3 {coil_route*llong}
K3 LP3 LN3 {kcoil}
KA3 LPA3 LNA3 {kshort}
KB3 LPB3 LNB3 {klong}

* section 4, top row, its near leads round the corner from node 3
LPA4 P3 pa4 {coil_route*llong}
LP4 pa4 pcoil4 {lcoil}
RP4 pcoil4 pb4 {rcoil}
LPB4 P4 pb4 {coil_route*lshort}
LNA4 N3 na4 {coil_route*llong}
LN4 nb4 ncoil4 {lcoil}
RN4 ncoil4 na4 {rcoil}
LNB4 N4 nb4 {coil_route*lshort}
K4 LP4 LN4 {kcoil}
KA4 LPA4 LNA4 {klong}
KB4 LPB4 LNB4 {kshort}

* section 5, top row
LPA5 P4 pa5 {coil_route*lshort}
LP5 pa5 pcoil5 {lcoil}
RP5 pcoil5 pb5 {rcoil}
LPB5 P5 pb5 {coil_route*lshort}
LNA5 N4 na5 {coil_route*lshort}
LN5 nb5 ncoil5 {lcoil}
RN5 ncoil5 na5 {rcoil}
LNB5 N5 nb5 {coil_route*lshort}
K5 LP5 LN5 {kcoil}
KA5 LPA5 LNA5 {kshort}
KB5 LPB5 LNB5 {kshort}

* section 6, top row
LPA6 P5 pa6 {coil_route*lshort}
LP6 pa6 pcoil6 {lcoil}
RP6 pcoil6 pb6 {rcoil}
LPB6 P6 pb6 {coil_route*lshort}
LNA6 N5 na6 {coil_route*lshort}
LN6 nb6 ncoil6 {lcoil}
RN6 ncoil6 na6 {rcoil}
LNB6 N6 nb6 {coil_route*lshort}
K6 LP6 LN6 {kcoil}
KA6 LPA6 LNA6 {kshort}
KB6 LPB6 LNB6 {kshort}

* lead capacitance at each port, two leads at inner nodes
CP0 P0 0 {coil_route*cshort}
CN0 N0 0 {coil_route*cshort}
CP1 P1 0 {2*coil_route*cshort}
CN1 N1 0 {2*coil_route*cshort}
CP2 P2 0 {2*coil_route*cshort}
CN2 N2 0 {2*coil_route*cshort}
CP3 P3 0 {2*coil_route*clong}
CN3 N3 0 {2*coil_route*clong}
CP4 P4 0 {2*coil_route*cshort}
CN4 N4 0 {2*coil_route*cshort}
CP5 P5 0 {2*coil_route*cshort}
CN5 N5 0 {2*coil_route*cshort}
CP6 P6 0 {coil_route*cshort}
CN6 N6 0 {coil_route*cshort}
.ends jali_coils
