* decide: comparator decision time in calibration mode (design review R1)
* The whole macro at code 128 with CAL=1: the buffer is open loop with Cc opened and both inputs on the
* ladder's mid-scale output. As in the logic's search, a decision starts from the opposite rail: for 6 us
* the trim code is the largest magnitude (15) with the sign that drives OUT to one rail; at a clock edge the
* magnitude drops to 0, so the trim DAC's half unit alone is left, steered against the sign (iselda_trimdac:
* TRIM4 = 0 sends the sum to TRN, lowering OUT, and the half unit to TRP, raising it). The overdrive is then
* half a step, plus the systematic offset, towards the other rail. Twice: TRIM4 = 0 (OUT from the low rail
* up), then TRIM4 = 1 (from the high rail down). The decision is the time from the magnitude edge at the
* logic input to CMP crossing VDDL/2. Figures: decide_up_ns, decide_dn_ns, decide_ns (the larger).
.param vdd=3.3 vddl=1.2
.include macro.inc
.include fixture.inc

VMSB msb 0 {vddl}
VZERO zero 0 0
VCAL calsrc 0 {vddl}
* sign: 0 until 12 us, then 1; magnitude: 15 in 0-6 us and 12-18 us, else 0
VSIGN sign 0 PWL(0 0 12u 0 12.0002u {vddl})
VMAG mag 0 PWL(0 {vddl} 6u {vddl} 6.0002u 0 12u 0 12.0002u {vddl} 18u {vddl} 18.0002u 0)
xd7 msb d7 vddl 0 logic_in
xd6 zero d6 vddl 0 logic_in
xd5 zero d5 vddl 0 logic_in
xd4 zero d4 vddl 0 logic_in
xd3 zero d3 vddl 0 logic_in
xd2 zero d2 vddl 0 logic_in
xd1 zero d1 vddl 0 logic_in
xd0 zero d0 vddl 0 logic_in
xcal calsrc cal vddl 0 logic_in
xt4 sign trim4 vddl 0 logic_in
xt3 mag trim3 vddl 0 logic_in
xt2 mag trim2 vddl 0 logic_in
xt1 mag trim1 vddl 0 logic_in
xt0 mag trim0 vddl 0 logic_in

xdut vdda vddl 0 vrefh vrefl ibias d7 d6 d5 d4 d3 d2 d1 d0 cal trim4 trim3 trim2 trim1 trim0 cmp vout iselda_ana

.tran 2n 24u
.control
set num_threads=1
save v(cmp) v(mag) v(vout)
run
meas tran vddl_lvl find v(mag) at=3u
let half = vddl_lvl/2
meas tran t_flip1 when v(mag)=half fall=1
meas tran t_flip2 when v(mag)=half fall=2
meas tran cmp_low find v(cmp) at=5.9u
meas tran cmp_high find v(cmp) at=17.9u
meas tran t_cmp1 when v(cmp)=half rise=1 from=6u to=12u
meas tran t_cmp2 when v(cmp)=half fall=1 from=18u to=24u
let decide_up_ns = (t_cmp1 - t_flip1)*1e9
let decide_dn_ns = (t_cmp2 - t_flip2)*1e9
let decide_ns = (decide_up_ns + decide_dn_ns + abs(decide_up_ns - decide_dn_ns))/2
print cmp_low cmp_high decide_up_ns decide_dn_ns decide_ns
.endc
.end
