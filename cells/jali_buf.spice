* jali_buf CML buffer
.subckt jali_buf INP INN OUTP OUTN NB VC VCC GND

* level shift
* 63 ohm, 0.126 V below VCC at the 2 mA tail
* The shift sits above 0.1 V because rppd runs 9 percent low at fast_hot, where a 50 ohm
* shift leaves the driver's on device at VBC 0.315 V. The loads give up 20 ohm because the
* ladder's far end overshoots VCC by about 30 mV in the loop, which the buffer's on device
* adds to its VBC.
XRSHIFT VCC SHIFT GND rppd w=8u l=1.67u

* loads
* 80 ohm, 160 mV per side at 2 mA, still over 3 VT of drive for the driver
XRLOADP SHIFT OUTP GND rppd w=4u l=0.97u
XRLOADN SHIFT OUTN GND rppd w=4u l=0.97u

* input pair
* two Nx=1 a side at 1 mA each, half the peak-fT density of 2.2 mA/Nx (hbt tables, tt), small input capacitance
* Two instances a side are drawn interleaved, P N N P, so the pair shares one centroid.
XQP1 OUTN INP TAIL GND npn13G2 Nx=1
XQP2 OUTN INP TAIL GND npn13G2 Nx=1
XQN1 OUTP INN TAIL GND npn13G2 Nx=1
XQN2 OUTP INN TAIL GND npn13G2 Nx=1

* cascodes
* unit devices, 4 x 0.5 mA
XMC1 TAIL VC D1 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC2 TAIL VC D2 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC3 TAIL VC D3 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC4 TAIL VC D4 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* tail sources
XMS1 D1 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS2 D2 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS3 D3 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS4 D4 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

.ends jali_buf
