* jali_ladder constant-k ladder capacitors

.subckt jali_ladder P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 VCC GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* near-end half section
* 35 fF, 98 fF less 58 fF of drawn inverter output (ends bench, tt) and 5 fF of
* the ladder's own wiring as first drawn. The wired core's near end carries 28 fF
* to ground and 10 fF between P0 and N0 (extraction at tt), so it is overfilled;
* the sizes wait for the trim bank.
XCP0 P0 GND cap_cmim w=4.78u l=4.78u
XCN0 N0 GND cap_cmim w=4.78u l=4.78u

* inner sections, fixed part
* The trim bank below adds 2.76 fF of switched capacitance a step a side, 127
* steps over the five inner nodes (70 fF a node), so that code 0 runs at least
* 1% over 3993.6 MHz at the slowest case and full code 1% under it at the
* fastest. With 119 fF of fixed MIM the extracted loop at tt ran 4.324 GHz at
* code 0, 4.008 at mid-scale and 3.753 at full code, which left the fast end
* short. With 127 fF the loop ran 4.067 GHz at slow_cold and code 0 and 3.880 GHz
* at fast_hot and full code, margins of 1.25% and 2.29% with three sigma of
* mismatch taken off; 124 fF, at about 0.19% of f a femtofarad, evens them.
XCP1 P1 GND cap_cmim w=9.04u l=9.04u
XCN1 N1 GND cap_cmim w=9.04u l=9.04u
XCP2 P2 GND cap_cmim w=9.04u l=9.04u
XCN2 N2 GND cap_cmim w=9.04u l=9.04u
* node 3 also holds bits 0 to 2, whose off capacitance takes 6.7 fF off its fixed MIM
XCP3 P3 GND cap_cmim w=8.79u l=8.79u
XCN3 N3 GND cap_cmim w=8.79u l=8.79u
XCP4 P4 GND cap_cmim w=9.04u l=9.04u
XCN4 N4 GND cap_cmim w=9.04u l=9.04u
XCP5 P5 GND cap_cmim w=9.04u l=9.04u
XCN5 N5 GND cap_cmim w=9.04u l=9.04u

* trim bank, TRIM[6:0] binary, P and N alike
* Each branch is a MIM from the line to its bottom plate and an hv nmos switch
* from the bottom plate to GND, gated by the bit at VCC level. Bit high: the
* switch grounds the plate and the MIM loads the line. Bit low: the MIM hangs in
* series with the switch's drain junction and overlap, a quarter of its value.
* No path carries DC in either state.
* Bottom plate's DC level: the off switch holds the plate at GND through its own
* leakage. The line's 0.2 V swing reaches the plate divided by the two
* capacitances, about 0.16 V, which neither forwards the drain junction nor
* turns the switch on, so the plate rests near GND with no device of its own:
* -0.08 V at 2.375 V and +0.005 V at 2.625 V on bit 5 in loop runs at tt.
* Switch: w = 0.63 um per fF of MIM. R_on w = 1.67 kohm um at tt, so R_on w
*   C_mim = 1/15 and a switched branch keeps a Q of 15 at 4 GHz (13.3 at slow_cold).
* MIM: sized so that each branch's on-off step at 4 GHz is its share of the
*   binary weight at tt, from AC runs of the kit devices (tools/trim_sizes.py).
* Bits 0 to 2 sit at node 3 alone (2.76, 5.52, 11.0 fF steps); bits 3 to 6 are
* split over nodes 1 to 5 (4.42, 8.83, 17.7, 35.3 fF a node).

* bit 0: MIM 1.6 um square, switch w=2.6u
XTP3B0 P3 bp3b0 cap_cmim w=1.6u l=1.6u
XSP3B0 bp3b0 TRIM0 GND GND sg13_hv_nmos w=2.6u l=0.45u ng=1
XTN3B0 N3 bn3b0 cap_cmim w=1.6u l=1.6u
XSN3B0 bn3b0 TRIM0 GND GND sg13_hv_nmos w=2.6u l=0.45u ng=1

* bit 1: MIM 2.17 um square, switch w=4.7u
XTP3B1 P3 bp3b1 cap_cmim w=2.17u l=2.17u
XSP3B1 bp3b1 TRIM1 GND GND sg13_hv_nmos w=4.7u l=0.45u ng=2
XTN3B1 N3 bn3b1 cap_cmim w=2.17u l=2.17u
XSN3B1 bn3b1 TRIM1 GND GND sg13_hv_nmos w=4.7u l=0.45u ng=2

