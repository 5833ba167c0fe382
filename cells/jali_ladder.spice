* jali_ladder constant-k ladder capacitors

.subckt jali_ladder P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 VCC GND

* near-end half section
* 70.7 fF, 96 fF less the inverter output and 4 fF of wire
XCP0 P0 GND cap_cmim w=6.81u l=6.81u
XCN0 N0 GND cap_cmim w=6.81u l=6.81u

* inner sections
* 187 fF, 192 fF less 5 fF of wire
XCP1 P1 GND cap_cmim w=11.12u l=11.12u
XCN1 N1 GND cap_cmim w=11.12u l=11.12u
XCP2 P2 GND cap_cmim w=11.12u l=11.12u
XCN2 N2 GND cap_cmim w=11.12u l=11.12u
XCP3 P3 GND cap_cmim w=11.12u l=11.12u
XCN3 N3 GND cap_cmim w=11.12u l=11.12u
XCP4 P4 GND cap_cmim w=11.12u l=11.12u
XCN4 N4 GND cap_cmim w=11.12u l=11.12u
XCP5 P5 GND cap_cmim w=11.12u l=11.12u
XCN5 N5 GND cap_cmim w=11.12u l=11.12u

* far-end half section
* 72.7 fF, 96 fF less the inverter and buffer inputs and 4 fF of wire
XCP6 P6 GND cap_cmim w=6.91u l=6.91u
XCN6 N6 GND cap_cmim w=6.91u l=6.91u

* far-end terminations
* 100 ohm at 261 ohm/sq with end resistance
XRP6 VCC P6 GND rppd w=4u l=1.27u
XRN6 VCC N6 GND rppd w=4u l=1.27u
.ends jali_ladder
