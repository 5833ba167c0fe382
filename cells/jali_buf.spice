* jali_buf CML buffer
.subckt jali_buf INP INN OUTP OUTN NB VC VCC GND

* level shift
* 150 ohm, 0.28 V below VCC at the 2 mA tail
* The shift sets the driver's VBC against its off device's VCE. A tail that runs
* above its current while the bias comes up lowers the buffer's outputs, and with
* them the driver's emitters, so it adds VCE to the off device.
XRSHIFT VCC SHIFT GND rppd w=8u l=4.34u

* loads
* 80 ohm, 160 mV per side at 2 mA, still over 3 VT of drive for the driver
XRLOADP SHIFT OUTP GND rppd w=4u l=0.97u
XRLOADN SHIFT OUTN GND rppd w=4u l=0.97u

* input level shift
* The loads now sit 0.28 V lower, so each base is taken 0.25 V under the far end by
* 500 ohm carrying one 0.5 mA tail unit, with 250 fF across it, several times the
* pair's input, to pass the edges.
XRINP INP BASEP GND rppd w=2u l=3.57u
XRINN INN BASEN GND rppd w=2u l=3.57u
XCINP INP BASEP cap_cmim w=12.9u l=12.9u
XCINN INN BASEN cap_cmim w=12.9u l=12.9u
XMINCP BASEP VC DINP GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMINCN BASEN VC DINN GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMINSP DINP NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMINSN DINN NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* input pair
* two Nx=1 a side at 1 mA each, half the peak-fT density of 2.2 mA/Nx (hbt tables, tt), small input capacitance
* Two instances a side are drawn interleaved, P N N P, so the pair shares one centroid.
XQP1 OUTN BASEP TAIL GND npn13G2 Nx=1
XQP2 OUTN BASEP TAIL GND npn13G2 Nx=1
XQN1 OUTP BASEN TAIL GND npn13G2 Nx=1
XQN2 OUTP BASEN TAIL GND npn13G2 Nx=1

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
