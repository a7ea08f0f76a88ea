ISELDA trimstep: input-referred step and range of the signed trim DAC, closed loop at code 128
* iselda_core as the follower of normal mode (FB tied to OUT, CAL=0), biased by iselda_bias from a
* 10 uA || 10 Mohm bench current; input 0.94 V (code 128) through 10 kohm; load 2 pF || 20 kohm.
* The trim code runs from -15 to +15 in one DC sweep of the bench source VK (k = 0..30, code = k - 15), which
* sets the bit levels (sign-magnitude: TS=1 for positive codes, which steers the sum to TRP and raises OUT);
* each code is a DC operating point, reached from the one before. The follower's offset v(out) - v(inp) is the
* input-referred trim.
* Prints step_mv: the largest |step| between adjacent codes; minstep_mv: the least step (a negative value
* would be a non-monotonic step); range_mv: half the span from -15 to +15 (the reach each way).
.param vdd=3.3 vddl=1.2 vin=0.94
.include core.inc

vdda vdda 0 {vdd}
vss vss 0 0
ib vdda ibias 10u
rib vdda ibias 10meg
xbias ibias vbp vbn vdda vss iselda_bias
vin vlad 0 {vin}
rin vlad inp 10k
* the swept code: VK = k, code = round(k) - 15; bit b of the magnitude, and the sign (1 for positive codes)
VK kk 0 0
.func tcode(k) {floor(k + 0.5) - 15}
.func tbit(k, b) {floor(abs(tcode(k))/2**b + 1e-6) - 2*floor(abs(tcode(k))/2**(b+1) + 1e-6)}
.func tsgn(k) {floor(k + 0.5) > 15.5 ? 1 : 0}
* trim bits and their complements at the 3.3 V shifters' levels, each through 1 kohm
b3 s3 0 V={vdd}*tbit(v(kk), 3)
r3 s3 c3 1k
b3b s3b 0 V={vdd}*(1 - tbit(v(kk), 3))
r3b s3b c3b 1k
b2 s2 0 V={vdd}*tbit(v(kk), 2)
r2 s2 c2 1k
b2b s2b 0 V={vdd}*(1 - tbit(v(kk), 2))
r2b s2b c2b 1k
b1 s1 0 V={vdd}*tbit(v(kk), 1)
r1 s1 c1 1k
b1b s1b 0 V={vdd}*(1 - tbit(v(kk), 1))
r1b s1b c1b 1k
b0 s0 0 V={vdd}*tbit(v(kk), 0)
r0 s0 c0 1k
b0b s0b 0 V={vdd}*(1 - tbit(v(kk), 0))
r0b s0b c0b 1k
bs ss 0 V={vdd}*tsgn(v(kk))
rs ss cs 1k
bsb ssb 0 V={vdd}*(1 - tsgn(v(kk)))
rsb ssb csb 1k
* CAL=0
vhi hi 0 {vdd}
rhi hi ctlh 1k
rlo ctll 0 1k
xdut inp out out c3 c2 c1 c0 c3b c2b c1b c0b cs csb ctll ctlh vbp vbn vdda vss iselda_core
cload out 0 2p
rload out 0 20k

.control
set num_threads=1
* one DC sweep over the 31 codes
dc VK 0 30 1
let offs = v(out) - v(inp)
let k = 0
while k < 31
  let code = k - 15
  let offk = offs[k]*1e3
  echo "code $&code: offset $&offk mV"
  let k = k + 1
end
let steps = vector(30)
let k = 0
while k < 30
  let steps[k] = offs[k+1] - offs[k]
  let k = k + 1
end
let step_mv = vecmax(abs(steps))*1e3
let minstep_mv = vecmin(steps)*1e3
let range_mv = (offs[30] - offs[0])/2*1e3
print step_mv
print minstep_mv
print range_mv
.endc
.end
