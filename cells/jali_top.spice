* jali_top oscillator macro
.subckt jali_top VCC GND EN IREF OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* drawn core
Xcore VCC GND EN IREF OUTP OUTN P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 jali_core

* coils off the core
Xcoils P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 jali_coils

* collector runs of about 100 um from the core's edge to the pads, estimated
CwOUTP OUTP GND 15f
CwOUTN OUTN GND 15f
.ends jali_top
