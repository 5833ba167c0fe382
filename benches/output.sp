* jali_buf and jali_driver output path
.include $ROOT/cells/jali_joins.spice
.option method=gear reltol=1e-4

* supply and buffer ammeter
vsupply vcc 0 {vdd}
vbufsupply vcc vccbuf 0

* tail bias
* Stand in for the bias block with a cascoded unit reference, so every corner gets 0.5 mA per
* unit with the reference drain at the tails' 0.5 V.
inb vcc nbias dc 0.5m
xmcref nbias vc dref 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xmsref dref nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
rnb nbias nb 1k
ivc vcc vcbias dc 0.5m
xmvc vcbias vcbias vcsource 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
rvcsource vcsource 0 1k
rvc vcbias vc 1k

* ladder far end
* 4 GHz trapezoid between VCC and VCC - 0.28 V, 30 ps edges, through 100 ohm per side
vinp sourcep vcc pulse(0 -0.28 100p 30p 30p 95p 250p)
vinn sourcen vcc pulse(-0.28 0 100p 30p 30p 95p 250p)
rinp sourcep inp 100
rinn sourcen inn 100

* output path
xbuf inp inn bufp bufn nb vc vccbuf 0 jali_buf
xdrv bufp bufn outp outn nb vc vcc 0 jali_driver
xbufjoins bufp bufn 0 jali_buffer_joins
xoutjoins outp outn 0 jali_output_joins

* pads and board loads
rloadp vcc outp 50
rloadn vcc outn 50
cpadp outp 0 150f
cpadn outn 0 150f
* collector runs to the pads, as in jali_top
cwoutp outp 0 15f
cwoutn outn 0 15f

.control
set num_threads=1
save v(vcc) v(inp) v(inn) v(bufp) v(bufn) v(outp) v(outn) v(xbuf.tail) v(xbuf.basep) v(xbuf.basen) v(xdrv.tail) v(xdrv.d1) v(nb) v(vc) i(vbufsupply)

* operating point
* GND is node 0 inside every cell, so the buffer tail is read at its supply pin, which also
* carries the driver's base current (about 1 percent), and the driver tail from its loads.
op
let buf_tail_op_ma = 1000*i(vbufsupply)
let drv_tail_op_ma = 1000*(2*v(vcc) - v(outp) - v(outn))/50
echo "buf_tail_op_ma = $&buf_tail_op_ma"
echo "drv_tail_op_ma = $&drv_tail_op_ma"
echo "nb_v = $&v(nb)"
echo "vc_v = $&v(vc)"
echo "tail_drain_v = $&v(xdrv.d1)"

tran 1p 6n

* settled window
let din = v(inp) - v(inn)
let dbuf = v(bufp) - v(bufn)
let dout = v(outp) - v(outn)
meas tran dout_max max dout from=3n to=6n
meas tran dout_min min dout from=3n to=6n
meas tran bufp_max max v(bufp) from=3n to=6n
meas tran bufp_min min v(bufp) from=3n to=6n
meas tran vcc_avg avg v(vcc) from=3n to=6n
let drv_load = (2*v(vcc) - v(outp) - v(outn))/50
meas tran buf_tail avg i(vbufsupply) from=3n to=6n
meas tran drv_tail avg drv_load from=3n to=6n

* report swing and levels
let swing_mv = 1000*dout_max
if -dout_min < dout_max
  let swing_mv = -1000*dout_min
end
let buf_high_drop_v = vcc_avg - bufp_max
let buf_low_drop_v = vcc_avg - bufp_min
let buf_tail_ma = 1000*buf_tail
let drv_tail_ma = 1000*drv_tail
echo "swing_mv = $&swing_mv"
echo "buf_high_drop_v = $&buf_high_drop_v"
echo "buf_low_drop_v = $&buf_low_drop_v"
echo "buf_tail_ma = $&buf_tail_ma"
echo "drv_tail_ma = $&drv_tail_ma"

* collect device voltages over the whole run
let vce_buf_p = v(bufn) - v(xbuf.tail)
let vce_buf_n = v(bufp) - v(xbuf.tail)
let vce_drv_p = v(outn) - v(xdrv.tail)
let vce_drv_n = v(outp) - v(xdrv.tail)
let vbc_buf_p = v(xbuf.basep) - v(bufn)
let vbc_buf_n = v(xbuf.basen) - v(bufp)
let vbc_drv_p = v(bufp) - v(outn)
let vbc_drv_n = v(bufn) - v(outp)
let vce_max_v = vecmax(vce_buf_p)
if vecmax(vce_buf_n) > vce_max_v
  let vce_max_v = vecmax(vce_buf_n)
end
if vecmax(vce_drv_p) > vce_max_v
  let vce_max_v = vecmax(vce_drv_p)
end
if vecmax(vce_drv_n) > vce_max_v
  let vce_max_v = vecmax(vce_drv_n)
end
let vbc_buf_max_v = vecmax(vbc_buf_p)
if vecmax(vbc_buf_n) > vbc_buf_max_v
  let vbc_buf_max_v = vecmax(vbc_buf_n)
end
let vbc_drv_max_v = vecmax(vbc_drv_p)
if vecmax(vbc_drv_n) > vbc_drv_max_v
  let vbc_drv_max_v = vecmax(vbc_drv_n)
end
let vbc_max_v = vbc_buf_max_v
if vbc_drv_max_v > vbc_max_v
  let vbc_max_v = vbc_drv_max_v
end
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
echo "vbc_buf_max_v = $&vbc_buf_max_v"
echo "vbc_drv_max_v = $&vbc_drv_max_v"

* time output edges, 20 to 80 percent of the differential swing
let low20 = dout_min + 0.2*(dout_max - dout_min)
let high80 = dout_min + 0.8*(dout_max - dout_min)
meas tran in_rise when din=0 rise=13
meas tran in_fall when din=0 fall=13
let rise_start = in_rise - 60p
let fall_start = in_fall - 60p
meas tran rise_time trig dout val=$&low20 rise=1 td=$&rise_start targ dout val=$&high80 rise=1 td=$&rise_start
meas tran fall_time trig dout val=$&high80 fall=1 td=$&fall_start targ dout val=$&low20 fall=1 td=$&fall_start
meas tran out_rise when dout=0 rise=1 td=$&in_rise
meas tran out_fall when dout=0 fall=1 td=$&in_fall
let rise_ps = 1e12*rise_time
let fall_ps = 1e12*fall_time
let delay_rise_ps = 1e12*(out_rise - in_rise)
let delay_fall_ps = 1e12*(out_fall - in_fall)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"

wrdata output_wave.txt din dbuf dout
.endc

.end
