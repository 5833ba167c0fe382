* jali-loop ladder end capacitance

* supply
VCC vcc 0 {vdd}

* tail bias
* cascoded unit reference as in the output bench, 0.5 mA a unit with its drain near 0.5 V
Ibias vcc nbref 0.5m
XMbiascascode nbref vc nbmid 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMbias nbmid nbref 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
Rnb nbref nb 1k
Ivc vcc vcbias 0.5m
XMvc vcbias vcbias vcsource 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
Rvcsource vcsource 0 1k
Rvc vcbias vc 1k

* near end
* The inverter's outputs are forced at the line's mid level with a differential AC
* drive, its inputs held balanced, its hold off. The current into P0 less the load
* resistor's gives the device capacitance that the near-end half section carries.
Vnearin vcc nearin 0.14
Vnearp vcc nearpsource DC 0.14 AC 0.5 180
Vnearn vcc nearnsource DC 0.14 AC 0.5
Rnearp nearpsource nearp 1
Rnearn nearnsource nearn 1
Xnear nearin nearin nearp nearn nb vc 0 0 vcc 0 jali_inv

* far end
* The far end is forced the same way into the inverter input with its ladder. The
* buffer's share is measured by the buffer input bench, since the operating point
* of inverter, buffer and driver together failed at fast_hot though each converged
* alone. Each drive has 1 ohm in series, measured across.
Vfarp vcc farpsource DC 0.14 AC 0.5 180
Vfarn vcc farnsource DC 0.14 AC 0.5
Rfarp farpsource farp 1
Rfarn farnsource farn 1
Xfar farp farn p0 n0 nb vc 0 0 vcc 0 jali_inv
RLINEP vcc p0 100
RLINEN vcc n0 100

.option method=gear reltol=1e-4

.control
set num_threads=1
op
ac lin 1 4g 4g

* capacitance per side in differential drive, from the admittance at each node
let omega = 2 * pi * 4e9
let y_near = (v(nearpsource) - v(nearp)) / v(nearp)
let y_far = (v(farpsource) - v(farp)) / v(farp)
let c_near_ff = imag(y_near) / omega * 1e15
let c_far_inv_ff = imag(y_far) / omega * 1e15
echo "c_near_ff = $&c_near_ff"
echo "c_far_inv_ff = $&c_far_inv_ff"
.endc
.end
