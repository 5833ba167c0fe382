* jali-loop loop bench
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
save v(outp) v(outn) v(en) v(vcc) i(vcc)
+ v(p0) v(n0) v(p6) v(n6) v(xcore.bufp) v(xcore.bufn) v(xcore.vc)
+ v(xcore.xinv.emitter) v(xcore.xinv.hold) v(xcore.xinv.spare)
+ v(xcore.xbuf.tail) v(xcore.xdriver.tail) v(xcore.xinv.holdbase)
+ v(xcore.xinv.basep) v(xcore.xinv.basen) v(xcore.xbuf.basep) v(xcore.xbuf.basen)
* KLU gives the same waveform about a fifth faster. Stop just past the 20 to
* 40 ns window, so that its last cycle closes. Keep the 2 ps step: at 4 ps the
* frequency reads 0.13% low.
option klu
tran 1p 40.5n 0 2p

* supply current, source to macro and loads
let isupply = -i(vcc)

* collector-emitter and base-collector of every HBT
let vce_inv_p = v(p0) - v(xcore.xinv.emitter)
let vce_inv_n = v(n0) - v(xcore.xinv.emitter)
let vce_hold_p = v(p0) - v(xcore.xinv.hold)
let vce_hold_n = v(n0) - v(xcore.xinv.spare)
let vce_buf_p = v(xcore.bufn) - v(xcore.xbuf.tail)
let vce_buf_n = v(xcore.bufp) - v(xcore.xbuf.tail)
let vce_drv_p = v(outn) - v(xcore.xdriver.tail)
let vce_drv_n = v(outp) - v(xcore.xdriver.tail)
let vbc_inv_p = v(xcore.xinv.basep) - v(p0)
let vbc_inv_n = v(xcore.xinv.basen) - v(n0)
let vbc_hold_p = v(xcore.xinv.holdbase) - v(p0)
let vbc_hold_n = v(xcore.xinv.holdbase) - v(n0)
let vbc_buf_p = v(xcore.xbuf.basep) - v(xcore.bufn)
let vbc_buf_n = v(xcore.xbuf.basen) - v(xcore.bufp)
let vbc_drv_p = v(xcore.bufp) - v(outn)
let vbc_drv_n = v(xcore.bufn) - v(outp)

wrdata loop.dat v(outp) v(outn) v(en) v(vcc) isupply
+ vce_inv_p vce_inv_n vce_hold_p vce_hold_n vce_buf_p vce_buf_n vce_drv_p vce_drv_n
+ vbc_inv_p vbc_inv_n vbc_hold_p vbc_hold_n vbc_buf_p vbc_buf_n vbc_drv_p vbc_drv_n
.endc
.end
