* jali-loop enable bench
.include $ROOT/cells/jali_core.spice
.include $ROOT/cells/jali_top.spice

* supply
VCC vcc 0 {vdd}

* enable at 1 ns, then low for 2, 10 and 50 ns, 100 ps edges through 50 ohm
VEN en_drive 0 PWL(0 0 1n 0 1.1n {vdd} 15n {vdd} 15.1n 0 17n 0 17.1n {vdd} 30n {vdd} 30.1n 0
+ 40n 0 40.1n {vdd} 53n {vdd} 53.1n 0 103n 0 103.1n {vdd})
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

XTOP vcc 0 en iref outp outn jali_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en) v(vcc) v(xtop.nb) v(xtop.vc) v(xtop.xcore.start)
* Take 5 ps steps: the figures follow NB, VC and START, and the restarts only
* need their first periods in range. Most of the run is the 50 ns EN low.
option klu
tran 1p 116n 0 5p
let nb = v(xtop.nb)
let vc = v(xtop.vc)
let start = v(xtop.xcore.start)
wrdata enable.dat v(outp) v(outn) v(en) v(vcc) nb vc start
.endc
.end