* bit 2: MIM 3.08 um square, switch w=9.3u
XTP3B2 P3 bp3b2 cap_cmim w=3.08u l=3.08u
XSP3B2 bp3b2 TRIM2 GND GND sg13_hv_nmos w=9.3u l=0.45u ng=2
XTN3B2 N3 bn3b2 cap_cmim w=3.08u l=3.08u
XSN3B2 bn3b2 TRIM2 GND GND sg13_hv_nmos w=9.3u l=0.45u ng=2

* bit 3: MIM 2.01 um square, switch w=4u
XTP1B3 P1 bp1b3 cap_cmim w=2.01u l=2.01u
XSP1B3 bp1b3 TRIM3 GND GND sg13_hv_nmos w=4u l=0.45u ng=2
XTN1B3 N1 bn1b3 cap_cmim w=2.01u l=2.01u
XSN1B3 bn1b3 TRIM3 GND GND sg13_hv_nmos w=4u l=0.45u ng=2
XTP2B3 P2 bp2b3 cap_cmim w=2.01u l=2.01u
XSP2B3 bp2b3 TRIM3 GND GND sg13_hv_nmos w=4u l=0.45u ng=2
XTN2B3 N2 bn2b3 cap_cmim w=2.01u l=2.01u
XSN2B3 bn2b3 TRIM3 GND GND sg13_hv_nmos w=4u l=0.45u ng=2
XTP3B3 P3 bp3b3 cap_cmim w=2.01u l=2.01u
XSP3B3 bp3b3 TRIM3 GND GND sg13_hv_nmos w=4u l=0.45u ng=2
XTN3B3 N3 bn3b3 cap_cmim w=2.01u l=2.01u
XSN3B3 bn3b3 TRIM3 GND GND sg13_hv_nmos w=4u l=0.45u ng=2
XTP4B3 P4 bp4b3 cap_cmim w=2.01u l=2.01u
XSP4B3 bp4b3 TRIM3 GND GND sg13_hv_nmos w=4u l=0.45u ng=2
XTN4B3 N4 bn4b3 cap_cmim w=2.01u l=2.01u
XSN4B3 bn4b3 TRIM3 GND GND sg13_hv_nmos w=4u l=0.45u ng=2
XTP5B3 P5 bp5b3 cap_cmim w=2.01u l=2.01u
XSP5B3 bp5b3 TRIM3 GND GND sg13_hv_nmos w=4u l=0.45u ng=2
XTN5B3 N5 bn5b3 cap_cmim w=2.01u l=2.01u
XSN5B3 bn5b3 TRIM3 GND GND sg13_hv_nmos w=4u l=0.45u ng=2

* bit 4: MIM 2.75 um square, switch w=7.4u
XTP1B4 P1 bp1b4 cap_cmim w=2.75u l=2.75u
XSP1B4 bp1b4 TRIM4 GND GND sg13_hv_nmos w=7.4u l=0.45u ng=2
XTN1B4 N1 bn1b4 cap_cmim w=2.75u l=2.75u
XSN1B4 bn1b4 TRIM4 GND GND sg13_hv_nmos w=7.4u l=0.45u ng=2
XTP2B4 P2 bp2b4 cap_cmim w=2.75u l=2.75u
XSP2B4 bp2b4 TRIM4 GND GND sg13_hv_nmos w=7.4u l=0.45u ng=2
XTN2B4 N2 bn2b4 cap_cmim w=2.75u l=2.75u
XSN2B4 bn2b4 TRIM4 GND GND sg13_hv_nmos w=7.4u l=0.45u ng=2
XTP3B4 P3 bp3b4 cap_cmim w=2.75u l=2.75u
XSP3B4 bp3b4 TRIM4 GND GND sg13_hv_nmos w=7.4u l=0.45u ng=2
XTN3B4 N3 bn3b4 cap_cmim w=2.75u l=2.75u
XSN3B4 bn3b4 TRIM4 GND GND sg13_hv_nmos w=7.4u l=0.45u ng=2
XTP4B4 P4 bp4b4 cap_cmim w=2.75u l=2.75u
XSP4B4 bp4b4 TRIM4 GND GND sg13_hv_nmos w=7.4u l=0.45u ng=2
XTN4B4 N4 bn4b4 cap_cmim w=2.75u l=2.75u
XSN4B4 bn4b4 TRIM4 GND GND sg13_hv_nmos w=7.4u l=0.45u ng=2
XTP5B4 P5 bp5b4 cap_cmim w=2.75u l=2.75u
XSP5B4 bp5b4 TRIM4 GND GND sg13_hv_nmos w=7.4u l=0.45u ng=2
XTN5B4 N5 bn5b4 cap_cmim w=2.75u l=2.75u
XSN5B4 bn5b4 TRIM4 GND GND sg13_hv_nmos w=7.4u l=0.45u ng=2

