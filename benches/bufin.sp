* jali_buf input capacitance with the driver behind it
.include $ROOT/cells/jali_joins.spice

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

* far end
* The buffer's inputs are forced at the line's mid level with a differential AC drive
* through 1 ohm, measured across, with the driver and its pads behind it.
Vfarp vcc farpsource DC 0.14 AC 0.5 180
Vfarn vcc farnsource DC 0.14 AC 0.5
Rfarp farpsource farp 1
Rfarn farnsource farn 1
Xbuf farp farn bufp bufn nb vc vcc 0 jali_buf
Xdriver bufp bufn outp outn nb vc vcc 0 jali_driver
Xbufjoins bufp bufn 0 jali_buffer_joins
Xoutjoins outp outn 0 jali_output_joins
RLOADP vcc outp 50
RLOADN vcc outn 50
CPADP outp 0 150f
CPADN outn 0 150f
* collector runs to the pads, as in jali_top
CwOUTP outp 0 15f
CwOUTN outn 0 15f

.option method=gear reltol=1e-4

.control
set num_threads=1
op
ac lin 1 4g 4g

* capacitance per side in differential drive, from the admittance at the node
let omega = 2 * pi * 4e9
let y_far = (v(farpsource) - v(farp)) / v(farp)
let c_buf_ff = imag(y_far) / omega * 1e15
echo "c_buf_ff = $&c_buf_ff"
.endc
.end
