* jali_div divider bench
.include $ROOT/cells/jali_div.spice

* supply; the divider draws through its own ammeter
VCC vcc 0 {vdd}
VDIV vcc vccdiv 0

* tail bias
* As in the output bench: a cascoded unit reference sets NB for 0.5 mA a unit, and a
* diode-connected unit over 1 kohm sets VC.
INB vcc nbias dc 0.5m
XMCREF nbias vc dref 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMSREF dref nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
RNB nbias nb 1k
IVC vcc vcbias dc 0.5m
XMVC vcbias vcbias vcsource 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
RVCSOURCE vcsource 0 1k
RVC vcbias vc 1k

* buffer outputs
* jali_buf's own level shift and loads, with its 2 mA tail steered from side to side
* at fin with 20 ps edges, so the source impedance is the buffer's, 80 ohm a side.
* 60 fF a side stands for the driver's inputs (half their 120 fF small-signal
* figure at the balanced point) and 7.8 fF for the BUFP and BUFN wiring
* (cells/jali_joins.spice). At tt this gives BUFP from 0.30 to 0.46 V under VCC,
* +-161 mV between the sides and 14 ps from 20 to 80%, against 0.29 to 0.46 V,
* +-160 mV and 15 ps in the output bench on the drawn buffer and driver.
.param fghz=5
.param fin={fghz*1e9}
XRSHIFT vcc shift 0 rppd w=8u l=4.34u
XRLOADP shift bufp 0 rppd w=4u l=0.97u
XRLOADN shift bufn 0 rppd w=4u l=0.97u
IBUFP bufp 0 PULSE(0 2m 0 20p 20p {0.5/fin-20p} {1/fin})
IBUFN bufn 0 PULSE(2m 0 0 20p 20p {0.5/fin-20p} {1/fin})
CBUFP bufp 0 68f
CBUFN bufn 0 68f
* ammeters for the pre-amp's base current, which the buffer supplies
VINP bufp inp 0
VINN bufn inn 0

* enable
* DIVEN rises at 1 ns; the window of 16 DIV periods starts 3 ns later, and DIVEN
* falls 0.2 ns after it ends
.param ton=1n
.param tsettle=3n
.param twindow={256/fin}
VDIVEN diven 0 PULSE(0 {vdd} {ton} 100p 100p {tsettle+twindow+0.2n} 1u)

* divider, into the stated 20 fF
XDIV inp inn nb vc diven div vccdiv 0 jali_div
CDIV div 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
define vmax(p, q) p + (q - p) * (q gt p)

* current with DIVEN low
* The pre-amp's part of the supply current is its tail and its two sinks, less the
* base current that the buffer supplies; the rest is the divider's. The devices are
* read by name, which holds on the schematic only.
op
let ipre = @n.xdiv.xmpas.nsg13_hv_nmos[ids] + @n.xdiv.xmshps.nsg13_hv_nmos[ids] + @n.xdiv.xmshns.nsg13_hv_nmos[ids] - i(vinp) - i(vinn)
let pre_ma = 1000*ipre
let div_off_ua = 1e6*(i(vdiv) - ipre)
echo "pre_ma = $&pre_ma"
echo "div_off_ua = $&div_off_ua"

* runs at 5 and 4 GHz, each written to div_<GHz>.dat for tools/div_figures.py
save v(div) v(diven) v(vcc) v(inp) v(inn) i(vdiv) i(vinp) i(vinn)
+ @n.xdiv.xmpas.nsg13_hv_nmos[ids] @n.xdiv.xmshps.nsg13_hv_nmos[ids] @n.xdiv.xmshns.nsg13_hv_nmos[ids]
+ v(xdiv.ck1n) v(xdiv.ck1p) v(xdiv.ck2n) v(xdiv.ck2p) v(xdiv.ck3n) v(xdiv.ck3p)
+ v(xdiv.he1m) v(xdiv.he1s) v(xdiv.he2m) v(xdiv.he2s) v(xdiv.he3m) v(xdiv.he3s)
+ v(xdiv.pan) v(xdiv.pap) v(xdiv.q1mn) v(xdiv.q1mp) v(xdiv.q1sn) v(xdiv.q1sp)
+ v(xdiv.q2mn) v(xdiv.q2mp) v(xdiv.q2sn) v(xdiv.q2sp) v(xdiv.q3mn) v(xdiv.q3mp)
+ v(xdiv.q3sn) v(xdiv.q3sp) v(xdiv.te1m) v(xdiv.te1s) v(xdiv.te2m) v(xdiv.te2s)
+ v(xdiv.te3m) v(xdiv.te3s) v(xdiv.tl1m) v(xdiv.tl1s) v(xdiv.tl2m) v(xdiv.tl2s)
+ v(xdiv.tl3m) v(xdiv.tl3s) v(xdiv.tpa)
* Steps of at most 5 ps: at 2 ps the counts are the same and the largest VCE moves
* by 4 mV, for 1.7 times the run time.
foreach ghz 5 4
  alterparam fghz=$ghz
  reset
  let tstop = 1n + 3n + 256/($ghz*1e9) + 0.2n + 2n
  tran 1p $&tstop 0 5p
  let din = v(inp) - v(inn)
  let ipre = @n.xdiv.xmpas.nsg13_hv_nmos[ids] + @n.xdiv.xmshps.nsg13_hv_nmos[ids] + @n.xdiv.xmshns.nsg13_hv_nmos[ids] - i(vinp) - i(vinn)
  let idiv = i(vdiv) - ipre
