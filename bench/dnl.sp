ISELDA dnl: the whole macro, one DC continuation over the 256 codes
* The code is one swept bench source VCODE (0..255 V = code). Each bit's VDDL-level drive is a bench source
* that takes bit k of the code (VDDL or 0) and feeds a kit buffer at VDDL (bench/fixture.inc, logic_in),
* which drives the macro's D pin. The macro runs in normal mode (CAL=0, trim 0), the buffer closed around
* the ladder, VOUT loaded with 2 pF || 20 kohm. References through 1 ohm. The sweep of VOUT is written to
* dnl.txt (code, volts) in the run folder; iselda.linearity reads it and prints dnl_lsb, inl_lsb and
* dnl_worst_code. The deck prints VOUT at codes 0, 128, 255.
.param vdd=3.3 vddl=1.2
.include macro.inc
.include fixture.inc

VCODE code 0 0
* bit k of the code at VDDL level: c = round(code); bit = floor(c/2^k) - 2 floor(c/2^(k+1))
.func bitv(c, k) {vddl*(floor((c+0.5)/2**k) - 2*floor((c+0.5)/2**(k+1)))}
BD0 d0s 0 V=bitv(v(code), 0)
BD1 d1s 0 V=bitv(v(code), 1)
BD2 d2s 0 V=bitv(v(code), 2)
BD3 d3s 0 V=bitv(v(code), 3)
BD4 d4s 0 V=bitv(v(code), 4)
BD5 d5s 0 V=bitv(v(code), 5)
BD6 d6s 0 V=bitv(v(code), 6)
BD7 d7s 0 V=bitv(v(code), 7)
xd0 d0s d0 vddl 0 logic_in
xd1 d1s d1 vddl 0 logic_in
xd2 d2s d2 vddl 0 logic_in
xd3 d3s d3 vddl 0 logic_in
xd4 d4s d4 vddl 0 logic_in
xd5 d5s d5 vddl 0 logic_in
xd6 d6s d6 vddl 0 logic_in
xd7 d7s d7 vddl 0 logic_in
* normal mode, trim code 0
VZERO zero 0 0
xcal zero cal vddl 0 logic_in
xt4 zero trim4 vddl 0 logic_in
xt3 zero trim3 vddl 0 logic_in
xt2 zero trim2 vddl 0 logic_in
xt1 zero trim1 vddl 0 logic_in
xt0 zero trim0 vddl 0 logic_in

xdut vdda vddl 0 vrefh vrefl ibias d7 d6 d5 d4 d3 d2 d1 d0 cal trim4 trim3 trim2 trim1 trim0 cmp vout iselda_ana

.meas dc vout_0 find v(vout) at=0
.meas dc vout_128 find v(vout) at=128
.meas dc vout_255 find v(vout) at=255
.control
set num_threads=1
* KLU (ngspice's other sparse solver): this deck's figures the same in about 15 % less time (doc/failures.md 40)
option klu
set wr_singlescale
set wr_vecnames=false
option numdgt=9
save v(vout)
* rshunt: 1 Tohm from each node to ground (1 pA a volt, 1e-8 of a ladder node's conductance). Without it one
* ff_cold seed in 150 met a singular matrix at an rppd's inner node at the 127/128, 191/192 and 223/224 carries
* and gmin stepping left a false operating point 10 LSB off; with it the same seed reads 0.054 LSB, as the
* sweep run from 255 down to 0 does.
option rshunt=1e12
* one DC continuation over the 256 codes
dc VCODE 0 255 1
wrdata dnl.txt v(vout)
.endc
.end
