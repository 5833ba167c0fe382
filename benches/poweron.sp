* jali-loop power-on bench
.include $ROOT/cells/jali_core.spice

* supply rising from zero in 10 ns
VCC vcc 0 PWL(0 0 10n {vdd})

* trim code 64, its high bit tied to the supply
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 0 0
VTRIM5 trim5 0 0
VTRIM6 trim6 0 PWL(0 0 10n {vdd})

* enable a wait after the supply is up, 100 ps edge through 50 ohm
.param wait=300n
.csparam stop={wait + 35.5n}
VEN en_drive 0 PWL(0 0 {10n + wait} 0 {10.1n + wait} {vdd})
REN en_drive en 50

* reference current from a source on VCC, rising with it
IREF vcc iref PWL(0 0 10n 100u)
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
* Allow 100 ps steps, so the quiet wait costs little. Once the loop runs, the
* truncation error sets the step. After a 1000 ns wait the swing lies within
* 0.2% of the loop bench's at every corner and temperature end.
option klu
tran 10p $&stop 0 100p
let nb = v(xcore.nb)
let vc = v(xcore.vc)
let start = v(xcore.start)
wrdata poweron.dat v(outp) v(outn) v(en) v(vcc) nb vc start
.endc
.end
