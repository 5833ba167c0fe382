* jali_ladder and jali_coils differential and common-mode delay
.include $ROOT/benches/trim_code.spice

* supply
VCC vcc 0 {vdd}

* differential drive
* Each source is a drop below VCC through 100 ohm, with 10 ps ramps.
Vdp vcc dpsrc PWL(0 0 0.2n 0 0.21n 0.25)
Vdn vcc dnsrc PWL(0 0.25 0.2n 0.25 0.21n 0)
Rdp dpsrc dp0 100
Rdn dnsrc dn0 100
Xdladder dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 vcc 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 jali_ladder
Xdcoils dp0 dp1 dp2 dp3 dp4 dp5 dp6 dn0 dn1 dn2 dn3 dn4 dn5 dn6 jali_coils

* common-mode drive
Vcp vcc cpsrc PWL(0 0 0.2n 0 0.21n 0.25)
Vcn vcc cnsrc PWL(0 0 0.2n 0 0.21n 0.25)
Rcp cpsrc cp0 100
Rcn cnsrc cn0 100
Xcladder cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 vcc 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 jali_ladder
Xccoils cp0 cp1 cp2 cp3 cp4 cp5 cp6 cn0 cn1 cn2 cn3 cn4 cn5 cn6 jali_coils

.save v(vcc) v(dp0) v(dn0) v(dp6) v(dn6) v(cp0) v(cp6)

.control
set num_threads=1
tran 0.5p 1.5n 0 1p

* differential delay at the zero crossings
let vdnear = v(dp0) - v(dn0)
let vdfar = v(dp6) - v(dn6)
meas tran tdnear when vdnear=0 fall=1
meas tran tdfar when vdfar=0 fall=1
let td_differential = (tdfar - tdnear) * 1e12
echo "td_differential_ps = $&td_differential"

* common-mode delay at half of each settled step
meas tran cnear_end find v(cp0) at=1.45n
meas tran cfar_end find v(cp6) at=1.45n
meas tran vcc_end find v(vcc) at=1.45n
let cnear_half = (vcc_end + cnear_end) / 2
let cfar_half = (vcc_end + cfar_end) / 2
set cnear_level = $&cnear_half
set cfar_level = $&cfar_half
meas tran tcnear when v(cp0)=$cnear_level fall=1
meas tran tcfar when v(cp6)=$cfar_level fall=1
let td_common = (tcfar - tcnear) * 1e12
echo "td_common_ps = $&td_common"

* check the coupling sign
* Differential current must see (1+k)L and common mode (1-k)L, a delay ratio of
* sqrt(1.4/0.6) = 1.53 for k = 0.4.
let coupling_ratio = td_differential / td_common
echo "coupling_ratio = $&coupling_ratio"
.endc
.end
