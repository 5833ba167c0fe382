* jali-loop loop bench
.include $ROOT/cells/jali_core.spice
.include $ROOT/cells/jali_top.spice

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

XTOP vcc 0 en iref outp outn jali_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en) v(vcc) i(vcc)
+ v(xtop.p0) v(xtop.n0) v(xtop.p6) v(xtop.n6) v(xtop.bufp) v(xtop.bufn) v(xtop.vc)
+ v(xtop.xcore.xinv.emitter) v(xtop.xcore.xinv.hold) v(xtop.xcore.xinv.spare)
+ v(xtop.xcore.xbuf.tail) v(xtop.xdriver.tail) v(xtop.xcore.xinv.holdbase)
+ v(xtop.xcore.xinv.basep) v(xtop.xcore.xinv.basen) v(xtop.xcore.xbuf.basep) v(xtop.xcore.xbuf.basen)
tran 1p 45n 0 2p

* supply current, source to macro and loads
let isupply = -i(vcc)

* collector-emitter and base-collector of every HBT
let vce_inv_p = v(xtop.p0) - v(xtop.xcore.xinv.emitter)
let vce_inv_n = v(xtop.n0) - v(xtop.xcore.xinv.emitter)
let vce_hold_p = v(xtop.p0) - v(xtop.xcore.xinv.hold)
let vce_hold_n = v(xtop.n0) - v(xtop.xcore.xinv.spare)
let vce_buf_p = v(xtop.bufn) - v(xtop.xcore.xbuf.tail)
let vce_buf_n = v(xtop.bufp) - v(xtop.xcore.xbuf.tail)
let vce_drv_p = v(outn) - v(xtop.xdriver.tail)
let vce_drv_n = v(outp) - v(xtop.xdriver.tail)
let vbc_inv_p = v(xtop.xcore.xinv.basep) - v(xtop.p0)
let vbc_inv_n = v(xtop.xcore.xinv.basen) - v(xtop.n0)
let vbc_hold_p = v(xtop.xcore.xinv.holdbase) - v(xtop.p0)
let vbc_hold_n = v(xtop.xcore.xinv.holdbase) - v(xtop.n0)
let vbc_buf_p = v(xtop.xcore.xbuf.basep) - v(xtop.bufn)
let vbc_buf_n = v(xtop.xcore.xbuf.basen) - v(xtop.bufp)
let vbc_drv_p = v(xtop.bufp) - v(outn)
let vbc_drv_n = v(xtop.bufn) - v(outp)

wrdata loop.dat v(outp) v(outn) v(en) v(vcc) isupply
+ vce_inv_p vce_inv_n vce_hold_p vce_hold_n vce_buf_p vce_buf_n vce_drv_p vce_drv_n
+ vbc_inv_p vbc_inv_n vbc_hold_p vbc_hold_n vbc_buf_p vbc_buf_n vbc_drv_p vbc_drv_n
.endc
.end
