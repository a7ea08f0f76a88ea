ISELDA trimstep: input-referred step and range of the signed trim DAC, closed loop at code 128
* iselda_core as the follower of normal mode (FB tied to OUT, CAL=0), biased by iselda_bias from a
* 10 uA || 10 Mohm bench current; input 0.94 V (code 128) through 10 kohm; load 2 pF || 20 kohm.
* The trim code runs from -15 to +15 in DC (sign-magnitude: TS=1 for positive codes, which steers the sum
* to TRP and raises OUT). The follower's offset v(out) - v(inp) is the input-referred trim.
* Prints step_mv: the largest |step| between adjacent codes; minstep_mv: the least step (a negative value
* would be a non-monotonic step); range_mv: half the span from -15 to +15 (the reach each way).
.param vdd=3.3 vddl=1.2 vin=0.94 t3=0 t2=0 t1=0 t0=0 ts=0
.include core.inc

vdda vdda 0 {vdd}
vss vss 0 0
ib vdda ibias 10u
rib vdda ibias 10meg
xbias ibias vbp vbn vdda vss iselda_bias
vin vlad 0 {vin}
rin vlad inp 10k
* trim bits and their complements at the 3.3 V shifters' levels, each through 1 kohm
v3 s3 0 {t3*vdd}
r3 s3 c3 1k
v3b s3b 0 {(1-t3)*vdd}
r3b s3b c3b 1k
v2 s2 0 {t2*vdd}
r2 s2 c2 1k
v2b s2b 0 {(1-t2)*vdd}
r2b s2b c2b 1k
v1 s1 0 {t1*vdd}
r1 s1 c1 1k
v1b s1b 0 {(1-t1)*vdd}
r1b s1b c1b 1k
v0 s0 0 {t0*vdd}
r0 s0 c0 1k
v0b s0b 0 {(1-t0)*vdd}
r0b s0b c0b 1k
vs ss 0 {ts*vdd}
rs ss cs 1k
vsb ssb 0 {(1-ts)*vdd}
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
let offs = vector(31)
let k = 0
while k < 31
  let code = k - 15
  let mag = abs(code)
  let b3 = floor(mag/8)
  let b2 = floor(mag/4) - 2*b3
  let b1 = floor(mag/2) - 4*b3 - 2*b2
  let b0 = mag - 8*b3 - 4*b2 - 2*b1
  let sgn = 0
  if code > 0
    let sgn = 1
  end
  alterparam t3 = $&b3
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0
  alterparam ts = $&sgn
  reset
  op
  let offs[k] = v(out) - v(inp)
  let offk = offs[k]*1e3
  echo "code $&code: offset $&offk mV"
  destroy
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
