* jali-loop enable bench
.include $ROOT/cells/jali_core.spice
.include $ROOT/benches/trim_code.spice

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

* macro: drawn core, coils and the collector runs to the pads, as in jali_top
XCORE vcc 0 en iref outp outn p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 jali_core
XCOILS p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 jali_coils
CwOUTP outp 0 15f
CwOUTN outn 0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en) v(vcc) v(xcore.nb) v(xcore.vc) v(xcore.start)
* Take 10 ps steps: the figures follow NB, VC and START, and the restarts only
* need their first periods in range. The 50 ns EN low takes the longest step
* throughout, so it was 40% of the steps at 5 ps; at 10 ps the release margin
* moves 0.1%. Stop 12.9 ns after the last EN rise, as long as the two enables
* before it, so that each settles against its value at the same instant.
option klu
tran 1p 116n 0 10p
let nb = v(xcore.nb)
let vc = v(xcore.vc)
let start = v(xcore.start)
wrdata enable.dat v(outp) v(outn) v(en) v(vcc) nb vc start
.endc
.end
