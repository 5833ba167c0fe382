* jali_coils coupled ladder coils

.subckt jali_coils P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6
.param lcoil=1.41n kcoil=0.4 rcoil=4.96

* The N coil of each pair is written from its far node back to its near node,
* so positive K adds flux when P and N carry opposite (differential) currents.
* Differential mode then sees (1+k)L = 1.974 nH per side, common mode (1-k)L.

* coil values
* 1.41 nH for 100 ohm and 19.7 ps per section with the 197 fF sections
* 4.96 ohm for Q = 10 at 4 GHz on the differential inductance

* section 1
LP1 P0 pcoil1 {lcoil}
RP1 pcoil1 P1 {rcoil}
LN1 N1 ncoil1 {lcoil}
RN1 ncoil1 N0 {rcoil}
K1 LP1 LN1 {kcoil}

* section 2
LP2 P1 pcoil2 {lcoil}
RP2 pcoil2 P2 {rcoil}
LN2 N2 ncoil2 {lcoil}
RN2 ncoil2 N1 {rcoil}
K2 LP2 LN2 {kcoil}

* section 3
LP3 P2 pcoil3 {lcoil}
RP3 pcoil3 P3 {rcoil}
LN3 N3 ncoil3 {lcoil}
RN3 ncoil3 N2 {rcoil}
K3 LP3 LN3 {kcoil}

* section 4
LP4 P3 pcoil4 {lcoil}
RP4 pcoil4 P4 {rcoil}
LN4 N4 ncoil4 {lcoil}
RN4 ncoil4 N3 {rcoil}
K4 LP4 LN4 {kcoil}

* section 5
LP5 P4 pcoil5 {lcoil}
RP5 pcoil5 P5 {rcoil}
LN5 N5 ncoil5 {lcoil}
RN5 ncoil5 N4 {rcoil}
K5 LP5 LN5 {kcoil}

* section 6
LP6 P5 pcoil6 {lcoil}
RP6 pcoil6 P6 {rcoil}
LN6 N6 ncoil6 {lcoil}
RN6 ncoil6 N5 {rcoil}
K6 LP6 LN6 {kcoil}
.ends jali_coils
