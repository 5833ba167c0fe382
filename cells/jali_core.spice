* jali_core drawn core
.subckt jali_core VCC GND EN IREF P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 BUFP BUFN NB VC

* bias, enable and start
Xbias IREF EN NB VC NS START VCC GND jali_bias

* loop gate, inverting once, wired straight
Xinv P6 N6 P0 N0 NB VC NS START VCC GND jali_inv

* ladder capacitors and terminations
Xladder P0 P1 P2 P3 P4 P5 P6 N0 N1 N2 N3 N4 N5 N6 VCC GND jali_ladder

* buffer at the far end
Xbuf P6 N6 BUFP BUFN NB VC VCC GND jali_buf

* joins between leaves
* Estimates at 0.1 fF/um, lengths from the floorplan of layout/jali_core.py, each
* pair given its longer side so P and N stay equal.
Xlinejoins P0 N0 P6 N6 GND jali_line_joins
* 94 um from the bias block to the inverter and the buffer
CwNB NB GND 9f
* 79 um from the bias block to the inverter and the buffer
CwVC VC GND 8f
* 36 um and 5 um from the bias block to the inverter
CwNS NS GND 4f
CwSTART START GND 1f
* 40 um from the buffer to the driver beside the core
CwBUFP BUFP GND 4f
CwBUFN BUFN GND 4f
.ends jali_core

* line ends joined between leaves, shared with the gate bench
.subckt jali_line_joins P0 N0 P6 N6 GND
* 32 um from the inverter's outputs to the ladder's near end
CwP0 P0 GND 3f
CwN0 N0 GND 3f
* 17 um from the ladder's far-end returns to the inverter, 59 um on to the buffer
CwP6 P6 GND 8f
CwN6 N6 GND 8f
.ends jali_line_joins
