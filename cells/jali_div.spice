* jali_div divide-by-16 output
*
* INP, INN   BUFP and BUFN of jali_buf, VCC - 0.29 to VCC - 0.46 V, 80 ohm a side
* NB, VC     tail bias from jali_bias, running while EN is high
* DIVEN      CMOS enable at VCC level; high runs the dividers behind the pre-amp
* DIV        f/16 at VCC level into 20 fF, held low while DIVEN is low
* VCC, GND   2.375 to 2.625 V; GND is the substrate
*
* The pre-amp runs whenever its tail runs and never switches, so its load on the
* buffer does not change with DIVEN. Behind it, three CML divide-by-2 stages take the
* clock down to f/8 (625 MHz at 5 GHz), a converter turns it into CMOS levels, and one
* static CMOS divide-by-2 gives f/16. CMOS starts no earlier: fed at f/4, the converter
* reaches only half the supply at 5 GHz and the CMOS stage misses edges at 4 GHz, both
* at slow_cold. Every HBT is npn13G2 Nx=1, the smallest device, since at 0.125 to
* 0.5 mA it already runs at 100 to 250 GHz of fT (doc/hbt_tables.md).
*
* Levels. Every latch load hangs from VCC, so each output swings from VCC down 0.22 V,
* and the data and hold pairs see a base-collector voltage of one swing. The clock
* pair's collector sits one VBE (0.75 to 0.87 V) under the top of the swing, so its
* bases must sit at least 0.6 V lower than that for the 0.3 V bound on VBC. The
* pre-amp makes that level: its loads hang from VCC, which keeps its own pair out of
* forward bias, and a resistor carrying a small sink current takes each output 0.65 V
* down to the first clock pair. The later clock pairs and the converter are coupled
* through MIMs onto the common mode of those shifted outputs, which is settled before
* DIVEN rises, so no stage starts with its clock at VCC.
.subckt jali_div INP INN NB VC DIVEN DIV VCC GND

* enable buffer
* small first inverter, so DIVEN sees about 5 fF; it drives ENI's inverter and the
* clock hold in about 0.2 ns
XMEN1P ENB DIVEN VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMEN1N ENB DIVEN GND GND sg13_hv_nmos w=1u l=0.45u ng=1
* ENI resets the CMOS stage and the converter's sink in about 0.2 ns
XMEN2P ENI ENB VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMEN2N ENI ENB GND GND sg13_hv_nmos w=1u l=0.45u ng=1
* ENT drives the 25 um of latch and converter tail switch gates: up in 0.4 ns,
* down in 0.8 ns through the 0.5u nmos, so the tails fade out and their outputs
* rise together, which keeps VBC within 10 mV of its running value as DIVEN falls
* (a 0.15 ns fall added 25 mV at slow_cold)
XMEN3P ENT ENB VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1
XMEN3N ENT ENB GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1

* pre-amp loads
* 440 ohm, 0.22 V a side at 0.5 mA; with about 30 fF on each collector the pole
* lies at 13 ps, under a seventh of the 100 ps half period at 5 GHz
XRPAP VCC PAP GND rppd w=2u l=3.12u
XRPAN VCC PAN GND rppd w=2u l=3.12u

* pre-amp pair
* Nx=1 at 0.5 mA, a quarter of the peak-fT density (218 to 251 GHz, hbt tables), so
* it loads the buffer with about 13 fF a side; the buffer's 170 mV a side is over
* 6 VT, which switches the tail fully. Its bases sit 0.27 V or more under VCC and
* its collectors swing from 0.03 to 0.25 V under, so VBC stays below zero.
XQPAP PAN INP TPA GND npn13G2 Nx=1
XQPAN PAP INN TPA GND npn13G2 Nx=1

* pre-amp tail
* one unit, 0.5 mA, never switched
XMPAC TPA VC CPA GND sg13_hv_nmos w=10u l=0.5u ng=2
XMPAS CPA NB GND GND sg13_hv_nmos w=10u l=0.5u ng=2

* level shift to the first clock pair
* 9.6 kohm carrying the sink's 62.5 uA and the clock bases' current, 0.65 V at tt,
* bypassed by 97 fF, which passes 0.85 of the swing onto the two clock bases (about
* 18 fF) at 5 GHz
XRSHP PAP CK1P GND rppd w=1u l=36.9u
XRSHN PAN CK1N GND rppd w=1u l=36.9u
XCSHP PAP CK1P cap_cmim w=8u l=8u
XCSHN PAN CK1N cap_cmim w=8u l=8u
* sinks, an eighth of a unit each (62.5 uA), cascoded so the clock swing stays off NB
XMSHPC CK1P VC CSHP GND sg13_hv_nmos w=1.25u l=0.5u ng=1
XMSHPS CSHP NB GND GND sg13_hv_nmos w=1.25u l=0.5u ng=1
XMSHNC CK1N VC CSHN GND sg13_hv_nmos w=1.25u l=0.5u ng=1
XMSHNS CSHN NB GND GND sg13_hv_nmos w=1.25u l=0.5u ng=1

