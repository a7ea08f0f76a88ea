ISELDA ladder: the ladder alone, one DC continuation over the 256 codes (systematic DNL, design review R10)
* The ladder (iselda_ladder; signoff puts in the extracted layout) with its bit lines driven straight from
* sources at the VDDA level (no level shifters), VREFH 1.58 V and VREFL 0.30 V each through 1 ohm, VLAD loaded
* by nothing (DC). The sweep is one bench source VIDX (0..255 V = index); the code at index i is i's Gray code,
* so each step flips one bit and its switches (as bench/dnl.sp). Each bit line B_k takes bit k of the code
* (VDDA or 0) and B_kB its complement. The deck puts the sweep back in code order and writes it to ladder.txt
* (code, volts) in the run folder; iselda.linearity reads it and prints dnl_lsb, inl_lsb and dnl_worst_code.
* The deck prints VLAD at codes 0 and 255 and the full-scale span between them (volts).
.param vdd=3.3
.include ../build/iselda_ladder.spice

VDDA vdda 0 {vdd}
* references 1.58 V and 0.30 V, each through 1 ohm
VRH vrh_src 0 1.58
RRH vrh_src vrefh 1
VRL vrl_src 0 0.3
RRL vrl_src vrefl 1

VIDX idx 0 0
* bit k of the Gray code of a whole number n: floor((n + 2^k)/2^(k+1)) mod 2
.func grayn(n, k) {floor((n + 0.5 + 2**k)/2**(k+1)) - 2*floor((n + 0.5 + 2**k)/2**(k+2))}
* drawn straight from one whole index to the next (the sweep takes whole indices only; the slope is what
* Newton's method sees at a step's first iteration, so the new level reaches the drivers at once)
.func ramp(n, k, t) {grayn(n, k)*(1 - t) + grayn(n + 1, k)*t}
.func bitv(x, k) {vdd*ramp(floor(x), k, x - floor(x))}
.func bitb(x, k) {vdd*(1 - ramp(floor(x), k, x - floor(x)))}
BB0 b0 0 V=bitv(v(idx), 0)
BB1 b1 0 V=bitv(v(idx), 1)
BB2 b2 0 V=bitv(v(idx), 2)
BB3 b3 0 V=bitv(v(idx), 3)
BB4 b4 0 V=bitv(v(idx), 4)
BB5 b5 0 V=bitv(v(idx), 5)
BB6 b6 0 V=bitv(v(idx), 6)
BB7 b7 0 V=bitv(v(idx), 7)
BB0B b0b 0 V=bitb(v(idx), 0)
BB1B b1b 0 V=bitb(v(idx), 1)
BB2B b2b 0 V=bitb(v(idx), 2)
BB3B b3b 0 V=bitb(v(idx), 3)
BB4B b4b 0 V=bitb(v(idx), 4)
BB5B b5b 0 V=bitb(v(idx), 5)
BB6B b6b 0 V=bitb(v(idx), 6)
BB7B b7b 0 V=bitb(v(idx), 7)
* the code at each index, to put the sweep back in code order (drives nothing)
.func nibble(n, k) {grayn(n, k) + 2*grayn(n, k+1) + 4*grayn(n, k+2) + 8*grayn(n, k+3)}
.func coden(n) {nibble(n, 0) + 16*nibble(n, 4)}
BCODE code 0 V=coden(floor(v(idx)+0.5))

* the hold nodes' inputs XB_k and XBB_k (the up-shifter's latch nodes in the macro: the inverses of B_k and
* B_kB) on B_kB and B_k, their DC levels
xdut vrefh vrefl b7 b6 b5 b4 b3 b2 b1 b0 b7b b6b b5b b4b b3b b2b b1b b0b b7b b6b b5b b4b b3b b2b b1b b0b
+ b7 b6 b5 b4 b3 b2 b1 b0 vlad vdda 0 iselda_ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
option numdgt=9
save v(vlad) v(code)
* 1 Tohm from each node to ground, as bench/dnl.sp (a singular matrix at an rppd's inner node)
option rshunt=1e12
dc VIDX 0 255 1
* back in code order: byc[c] is VLAD at the index whose code is c (a slot left at -1 would show as a step of
* hundreds of LSB); written against the index 0..255, which is then the code
let vo = v(vlad)
let cd = v(code)
let byc = vo*0 - 1
let i = 0
while i < 256
  let c = floor(cd[i] + 0.5)
  let byc[c] = vo[i]
  let i = i + 1
end
wrdata ladder.txt byc
let vlad_0_v = byc[0]
let vlad_255_v = byc[255]
let span_v = byc[255] - byc[0]
print vlad_0_v vlad_255_v span_v
.endc
.end
