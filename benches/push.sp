* jali-loop supply pushing bench
.include $ROOT/cells/jali_core.spice
.include $ROOT/benches/trim_code.spice

* supply
VCC vcc 0 {vdd}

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
* reset drops the solver option, so each run sets KLU again
* Stop at 22 ns: the frequencies come from the second half of each run, and the
* loop has started by 10 ns at every corner. Against 25 ns the slope moves 0.5%
* at most, less than the 1 to 2% between the two halves of its window. Keep the
* 2 ps step, as the loop bench does.
save v(outp) v(outn) v(vcc)

* low supply
alterparam vdd = 2.375
reset
option klu
tran 1p 22n 0 2p
wrdata push_low.dat v(outp) v(outn) v(vcc)

* middle supply
alterparam vdd = 2.5
reset
option klu
tran 1p 22n 0 2p
wrdata push_middle.dat v(outp) v(outn) v(vcc)

* high supply
alterparam vdd = 2.625
reset
option klu
tran 1p 22n 0 2p
wrdata push_high.dat v(outp) v(outn) v(vcc)
.endc
.end
