* jali-loop supply ripple bench
.include $ROOT/cells/jali_core.spice
.include $ROOT/benches/trim_code.spice

* supply through 1 ohm and 1 nH, ripple at 100 MHz
VSUPPLY supply_dc 0 DC {vdd}
VRIPPLE supply supply_dc DC 0 SIN(0 20m 100meg)
RSUPPLY supply supply_r 1
LSUPPLY supply_r vcc 1n

* enable at 1 ns, 100 ps edges through 50 ohm
VEN en_drive 0 PULSE(0 {vdd} 1n 100p 100p 1u 2u)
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vcc) v(supply) i(vsupply)

* supply current and pin transfer, on the running loop
* The enabled operating point sits at the loop's unstable balance, so run the
* loop instead: 30 ns at 10 ps steps and reltol 1e-3, averaged over the ripple
* period from 20 to 30 ns. The 1 ps run then sees the pin's ripple within 0.05%
* of 20 mV and its mean within 0.05 mV of the supply.
* Send the measures to /dev/null, so that the log names only the bench's figures.
option klu reltol=1e-3
tran 1p 30n 0 10p
meas tran source_mean avg v(supply) from=20n to=30n > /dev/null
meas tran source_i avg i(vsupply) from=20n to=30n > /dev/null
meas tran pin_mean avg v(vcc) from=20n to=30n > /dev/null
let pin_sin = (v(vcc) - pin_mean) * sin(2 * pi * 100meg * time)
let pin_cos = (v(vcc) - pin_mean) * cos(2 * pi * 100meg * time)
meas tran pin_sin_mean avg pin_sin from=20n to=30n > /dev/null
meas tran pin_cos_mean avg pin_cos from=20n to=30n > /dev/null
let source_dc = source_mean - source_i * 1
let amplitude = 0.02 * 0.02 / (2 * sqrt(pin_sin_mean^2 + pin_cos_mean^2))
set source_dc = "$&source_dc"
set amplitude = "$&amplitude"
echo "source_dc_v = $source_dc"

* raise the source by its own drop, set 20 mV at the pin
* reset restores the configured reltol and drops KLU, so set KLU again
reset
option klu
alter VSUPPLY dc = $source_dc
alter @VRIPPLE[sin] = [ 0 $amplitude 100meg ]
* Run three ripple periods after the 20 ns start. Keep the 1 ps step: at 2 ps
* the period modulation reads a fifth high.
tran 1p 50n 0 1p

* driver tail from its 50 ohm loads
let itail = (2 * v(vcc) - v(outp) - v(outn)) / 50
wrdata ripple.dat v(outp) v(outn) v(vcc) itail
.endc
.end