* common mode of the shifted outputs, for the later clock pairs and the converter
* 20 kohm a side, 100 times the shift's 97 fF at 5 GHz, so the tap barely loads the clock
XRCMP CK1P CM GND rhigh w=1u l=14u
XRCMN CK1N CM GND rhigh w=1u l=14u
* 97 fF to VCC holds CM still against the clock's common-mode ripple
XCCM VCC CM cap_cmim w=8u l=8u

* stage 1, clocked at f by CK1P and CK1N (master tracks while CK1P is high)
* loads: 880 ohm, 0.22 V a side at 0.25 mA, at most 0.24 V at the high resistor
* corner, which is the data and hold pairs' VBC; about 20 fF a node puts the pole
* at 18 ps, against the 100 ps half period at 5 GHz
XRL1MP VCC Q1MP GND rppd w=1u l=3.13u
XRL1MN VCC Q1MN GND rppd w=1u l=3.13u
* data, hold and clock pairs: Nx=1 at 0.25 mA, 160 to 177 GHz of fT (hbt tables)
XQ1MTP Q1MN Q1SN TE1M GND npn13G2 Nx=1
XQ1MTN Q1MP Q1SP TE1M GND npn13G2 Nx=1
XQ1MHP Q1MN Q1MP HE1M GND npn13G2 Nx=1
XQ1MHN Q1MP Q1MN HE1M GND npn13G2 Nx=1
XQ1MKT TE1M CK1P TL1M GND npn13G2 Nx=1
XQ1MKH HE1M CK1N TL1M GND npn13G2 Nx=1
* tail: half a unit (0.25 mA), cascoded, with a switch of the same size between the
* cascode and the source (about 0.1 V at 0.25 mA)
XMC1M TL1M VC CS1M GND sg13_hv_nmos w=5u l=0.5u ng=1
XMW1M CS1M ENT SW1M GND sg13_hv_nmos w=5u l=0.5u ng=1
XMS1M SW1M NB GND GND sg13_hv_nmos w=5u l=0.5u ng=1

* slave of stage 1, tracks while CK1N is high; sizes as in the master
XRL1SP VCC Q1SP GND rppd w=1u l=3.13u
XRL1SN VCC Q1SN GND rppd w=1u l=3.13u
XQ1STP Q1SN Q1MP TE1S GND npn13G2 Nx=1
XQ1STN Q1SP Q1MN TE1S GND npn13G2 Nx=1
XQ1SHP Q1SN Q1SP HE1S GND npn13G2 Nx=1
XQ1SHN Q1SP Q1SN HE1S GND npn13G2 Nx=1
XQ1SKT TE1S CK1N TL1S GND npn13G2 Nx=1
XQ1SKH HE1S CK1P TL1S GND npn13G2 Nx=1
XMC1S TL1S VC CS1S GND sg13_hv_nmos w=5u l=0.5u ng=1
XMW1S CS1S ENT SW1S GND sg13_hv_nmos w=5u l=0.5u ng=1
XMS1S SW1S NB GND GND sg13_hv_nmos w=5u l=0.5u ng=1

