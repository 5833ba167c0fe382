* jali-loop supply ripple bench
.include $ROOT/cells/jali_core.spice
.include $ROOT/benches/trim_code.spice

* supply through 1 ohm and 1 nH, ripple at 100 MHz
VSUPPLY supply_dc 0 DC {vdd}
VRIPPLE supply supply_dc DC 0 AC 1 SIN(0 20m 100meg)
RSUPPLY supply supply_r 1
LSUPPLY supply_r vcc 1n

* enable at 1 ns, 100 ps edges through 50 ohm
* VENOP lifts EN for the operating point that sizes the supply, then drops to 0.
VEN en_pulse 0 PULSE(0 {vdd} 1n 100p 100p 1u 2u)
VENOP en_drive en_pulse DC {vdd}
REN en_drive en 50

* reference current from a source on VCC
.param iref=100u
IREF vcc iref {iref}
RIREF vcc iref 1meg
CIREF vcc iref 1p

* output loads and pads
RLOADP vcc outp 50
RLOADN vcc outn 50
CPADP outp 0 150f
CPADN outn 0 150f

* macro: drawn core, coils and the collector runs to the pads, as in jali_top
XCORE vcc 0 en iref outp outn p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 jali_core
XCOILS p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 jali_coils
CwOUTP outp 0 15f
CwOUTN outn 0 15f

* The operating point of the enabled loop sits at its unstable balance. It converges at
* every corner only with 10 Gohm from each node to ground, which the run keeps throughout.
* KLU then fails the transient's own operating point, so this bench keeps the default solver.
.option rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply current and pin transfer, enabled
op
let source_dc = v(supply_dc) - i(vsupply) * 1
set source_dc = "$&source_dc"
ac lin 1 100meg 100meg
let amplitude = 0.02 / abs(v(vcc))
set amplitude = "$&amplitude"
echo "source_dc_v = $source_dc"

* raise the source by its own drop, set 20 mV at the pin
alter VSUPPLY dc = $source_dc
alter @VRIPPLE[sin] = [ 0 $amplitude 100meg ]
alter VENOP dc = 0
* Run three ripple periods after the 20 ns start. Keep the 1 ps step: at 2 ps
* the period modulation reads a fifth high.
save v(outp) v(outn) v(vcc) v(en)
tran 1p 50n 0 1p

* driver tail from its 50 ohm loads
let itail = (2 * v(vcc) - v(outp) - v(outn)) / 50
wrdata ripple.dat v(outp) v(outn) v(vcc) itail
.endc
.end