* collector-emitter and base-collector of every HBT, the largest of each block
* pre-amp pair
  let vce_pre = v(xdiv.pan) - v(xdiv.tpa)
  let vce_pre = vmax(vce_pre, v(xdiv.pap) - v(xdiv.tpa))
  let vbc_pre = v(inp) - v(xdiv.pan)
  let vbc_pre = vmax(vbc_pre, v(inn) - v(xdiv.pap))
* stage 1, master and slave
  let vce_s1 = v(xdiv.q1mn) - v(xdiv.te1m)
  let vce_s1 = vmax(vce_s1, v(xdiv.q1mp) - v(xdiv.te1m))
  let vce_s1 = vmax(vce_s1, v(xdiv.q1mn) - v(xdiv.he1m))
  let vce_s1 = vmax(vce_s1, v(xdiv.q1mp) - v(xdiv.he1m))
  let vce_s1 = vmax(vce_s1, v(xdiv.te1m) - v(xdiv.tl1m))
  let vce_s1 = vmax(vce_s1, v(xdiv.he1m) - v(xdiv.tl1m))
  let vce_s1 = vmax(vce_s1, v(xdiv.q1sn) - v(xdiv.te1s))
  let vce_s1 = vmax(vce_s1, v(xdiv.q1sp) - v(xdiv.te1s))
  let vce_s1 = vmax(vce_s1, v(xdiv.q1sn) - v(xdiv.he1s))
  let vce_s1 = vmax(vce_s1, v(xdiv.q1sp) - v(xdiv.he1s))
  let vce_s1 = vmax(vce_s1, v(xdiv.te1s) - v(xdiv.tl1s))
  let vce_s1 = vmax(vce_s1, v(xdiv.he1s) - v(xdiv.tl1s))
  let vbc_s1 = v(xdiv.q1sn) - v(xdiv.q1mn)
  let vbc_s1 = vmax(vbc_s1, v(xdiv.q1sp) - v(xdiv.q1mp))
  let vbc_s1 = vmax(vbc_s1, v(xdiv.q1mp) - v(xdiv.q1mn))
  let vbc_s1 = vmax(vbc_s1, v(xdiv.q1mn) - v(xdiv.q1mp))
  let vbc_s1 = vmax(vbc_s1, v(xdiv.ck1p) - v(xdiv.te1m))
  let vbc_s1 = vmax(vbc_s1, v(xdiv.ck1n) - v(xdiv.he1m))
  let vbc_s1 = vmax(vbc_s1, v(xdiv.q1mp) - v(xdiv.q1sn))
  let vbc_s1 = vmax(vbc_s1, v(xdiv.q1mn) - v(xdiv.q1sp))
  let vbc_s1 = vmax(vbc_s1, v(xdiv.q1sp) - v(xdiv.q1sn))
  let vbc_s1 = vmax(vbc_s1, v(xdiv.q1sn) - v(xdiv.q1sp))
  let vbc_s1 = vmax(vbc_s1, v(xdiv.ck1n) - v(xdiv.te1s))
  let vbc_s1 = vmax(vbc_s1, v(xdiv.ck1p) - v(xdiv.he1s))