* coupling to the stage 2 clock
* 97 fF from the slave outputs onto CM through 20 kohm: a high-pass corner at 80 MHz,
* a sixth of the slowest clock behind it (the converter's 500 MHz at 4 GHz)
XCK2P Q1SP CK2P cap_cmim w=8u l=8u
XCK2N Q1SN CK2N cap_cmim w=8u l=8u
XRK2P CM CK2P GND rhigh w=1u l=14u
XRK2N CM CK2N GND rhigh w=1u l=14u

* stage 2, clocked at f/2
* loads: 1.75 kohm, 0.22 V a side at 0.125 mA; the 35 ps pole is a sixth of the
* 200 ps half period at 2.5 GHz
XRL2MP VCC Q2MP GND rppd w=1u l=6.54u
XRL2MN VCC Q2MN GND rppd w=1u l=6.54u
* pairs: Nx=1 at 0.125 mA, over 100 GHz of fT for a 2.5 GHz clock
XQ2MTP Q2MN Q2SN TE2M GND npn13G2 Nx=1
XQ2MTN Q2MP Q2SP TE2M GND npn13G2 Nx=1
XQ2MHP Q2MN Q2MP HE2M GND npn13G2 Nx=1
XQ2MHN Q2MP Q2MN HE2M GND npn13G2 Nx=1
XQ2MKT TE2M CK2P TL2M GND npn13G2 Nx=1
XQ2MKH HE2M CK2N TL2M GND npn13G2 Nx=1
* tail: a quarter of a unit (0.125 mA), cascoded and switched
XMC2M TL2M VC CS2M GND sg13_hv_nmos w=2.5u l=0.5u ng=1
XMW2M CS2M ENT SW2M GND sg13_hv_nmos w=2.5u l=0.5u ng=1
XMS2M SW2M NB GND GND sg13_hv_nmos w=2.5u l=0.5u ng=1

* slave of stage 2; sizes as in the master
XRL2SP VCC Q2SP GND rppd w=1u l=6.54u
XRL2SN VCC Q2SN GND rppd w=1u l=6.54u
XQ2STP Q2SN Q2MP TE2S GND npn13G2 Nx=1
XQ2STN Q2SP Q2MN TE2S GND npn13G2 Nx=1
XQ2SHP Q2SN Q2SP HE2S GND npn13G2 Nx=1
XQ2SHN Q2SP Q2SN HE2S GND npn13G2 Nx=1
XQ2SKT TE2S CK2N TL2S GND npn13G2 Nx=1
XQ2SKH HE2S CK2P TL2S GND npn13G2 Nx=1
XMC2S TL2S VC CS2S GND sg13_hv_nmos w=2.5u l=0.5u ng=1
XMW2S CS2S ENT SW2S GND sg13_hv_nmos w=2.5u l=0.5u ng=1
XMS2S SW2S NB GND GND sg13_hv_nmos w=2.5u l=0.5u ng=1

* coupling to the stage 3 clock, as for stage 2
XCK3P Q2SP CK3P cap_cmim w=8u l=8u
XCK3N Q2SN CK3N cap_cmim w=8u l=8u
XRK3P CM CK3P GND rhigh w=1u l=14u
XRK3N CM CK3N GND rhigh w=1u l=14u

* stage 3, clocked at f/4; sizes as in stage 2, with a 400 ps half period at 5 GHz
XRL3MP VCC Q3MP GND rppd w=1u l=6.54u
XRL3MN VCC Q3MN GND rppd w=1u l=6.54u
XQ3MTP Q3MN Q3SN TE3M GND npn13G2 Nx=1
XQ3MTN Q3MP Q3SP TE3M GND npn13G2 Nx=1
XQ3MHP Q3MN Q3MP HE3M GND npn13G2 Nx=1
XQ3MHN Q3MP Q3MN HE3M GND npn13G2 Nx=1
XQ3MKT TE3M CK3P TL3M GND npn13G2 Nx=1
XQ3MKH HE3M CK3N TL3M GND npn13G2 Nx=1
XMC3M TL3M VC CS3M GND sg13_hv_nmos w=2.5u l=0.5u ng=1
XMW3M CS3M ENT SW3M GND sg13_hv_nmos w=2.5u l=0.5u ng=1
XMS3M SW3M NB GND GND sg13_hv_nmos w=2.5u l=0.5u ng=1

XRL3SP VCC Q3SP GND rppd w=1u l=6.54u
XRL3SN VCC Q3SN GND rppd w=1u l=6.54u
XQ3STP Q3SN Q3MP TE3S GND npn13G2 Nx=1
XQ3STN Q3SP Q3MN TE3S GND npn13G2 Nx=1
XQ3SHP Q3SN Q3SP HE3S GND npn13G2 Nx=1
XQ3SHN Q3SP Q3SN HE3S GND npn13G2 Nx=1
XQ3SKT TE3S CK3N TL3S GND npn13G2 Nx=1
XQ3SKH HE3S CK3P TL3S GND npn13G2 Nx=1
XMC3S TL3S VC CS3S GND sg13_hv_nmos w=2.5u l=0.5u ng=1
XMW3S CS3S ENT SW3S GND sg13_hv_nmos w=2.5u l=0.5u ng=1
XMS3S SW3S NB GND GND sg13_hv_nmos w=2.5u l=0.5u ng=1

* coupling to the converter, as for stage 2; its gates sit on CM, 0.8 to 0.9 V under
* VCC, which leaves the pair and its tail in saturation at slow_cold
XCCVP Q3SP CVP cap_cmim w=8u l=8u
XCCVN Q3SN CVN cap_cmim w=8u l=8u
XRCVP CM CVP GND rhigh w=1u l=14u
XRCVN CM CVN GND rhigh w=1u l=14u

* CML to CMOS converter, at f/8 (625 MHz at 5 GHz)
* pair: w=4u, 0.125 mA a side at balance; the 0.2 V a side from stage 3 swings CVO
* from 0.35 to 2.2 V at slow_cold and from 0.9 to 2.4 V at fast_hot
XMCVP CVD CVN CVT GND sg13_hv_nmos w=4u l=0.5u ng=1
XMCVN CVO CVP CVT GND sg13_hv_nmos w=4u l=0.5u ng=1
* mirror load: w=4u, at the pair's current density
XMCVD CVD CVD VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1
XMCVO CVO CVD VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1
* tail: half a unit (0.25 mA), cascoded and switched; with it the chain divides up
* to 6.5 GHz at slow_cold, 30% above the 5 GHz it must reach
XMCCV CVT VC CSCV GND sg13_hv_nmos w=5u l=0.5u ng=1
XMWCV CSCV ENT SWCV GND sg13_hv_nmos w=5u l=0.5u ng=1
XMSCV SWCV NB GND GND sg13_hv_nmos w=5u l=0.5u ng=1

* second stage of the converter
* A pmos of the mirror's size, its gate on the mirror's output, against a sink of
* half the tail's current: it switches where the output crosses the mirror's own
* diode voltage, at every corner, and takes CVS from rail to rail, where the
* mirror's output alone stops 0.9 V above GND at fast_hot.
XMCSP CVS CVO VCC VCC sg13_hv_pmos w=4u l=0.45u ng=1
* sink: a quarter of a unit, cascoded and switched; with DIVEN low CVS floats high
XMCSC CVS VC CSCS GND sg13_hv_nmos w=2.5u l=0.5u ng=1
XMWCS CSCS ENI SWCS GND sg13_hv_nmos w=2.5u l=0.5u ng=1
XMSCS SWCS NB GND GND sg13_hv_nmos w=2.5u l=0.5u ng=1

* clocks for the CMOS stage
* CKX follows CVO and rests low while ENB is high, whatever level CVS floats to;
* small (2u pmos in series, 0.5u nmos), so CVS carries little more than its own
* drains
XMCX1PA NCX ENB VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMCX1PB CKX CVS NCX VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMCX1NA CKX CVS GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1
XMCX1NB CKX ENB GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1
* 2u and 1u inverters drive the four transmission gates, about 10 fF a line
XMCK1P CKB CKX VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMCK1N CKB CKX GND GND sg13_hv_nmos w=1u l=0.45u ng=1
XMCK2P CK CKB VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMCK2N CK CKB GND GND sg13_hv_nmos w=1u l=0.45u ng=1

* CMOS divide-by-2, static master-slave, held while DIVEN is low
* Gates are near minimum (0.5u n, 1u p, l=0.45u): each node carries a few fF and the
* flop toggles at 625 MHz with a 0.8 ns half period at 5 GHz.
* master input, open while CK is low
XMT1N FD CKB FA GND sg13_hv_nmos w=0.5u l=0.45u ng=1
XMT1P FD CK FA VCC sg13_hv_pmos w=1u l=0.45u ng=1
* master gate, forced high while ENI is low; 1u nmos in series match the 1u pmos
XMG1PA FM FA VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1
XMG1PB FM ENI VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1
XMG1NA FM FA NG1 GND sg13_hv_nmos w=1u l=0.45u ng=1
XMG1NB NG1 ENI GND GND sg13_hv_nmos w=1u l=0.45u ng=1
* master keeper, closed while CK is high
XMI1P FMB FM VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1
XMI1N FMB FM GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1
XMT2N FMB CK FA GND sg13_hv_nmos w=0.5u l=0.45u ng=1
XMT2P FMB CKB FA VCC sg13_hv_pmos w=1u l=0.45u ng=1
* slave input, open while CK is high
XMT3N FM CK FB GND sg13_hv_nmos w=0.5u l=0.45u ng=1
XMT3P FM CKB FB VCC sg13_hv_pmos w=1u l=0.45u ng=1
* slave gate, forced high while ENI is low, which sets DIV low
XMG2PA FS FB VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1
XMG2PB FS ENI VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1
XMG2NA FS FB NG2 GND sg13_hv_nmos w=1u l=0.45u ng=1
XMG2NB NG2 ENI GND GND sg13_hv_nmos w=1u l=0.45u ng=1
* slave keeper, closed while CK is low
XMI2P FSB FS VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1
XMI2N FSB FS GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1
XMT4N FSB CKB FB GND sg13_hv_nmos w=0.5u l=0.45u ng=1
XMT4P FSB CK FB VCC sg13_hv_pmos w=1u l=0.45u ng=1
* inverted feedback to the master input
XMI3P FD FS VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1
XMI3N FD FS GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1

* output
* 2u and 1u: into 20 fF, DIV rises in 0.33 ns and falls in 0.25 ns (10 to 90%) at
* slow_cold, a tenth of its 3.2 ns period at 5 GHz
XMDVP DIV FS VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1
XMDVN DIV FS GND GND sg13_hv_nmos w=1u l=0.45u ng=1

.ends jali_div
