* jali_ladder constant-k ladder capacitors

.subckt jali_ladder P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 VCC GND

* near-end half section
* 64 fF, 99 fF less 25 fF of inverter output (ends bench, tt) and 10 fF of wire
XCP0 P0 GND cap_cmim w=6.46u l=6.46u
XCN0 N0 GND cap_cmim w=6.46u l=6.46u

* inner sections
* 192 fF, 197 fF less 5 fF of wire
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
* 11 fF, 99 fF less 69 fF of inverter and buffer inputs (ends bench, tt) and
* 18 fF of wire, most of it the return of P6 and N6 to the inverter
XCP6 P6 GND cap_cmim w=2.68u l=2.68u
XCN6 N6 GND cap_cmim w=2.68u l=2.68u

* far-end terminations
* 100 ohm at 261 ohm/sq with end resistance
XRP6 VCC P6 GND rppd w=4u l=1.27u
XRN6 VCC N6 GND rppd w=4u l=1.27u
.ends jali_ladder
