* jali_ladder constant-k ladder capacitors

.subckt jali_ladder P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 VCC GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* near-end half section
* 35 fF, 98 fF less 58 fF of drawn inverter output (ends bench, tt) and 5 fF of
* the ladder's own wiring as first drawn. The wired core's near end carries 28 fF
* to ground and 10 fF between P0 and N0 (extraction at tt), so it is overfilled;
* the sizes wait for the trim bank.
XCP0 P0 GND cap_cmim w=4.78u l=4.78u
XCN0 N0 GND cap_cmim w=4.78u l=4.78u

* inner sections
* 192 fF, 196 fF less 4 fF of drawn wiring as the ladder was first drawn in rows.
* At the coil pitch each inner node carries 4.7 fF to ground and 0.9 fF to its
* other side (extraction at tt), and the coil leads 1 fF, so the sections hold
* about 199 fF and the loop runs 1.4% lower; the sizes wait for the trim bank.
XCP1 P1 GND cap_cmim w=11.27u l=11.27u
XCN1 N1 GND cap_cmim w=11.27u l=11.27u
XCP2 P2 GND cap_cmim w=11.27u l=11.27u
XCN2 N2 GND cap_cmim w=11.27u l=11.27u
XCP3 P3 GND cap_cmim w=11.27u l=11.27u
XCN3 N3 GND cap_cmim w=11.27u l=11.27u
XCP4 P4 GND cap_cmim w=11.27u l=11.27u
XCN4 N4 GND cap_cmim w=11.27u l=11.27u
XCP5 P5 GND cap_cmim w=11.27u l=11.27u
XCN5 N5 GND cap_cmim w=11.27u l=11.27u

* far-end half section
* No capacitor. The drawn inverter and buffer inputs (85 fF, ends and bufin benches,
* tt) and the return of P6 and N6 (26 fF to ground and 10 fF between them at the
* coil pitch, extraction at tt) already fill the 98 fF half section.

* far-end terminations
* 100 ohm at 261 ohm/sq with end resistance
XRP6 VCC P6 GND rppd w=4u l=1.27u
XRN6 VCC N6 GND rppd w=4u l=1.27u
.ends jali_ladder
