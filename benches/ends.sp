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
Vnearp vcc nearp DC 0.14 AC 0.5 180
Vnearn vcc nearn DC 0.14 AC 0.5
Xnear nearin nearin nearp nearn nb vc 0 0 vcc 0 jali_inv

* far end
* The far end is forced the same way into everything that hangs on P6 and N6 in the
* loop: the inverter input with its ladder, and the buffer with the driver behind it.
Vfarp vcc farp DC 0.14 AC 0.5 180
Vfarn vcc farn DC 0.14 AC 0.5
Xfar farp farn p0 n0 nb vc 0 0 vcc 0 jali_inv
RLINEP vcc p0 100
RLINEN vcc n0 100
Xbuf farp farn bufp bufn nb vc vcc 0 jali_buf
Xdriver bufp bufn outp outn nb vc vcc 0 jali_driver
RLOADP vcc outp 50
RLOADN vcc outn 50
CPADP outp 0 150f
CPADN outn 0 150f

.option method=gear reltol=1e-4

.control
set num_threads=1
op
ac lin 1 4g 4g

* capacitance per side in differential drive, from the imaginary current
let omega = 2 * pi * 4e9
let c_near = abs(imag(i(vnearp))) / (omega * 0.5)
let c_far = abs(imag(i(vfarp))) / (omega * 0.5)
let c_near_ff = c_near * 1e15
let c_far_ff = c_far * 1e15
echo "c_near_ff = $&c_near_ff"
echo "c_far_ff = $&c_far_ff"
.endc
.end
