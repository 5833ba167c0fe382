* jali_driver open-collector output stage
.subckt jali_driver INP INN OUTP OUTN NB VC VCC GND

* output pair
* two Nx=4 a side at 1 mA/Nx, under half the peak-fT density of 2.2 mA/Nx (hbt tables, tt)
* Written as drawn, P N N P on one centroid: the kit draws one area mismatch
* for each instance, so a single Nx=8 a side would see one draw for two devices.
* The INN devices drive OUTP, so OUTP rises with INP.
XQP1 OUTN INP TAIL GND npn13G2 Nx=4
XQP2 OUTN INP TAIL GND npn13G2 Nx=4
XQN1 OUTP INN TAIL GND npn13G2 Nx=4
XQN2 OUTP INN TAIL GND npn13G2 Nx=4

* cascodes
* unit devices, 16 x 0.5 mA
XMC1 TAIL VC D1 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC2 TAIL VC D2 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC3 TAIL VC D3 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC4 TAIL VC D4 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC5 TAIL VC D5 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC6 TAIL VC D6 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC7 TAIL VC D7 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC8 TAIL VC D8 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC9 TAIL VC D9 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC10 TAIL VC D10 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC11 TAIL VC D11 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC12 TAIL VC D12 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC13 TAIL VC D13 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC14 TAIL VC D14 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC15 TAIL VC D15 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMC16 TAIL VC D16 GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* tail sources
XMS1 D1 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS2 D2 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS3 D3 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS4 D4 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS5 D5 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS6 D6 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS7 D7 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS8 D8 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS9 D9 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS10 D10 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS11 D11 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS12 D12 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS13 D13 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS14 D14 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS15 D15 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMS16 D16 NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* wiring is drawn in layout/jali_driver.py and comes from the extraction;
* the collector runs to the pads are off the leaf, in jali_top

.ends jali_driver