* stage 2
  let vce_s2 = v(xdiv.q2mn) - v(xdiv.te2m)
  let vce_s2 = vmax(vce_s2, v(xdiv.q2mp) - v(xdiv.te2m))
  let vce_s2 = vmax(vce_s2, v(xdiv.q2mn) - v(xdiv.he2m))
  let vce_s2 = vmax(vce_s2, v(xdiv.q2mp) - v(xdiv.he2m))
  let vce_s2 = vmax(vce_s2, v(xdiv.te2m) - v(xdiv.tl2m))
  let vce_s2 = vmax(vce_s2, v(xdiv.he2m) - v(xdiv.tl2m))
  let vce_s2 = vmax(vce_s2, v(xdiv.q2sn) - v(xdiv.te2s))
  let vce_s2 = vmax(vce_s2, v(xdiv.q2sp) - v(xdiv.te2s))
  let vce_s2 = vmax(vce_s2, v(xdiv.q2sn) - v(xdiv.he2s))
  let vce_s2 = vmax(vce_s2, v(xdiv.q2sp) - v(xdiv.he2s))
  let vce_s2 = vmax(vce_s2, v(xdiv.te2s) - v(xdiv.tl2s))
  let vce_s2 = vmax(vce_s2, v(xdiv.he2s) - v(xdiv.tl2s))
  let vbc_s2 = v(xdiv.q2sn) - v(xdiv.q2mn)
  let vbc_s2 = vmax(vbc_s2, v(xdiv.q2sp) - v(xdiv.q2mp))
  let vbc_s2 = vmax(vbc_s2, v(xdiv.q2mp) - v(xdiv.q2mn))
  let vbc_s2 = vmax(vbc_s2, v(xdiv.q2mn) - v(xdiv.q2mp))
  let vbc_s2 = vmax(vbc_s2, v(xdiv.ck2p) - v(xdiv.te2m))
  let vbc_s2 = vmax(vbc_s2, v(xdiv.ck2n) - v(xdiv.he2m))
  let vbc_s2 = vmax(vbc_s2, v(xdiv.q2mp) - v(xdiv.q2sn))
  let vbc_s2 = vmax(vbc_s2, v(xdiv.q2mn) - v(xdiv.q2sp))
  let vbc_s2 = vmax(vbc_s2, v(xdiv.q2sp) - v(xdiv.q2sn))
  let vbc_s2 = vmax(vbc_s2, v(xdiv.q2sn) - v(xdiv.q2sp))
  let vbc_s2 = vmax(vbc_s2, v(xdiv.ck2n) - v(xdiv.te2s))
  let vbc_s2 = vmax(vbc_s2, v(xdiv.ck2p) - v(xdiv.he2s))
* stage 3
  let vce_s3 = v(xdiv.q3mn) - v(xdiv.te3m)
  let vce_s3 = vmax(vce_s3, v(xdiv.q3mp) - v(xdiv.te3m))
  let vce_s3 = vmax(vce_s3, v(xdiv.q3mn) - v(xdiv.he3m))
  let vce_s3 = vmax(vce_s3, v(xdiv.q3mp) - v(xdiv.he3m))
  let vce_s3 = vmax(vce_s3, v(xdiv.te3m) - v(xdiv.tl3m))
  let vce_s3 = vmax(vce_s3, v(xdiv.he3m) - v(xdiv.tl3m))
  let vce_s3 = vmax(vce_s3, v(xdiv.q3sn) - v(xdiv.te3s))
  let vce_s3 = vmax(vce_s3, v(xdiv.q3sp) - v(xdiv.te3s))
  let vce_s3 = vmax(vce_s3, v(xdiv.q3sn) - v(xdiv.he3s))
  let vce_s3 = vmax(vce_s3, v(xdiv.q3sp) - v(xdiv.he3s))
  let vce_s3 = vmax(vce_s3, v(xdiv.te3s) - v(xdiv.tl3s))
  let vce_s3 = vmax(vce_s3, v(xdiv.he3s) - v(xdiv.tl3s))
  let vbc_s3 = v(xdiv.q3sn) - v(xdiv.q3mn)
  let vbc_s3 = vmax(vbc_s3, v(xdiv.q3sp) - v(xdiv.q3mp))
  let vbc_s3 = vmax(vbc_s3, v(xdiv.q3mp) - v(xdiv.q3mn))
  let vbc_s3 = vmax(vbc_s3, v(xdiv.q3mn) - v(xdiv.q3mp))
  let vbc_s3 = vmax(vbc_s3, v(xdiv.ck3p) - v(xdiv.te3m))
  let vbc_s3 = vmax(vbc_s3, v(xdiv.ck3n) - v(xdiv.he3m))
  let vbc_s3 = vmax(vbc_s3, v(xdiv.q3mp) - v(xdiv.q3sn))
  let vbc_s3 = vmax(vbc_s3, v(xdiv.q3mn) - v(xdiv.q3sp))
  let vbc_s3 = vmax(vbc_s3, v(xdiv.q3sp) - v(xdiv.q3sn))
  let vbc_s3 = vmax(vbc_s3, v(xdiv.q3sn) - v(xdiv.q3sp))
  let vbc_s3 = vmax(vbc_s3, v(xdiv.ck3n) - v(xdiv.te3s))
  let vbc_s3 = vmax(vbc_s3, v(xdiv.ck3p) - v(xdiv.he3s))
  wrdata div_{$ghz}.dat v(div) v(diven) v(vcc) v(inp) din ipre idiv
+ vce_pre vce_s1 vce_s2 vce_s3 vbc_pre vbc_s1 vbc_s2 vbc_s3
end
.endc

.end
