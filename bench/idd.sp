* idd: analog supply current of the macro at mid-scale (code 128) into 2 pF || 20 kohm
* Figure: idda_ua, the VDDA source's current averaged over 1 us after 4 us of settling. The references
* and the bench bias current come from their own sources and are not counted.
.param vdd=3.3 vddl=1.2
.include macro.inc
.include fixture.inc

* code 128, normal mode, trim code 0; the MSB rises at 0.5 us after the supplies have settled
VMSB msb 0 PWL(0 0 0.5u 0 0.5002u {vddl})
VZERO zero 0 0
xd7 msb d7 vddl 0 logic_in
xd6 zero d6 vddl 0 logic_in
xd5 zero d5 vddl 0 logic_in
xd4 zero d4 vddl 0 logic_in
xd3 zero d3 vddl 0 logic_in
xd2 zero d2 vddl 0 logic_in
xd1 zero d1 vddl 0 logic_in
xd0 zero d0 vddl 0 logic_in
xcal zero cal vddl 0 logic_in
xt4 zero trim4 vddl 0 logic_in
xt3 zero trim3 vddl 0 logic_in
xt2 zero trim2 vddl 0 logic_in
xt1 zero trim1 vddl 0 logic_in
xt0 zero trim0 vddl 0 logic_in

xdut vdda vddl 0 vrefh vrefl ibias d7 d6 d5 d4 d3 d2 d1 d0 cal trim4 trim3 trim2 trim1 trim0 cmp vout iselda_ana

* Largest time step 20 ns (ngspice's default here is the 1 ns print step): the code edge and the settling take
* their own steps, and the current is averaged over a rest (doc/runs/ci_cost.md).
.tran 1n 5u 0 20n
.control
set num_threads=1
save i(vdda) v(vout)
run
meas tran idda_avg avg i(vdda) from=4u to=5u
meas tran vout_mid find v(vout) at=5u
let idda_ua = -idda_avg*1e6
print idda_ua
.endc
.end