* bit 5: MIM 3.91 um square, switch w=14.9u
XTP1B5 P1 bp1b5 cap_cmim w=3.91u l=3.91u
XSP1B5 bp1b5 TRIM5 GND GND sg13_hv_nmos w=14.9u l=0.45u ng=2
XTN1B5 N1 bn1b5 cap_cmim w=3.91u l=3.91u
XSN1B5 bn1b5 TRIM5 GND GND sg13_hv_nmos w=14.9u l=0.45u ng=2
XTP2B5 P2 bp2b5 cap_cmim w=3.91u l=3.91u
XSP2B5 bp2b5 TRIM5 GND GND sg13_hv_nmos w=14.9u l=0.45u ng=2
XTN2B5 N2 bn2b5 cap_cmim w=3.91u l=3.91u
XSN2B5 bn2b5 TRIM5 GND GND sg13_hv_nmos w=14.9u l=0.45u ng=2
XTP3B5 P3 bp3b5 cap_cmim w=3.91u l=3.91u
XSP3B5 bp3b5 TRIM5 GND GND sg13_hv_nmos w=14.9u l=0.45u ng=2
XTN3B5 N3 bn3b5 cap_cmim w=3.91u l=3.91u
XSN3B5 bn3b5 TRIM5 GND GND sg13_hv_nmos w=14.9u l=0.45u ng=2
XTP4B5 P4 bp4b5 cap_cmim w=3.91u l=3.91u
XSP4B5 bp4b5 TRIM5 GND GND sg13_hv_nmos w=14.9u l=0.45u ng=2
XTN4B5 N4 bn4b5 cap_cmim w=3.91u l=3.91u
XSN4B5 bn4b5 TRIM5 GND GND sg13_hv_nmos w=14.9u l=0.45u ng=2
XTP5B5 P5 bp5b5 cap_cmim w=3.91u l=3.91u
XSP5B5 bp5b5 TRIM5 GND GND sg13_hv_nmos w=14.9u l=0.45u ng=2
XTN5B5 N5 bn5b5 cap_cmim w=3.91u l=3.91u
XSN5B5 bn5b5 TRIM5 GND GND sg13_hv_nmos w=14.9u l=0.45u ng=2

* bit 6: MIM 5.51 um square, switch w=29.3u
XTP1B6 P1 bp1b6 cap_cmim w=5.51u l=5.51u
XSP1B6 bp1b6 TRIM6 GND GND sg13_hv_nmos w=29.3u l=0.45u ng=4
XTN1B6 N1 bn1b6 cap_cmim w=5.51u l=5.51u
XSN1B6 bn1b6 TRIM6 GND GND sg13_hv_nmos w=29.3u l=0.45u ng=4
XTP2B6 P2 bp2b6 cap_cmim w=5.51u l=5.51u
XSP2B6 bp2b6 TRIM6 GND GND sg13_hv_nmos w=29.3u l=0.45u ng=4
XTN2B6 N2 bn2b6 cap_cmim w=5.51u l=5.51u
XSN2B6 bn2b6 TRIM6 GND GND sg13_hv_nmos w=29.3u l=0.45u ng=4
XTP3B6 P3 bp3b6 cap_cmim w=5.51u l=5.51u
XSP3B6 bp3b6 TRIM6 GND GND sg13_hv_nmos w=29.3u l=0.45u ng=4
XTN3B6 N3 bn3b6 cap_cmim w=5.51u l=5.51u
XSN3B6 bn3b6 TRIM6 GND GND sg13_hv_nmos w=29.3u l=0.45u ng=4
XTP4B6 P4 bp4b6 cap_cmim w=5.51u l=5.51u
XSP4B6 bp4b6 TRIM6 GND GND sg13_hv_nmos w=29.3u l=0.45u ng=4
XTN4B6 N4 bn4b6 cap_cmim w=5.51u l=5.51u
XSN4B6 bn4b6 TRIM6 GND GND sg13_hv_nmos w=29.3u l=0.45u ng=4
XTP5B6 P5 bp5b6 cap_cmim w=5.51u l=5.51u
XSP5B6 bp5b6 TRIM6 GND GND sg13_hv_nmos w=29.3u l=0.45u ng=4
XTN5B6 N5 bn5b6 cap_cmim w=5.51u l=5.51u
XSN5B6 bn5b6 TRIM6 GND GND sg13_hv_nmos w=29.3u l=0.45u ng=4

* far-end half section
* No capacitor. The drawn inverter and buffer inputs (85 fF, ends and bufin benches,
* tt) and the return of P6 and N6 (26 fF to ground and 10 fF between them at the
* coil pitch, extraction at tt) already fill the 98 fF half section.

* far-end terminations
* 100 ohm at 261 ohm/sq with end resistance
XRP6 VCC P6 GND rppd w=4u l=1.27u
XRN6 VCC N6 GND rppd w=4u l=1.27u
.ends jali_ladder
