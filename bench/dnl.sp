ISELDA dnl: the whole macro, one DC continuation over the 256 codes
* The sweep is one bench source VIDX (0..255 V = index); the code at index i is i's Gray code (i xor i/2), so
* that each step changes one bit. Each bit's VDDL-level drive is a bench source that takes bit k of the code
* (VDDL or 0) and feeds a kit buffer at VDDL (bench/fixture.inc, logic_in), which drives the macro's D pin.
* The macro runs in normal mode (CAL=0, trim 0), the buffer closed around the ladder, VOUT loaded with
* 2 pF || 20 kohm. References through 1 ohm. The deck puts the sweep back in code order and writes it to
* dnl.txt (code, volts) in the run folder; iselda.linearity reads it and prints dnl_lsb, inl_lsb and
* dnl_worst_code. The deck prints VOUT at codes 0, 128, 255.
* Cost (doc/failures.md 46): a step takes about 20 Newton iterations however many bits change, nearly all of
* them the flip of a level shifter's latch (iselda_lsup; the kit's PSP model has no voltage limiting) and its
* ladder switch; where Newton's method fails (mostly at a rising bit at the slow and cold corners) gmin
* stepping takes about 600 more. In Gray order a bit rises at 128 steps, not at all 255.
.param vdd=3.3 vddl=1.2
.include macro.inc
.include fixture.inc

VIDX idx 0 0
* bit k of the Gray code of a whole number n (bit k of n xor bit k+1 of n): floor((n + 2^k)/2^(k+1)) mod 2
.func grayn(n, k) {floor((n + 0.5 + 2**k)/2**(k+1)) - 2*floor((n + 0.5 + 2**k)/2**(k+2))}
* bit k of the code at index x at VDDL level, drawn straight from one whole index to the next. The sweep takes
* whole indices only; the slope is what Newton's method sees at the first iteration of a step, linearised at
* the previous index, so the new level reaches the buffer at once (a floor() alone has no slope and holds
* the old level for one iteration more).
.func ramp(n, k, t) {grayn(n, k)*(1 - t) + grayn(n + 1, k)*t}
.func bitv(x, k) {vddl*ramp(floor(x), k, x - floor(x))}
BD0 d0s 0 V=bitv(v(idx), 0)
BD1 d1s 0 V=bitv(v(idx), 1)
BD2 d2s 0 V=bitv(v(idx), 2)
BD3 d3s 0 V=bitv(v(idx), 3)
BD4 d4s 0 V=bitv(v(idx), 4)
BD5 d5s 0 V=bitv(v(idx), 5)
BD6 d6s 0 V=bitv(v(idx), 6)
BD7 d7s 0 V=bitv(v(idx), 7)
* the code at each index, to put the sweep back in code order (drives nothing)
.func nibble(n, k) {grayn(n, k) + 2*grayn(n, k+1) + 4*grayn(n, k+2) + 8*grayn(n, k+3)}
.func coden(n) {nibble(n, 0) + 16*nibble(n, 4)}
BCODE code 0 V=coden(floor(v(idx)+0.5))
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

* VOUT at codes 0, 128 and 255, which are the codes of indices 0, 255 and 170
.meas dc vout_0 find v(vout) at=0
.meas dc vout_128 find v(vout) at=255
.meas dc vout_255 find v(vout) at=170
.control
set num_threads=1
* KLU (ngspice's other sparse solver): this deck's figures the same in about 15 % less time (doc/failures.md 40)
option klu
set wr_singlescale
set wr_vecnames=false
option numdgt=9
save v(vout) v(code)
* rshunt: 1 Tohm from each node to ground (1 pA a volt, 1e-8 of a ladder node's conductance). Without it one
* ff_cold seed in 150 met a singular matrix at an rppd's inner node at the 127/128, 191/192 and 223/224 carries
* (of the sweep in code order it was then) and gmin stepping left a false operating point 10 LSB off; with it
* the same seed reads 0.054 LSB, as the sweep run from 255 down to 0 does.
option rshunt=1e12
* Where Newton's method fails (the first index, from zero volts, and a few steps a run), ngspice tries it once
* more from the failed point, then takes dynamic gmin stepping: noopiter goes to gmin stepping at once, and
* a gmin factor of 3 (10 by default) takes smaller steps that cost fewer iterations in all (doc/failures.md 46).
option noopiter
option gminfactor=3
* one DC continuation over the 256 codes, in Gray order
dc VIDX 0 255 1
* back in code order: byc[c] is VOUT at the index whose code is c (each code once: a slot left at -1 would
* show as a step of hundreds of LSB); written against the index 0..255, which is then the code
let vo = v(vout)
let cd = v(code)
let byc = vo*0 - 1
let i = 0
while i < 256
  let c = floor(cd[i] + 0.5)
  let byc[c] = vo[i]
  let i = i + 1
end
wrdata dnl.txt byc
.endc
.end
