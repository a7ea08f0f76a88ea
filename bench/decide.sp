* decide: comparator decision time in calibration mode (design review R1, F2)
* The whole macro at code 128 with CAL=1: the buffer is open loop with Cc opened and both inputs on the
* ladder's mid-scale output, and CMP (through iselda_lsdn) is its decision, as in the logic's search.
* Each decision has a 3 us window (6 clocks of the 2 MHz logic clock: rtl/iselda_cal.sv's DECIDE_CLKS).
* iselda_trimdac: TRIM4 = 0 steers the magnitude's sum to TRN (lowers OUT) and the half unit to TRP (raises
* OUT); TRIM4 = 1 the reverse.
* In comparator mode TRP moves only between about 0.65 V (OUT high) and 0.79 V (OUT low) and TRN stays near
* 0.83 V (tt), so a node that a trim edge switches onto TRP or TRN (the sum node, the half unit's node, a
* unit's drain) brings charge from another level: a kick, which either helps or opposes the decision.
*   0-3 us    TRIM4 1, magnitude 0: the half unit lowers OUT (start on the low rail)
*   3-6 us    TRIM4 0, magnitude 0: the half unit alone, half a step up, from the low rail -> decide_up_ns
*   6-9 us    TRIM4 1, magnitude 0: the half unit alone, half a step down, from the high rail -> decide_dn_ns
*   9-12 us   TRIM4 0, magnitude 1: net half a step down with OUT already low: the unit's drain node comes
*             from DMP (0.9 V) onto the sum node, now on TRN, and lifts TRN, which pulls TRP down through
*             the mirror and OUT up, against the decision                             -> against_dn_ns
*   12-15 us  TRIM4 0, magnitude 0: the half unit alone, half a step up from the low rail, reached
*             by the magnitude alone (one unit leaves the sum node, on TRN, for the dump) -> mag_up_ns
*   15-18 us  TRIM4 1, magnitude 1: net half a step up with OUT already high: the sum node comes from TRN's
*             level onto TRP (at its lowest), the half unit's node from TRP onto TRN: both lift TRP and
*             pull OUT down, against the decision                                   -> against_up_ns
*   18-21 us  TRIM4 1, magnitude 0: half a step down from the high rail by the magnitude alone (one unit
*             leaves the sum node, on TRP, for the dump)                            -> mag_dn_ns
* A sign change moves the sum node between TRN and TRP, which sit 0.04-0.18 V apart in comparator mode, so
* its charge speeds a decision from the opposite rail (most the down one, where TRP starts lowest); a
* magnitude change moves only a unit's drain node between the sum node and the dump node DMP, held near their
* level. Both kinds are timed.
* A time runs from the trim edge at the logic input to the last instant in its window at which CMP is on the
* wrong side of VDDL/2 (0 when it never is, as a held decision may be). CMP's level at the end of every
* window is printed; decide_wrong counts the windows whose final level is not the expected one.
* Figures: decide_ns (the largest of the four decisions from the opposite rail), against_ns (the larger of
* the two kick cases), decide_wrong.
.param vdd=3.3 vddl=1.2
.include macro.inc
.include fixture.inc

VMSB msb 0 {vddl}
VZERO zero 0 0
VCAL calsrc 0 {vddl}
* sign TRIM4 (200 ps edges): 1 until 3 us, 0 until 6, 1 until 9, 0 until 15, then 1
VSIGN sign 0 PWL(0 {vddl} 3u {vddl} 3.0002u 0 6u 0 6.0002u {vddl} 9u {vddl} 9.0002u 0 15u 0 15.0002u {vddl})
* magnitude bits 3..1: low throughout (magnitude 0 or 1)
VMAGH magh 0 0
* magnitude bit 0: high in 9-12 us and 15-18 us (magnitude 1)
VMAG0 mag0 0 PWL(0 0 9u 0 9.0002u {vddl} 12u {vddl} 12.0002u 0 15u 0 15.0002u {vddl} 18u {vddl} 18.0002u 0)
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
xt3 magh trim3 vddl 0 logic_in
xt2 magh trim2 vddl 0 logic_in
xt1 magh trim1 vddl 0 logic_in
xt0 mag0 trim0 vddl 0 logic_in

xdut vdda vddl 0 vrefh vrefl ibias d7 d6 d5 d4 d3 d2 d1 d0 cal trim4 trim3 trim2 trim1 trim0 cmp vout iselda_ana

* Largest time step 10 ns: CMP's edges and OUT's slewing take their own steps; at tt the decision times moved by
* at most 0.2 ns against a 2 ns largest step (the print step, ngspice's default here) in a quarter of the time
* points (doc/runs/ci_cost.md).
.tran 2n 21u 0 10n
.control
set num_threads=1
save v(cmp) v(sign) v(mag0) v(vout)
run
meas tran vddl_lvl find v(sign) at=1u
let half = vddl_lvl/2
* the trim edges at the logic input
meas tran t_up when v(sign)=half fall=1
meas tran t_dn when v(sign)=half rise=1
meas tran t_adn when v(sign)=half fall=2
meas tran t_aup when v(sign)=half rise=2
meas tran t_mup when v(mag0)=half fall=1
meas tran t_mdn when v(mag0)=half fall=2
* CMP at the end of every window
meas tran cmp_3 find v(cmp) at=2.99u
meas tran cmp_6 find v(cmp) at=5.99u
meas tran cmp_9 find v(cmp) at=8.99u
meas tran cmp_12 find v(cmp) at=11.99u
meas tran cmp_15 find v(cmp) at=14.99u
meas tran cmp_18 find v(cmp) at=17.99u
meas tran cmp_21 find v(cmp) at=20.99u
* the last instant in each window at which CMP is on the wrong side (0 where it never is)
let lo = v(cmp) lt half
let hi = v(cmp) gt half
let w_up = vecmax(time*lo*(time gt 3u)*(time lt 6u))
let w_dn = vecmax(time*hi*(time gt 6u)*(time lt 9u))
let w_adn = vecmax(time*hi*(time gt 9u)*(time lt 12u))
let w_aup = vecmax(time*lo*(time gt 15u)*(time lt 18u))
let w_mup = vecmax(time*lo*(time gt 12u)*(time lt 15u))
let w_mdn = vecmax(time*hi*(time gt 18u)*(time lt 21u))
let decide_up_ns = (w_up - t_up)*1e9*(w_up gt 0) + 0
let decide_dn_ns = (w_dn - t_dn)*1e9*(w_dn gt 0) + 0
let against_dn_ns = (w_adn - t_adn)*1e9*(w_adn gt 0) + 0
let against_up_ns = (w_aup - t_aup)*1e9*(w_aup gt 0) + 0
let mag_up_ns = (w_mup - t_mup)*1e9*(w_mup gt 0) + 0
let mag_dn_ns = (w_mdn - t_mdn)*1e9*(w_mdn gt 0) + 0
let sign_ns = (decide_up_ns + decide_dn_ns + abs(decide_up_ns - decide_dn_ns))/2
let mag_ns = (mag_up_ns + mag_dn_ns + abs(mag_up_ns - mag_dn_ns))/2
let decide_ns = (sign_ns + mag_ns + abs(sign_ns - mag_ns))/2
let against_ns = (against_up_ns + against_dn_ns + abs(against_up_ns - against_dn_ns))/2
* expected: low at 3, high at 6, low at 9, low at 12, high at 15, high at 18, low at 21
let decide_wrong = (cmp_3 gt half) + (cmp_6 lt half) + (cmp_9 gt half) + (cmp_12 gt half) + (cmp_15 lt half) + (cmp_18 lt half) + (cmp_21 gt half)
print cmp_3 cmp_6 cmp_9 cmp_12 cmp_15 cmp_18 cmp_21
print decide_up_ns decide_dn_ns mag_up_ns mag_dn_ns against_up_ns against_dn_ns decide_ns against_ns decide_wrong
.endc
.end
