* jali-loop hold bench
* The blocks of jali_top are wired here one by one, so that the inverter's START
* and hold bias NS come from the bench and stay on for the whole run. jali_bias
* releases its own NS with its own START.
.include $ROOT/cells/jali_joins.spice
.include $ROOT/benches/trim_code.spice

* supply
VCC vcc 0 {vdd}

* enable at 1 ns, 100 ps edges through 50 ohm
VEN en_drive 0 PULSE(0 {vdd} 1n 100p 100p 1u 2u)
REN en_drive en 50

* start held high through 50 ohm
VSTART start_drive 0 DC {vdd}
RSTART start_drive start 50

* hold bias, one unit diode at 0.5 mA from a source on VCC
IHOLD vcc ns 500u
XMHOLD ns ns 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* reference current from a source on VCC
.param iref=100u
IREF vcc iref {iref}
RIREF vcc iref 1meg
CIREF vcc iref 1p

* output loads and pads
RLOADP vcc outp 50
RLOADN vcc outn 50
CPADP outp 0 150f
CPADN outn 0 150f

* macro blocks, the bias block's own NS and START left on the core's wiring
Xbias iref en nb vc ns_internal start_internal vcc 0 jali_bias
Xinv p6 n6 p0 n0 nb vc ns start vcc 0 jali_inv
Xladder p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 vcc 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 jali_ladder
Xcoils p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 jali_coils
Xbuf p6 n6 bufp bufn nb vc vcc 0 jali_buf
Xdriver bufp bufn outp outn nb vc vcc 0 jali_driver

* wiring of the drawn core
Xlinejoins p0 n0 p6 n6 0 jali_line_joins
Xbiasjoins nb vc ns_internal start_internal 0 jali_bias_joins
Xbufjoins bufp bufn 0 jali_buffer_joins
Xoutjoins outp outn 0 jali_output_joins

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en) v(vcc)
option klu
tran 1p 25n 0 5p
wrdata hold.dat v(outp) v(outn) v(en) v(vcc)
.endc
.end
