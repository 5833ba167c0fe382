* jali_core drawn core
.subckt jali_core VCC GND EN IREF OUTP OUTN P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* bias, enable and start
Xbias IREF EN NB VC NS START VCC GND jali_bias

* loop gate, inverting once, wired straight
Xinv P6 N6 P0 N0 NB VC NS START VCC GND jali_inv

* ladder capacitors and terminations
Xladder P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 VCC GND TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 jali_ladder

* buffer at the far end
Xbuf P6 N6 BUFP BUFN NB VC VCC GND jali_buf

* open-collector output
Xdriver BUFP BUFN OUTP OUTN NB VC VCC GND jali_driver
.ends jali_core
