* jali_coils coupled ladder coils and their leads

* Footprint
* Each section is an interwound pair on TopMetal2, 160 um outer, 3 turns a
* winding, 6 um wide at 2 um spacing: 1.44 nH a winding by the modified Wheeler
* formula. The pairs sit at a pitch of 170 um, sections 1 to 3 in a row along
* the core's bottom edge going right, sections 4 to 6 along its top edge going
* back, 10 um off the edge. Each footprint brings its four terminals to its
* edge facing the core, over the core's P and N ports, which sit at the same
* 170 um pitch with N 13.27 um left of P. Node 3 lies on the core's right edge,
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

* Each lead runs from its port towards its coil, P beside N, so its coupling
* takes flux away in differential mode. A lead is in series with its winding
* with no node capacitance between them, so each section below is one coupled
* pair carrying its winding and both its leads: the self inductances add, and
* the leads' mutual inductance comes off the winding's. Sections 3 and 4 have
* one short and one long lead a winding; the rest two short ones.
.param lshort2={lcoil + coil_route*2*lshort}
.param kshort2={(kcoil*lcoil - coil_route*2*kshort*lshort)/lshort2}
.param lcorner={lcoil + coil_route*(lshort + llong)}
.param kcorner={(kcoil*lcoil - coil_route*(kshort*lshort + klong*llong))/lcorner}

* The N coil of each pair is written from its far node back to its near node,
* so positive K adds flux when P and N carry opposite (differential) currents.
* Differential mode then sees (1+k)L = 1.974 nH per side without the leads,
* common mode (1-k)L.

* section 1, bottom row
LP1 P0 pcoil1 {lshort2}
RP1 pcoil1 P1 {rcoil}
LN1 N1 ncoil1 {lshort2}
RN1 ncoil1 N0 {rcoil}
K1 LP1 LN1 {kshort2}

* section 2, bottom row
LP2 P1 pcoil2 {lshort2}
RP2 pcoil2 P2 {rcoil}
LN2 N2 ncoil2 {lshort2}
RN2 ncoil2 N1 {rcoil}
K2 LP2 LN2 {kshort2}

* section 3, bottom row, its far leads round the corner to node 3
LP3 P2 pcoil3 {lcorner}
RP3 pcoil3 P3 {rcoil}
LN3 N3 ncoil3 {lcorner}
RN3 ncoil3 N2 {rcoil}
K3 LP3 LN3 {kcorner}

* section 4, top row, its near leads round the corner from node 3
LP4 P3 pcoil4 {lcorner}
RP4 pcoil4 P4 {rcoil}
LN4 N4 ncoil4 {lcorner}
RN4 ncoil4 N3 {rcoil}
K4 LP4 LN4 {kcorner}

* section 5, top row
LP5 P4 pcoil5 {lshort2}
RP5 pcoil5 P5 {rcoil}
LN5 N5 ncoil5 {lshort2}
RN5 ncoil5 N4 {rcoil}
K5 LP5 LN5 {kshort2}

* section 6, top row
LP6 P5 pcoil6 {lshort2}
RP6 pcoil6 P6 {rcoil}
LN6 N6 ncoil6 {lshort2}
RN6 ncoil6 N5 {rcoil}
K6 LP6 LN6 {kshort2}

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
