* settle: full-scale step settling of the whole macro, codes 0 -> 255 -> 0, 2 pF || 20 kohm
* Figures: rise_ns, fall_ns (from the code edge at the logic input to the last exit from +-2.5 mV of the
* value reached 0.5 us after the edge); drive_ns (code edge to the MSB shifter output B7 crossing VDDA/2).
* The code reaches the macro through the logic's combinational path (kit buffer and 2:1 mux with done
* high, bench/fixture.inc logic_code), so the settling time includes it (design review case C1).
* Writes settle.txt (time, code input, VOUT, VLAD) in its run folder for the datasheet's step plot.
.param vdd=3.3 vddl=1.2
.include macro.inc
.include fixture.inc

* All code bits move together: 0 until 0.1 us, 255 until 0.7 us, then 0 until 1.3 us. Edges 200 ps at the
* source. The run starts from the operating point at code 0, where VOUT and VLAD rest from time 0. Each hold is
* 0.6 us: VOUT is within 0.1 uV of its final value 0.2 us after either edge at the five corners (a run with 2 us
* holds, doc/runs/ci_cost.md), so the value read 0.5 us after the edge is the final value, and a settling time
* up to 0.5 us can be measured.
VCODE code 0 PWL(0 0 0.1u 0 0.1002u {vddl} 0.7u {vddl} 0.7002u 0)
VZERO zero 0 0
xd7 code d7 vddl 0 logic_code
xd6 code d6 vddl 0 logic_code
xd5 code d5 vddl 0 logic_code
xd4 code d4 vddl 0 logic_code
xd3 code d3 vddl 0 logic_code
xd2 code d2 vddl 0 logic_code
xd1 code d1 vddl 0 logic_code
xd0 code d0 vddl 0 logic_code
* normal mode, trim code 0
xcal zero cal vddl 0 logic_in
xt4 zero trim4 vddl 0 logic_in
xt3 zero trim3 vddl 0 logic_in
xt2 zero trim2 vddl 0 logic_in
xt1 zero trim1 vddl 0 logic_in
xt0 zero trim0 vddl 0 logic_in

xdut vdda vddl 0 vrefh vrefl ibias d7 d6 d5 d4 d3 d2 d1 d0 cal trim4 trim3 trim2 trim1 trim0 cmp vout iselda_ana

* Largest time step 0.5 ns (ngspice's default here is the 0.25 ns print step): against 0.25 ns the settling
* times move by 0.03 to 0.28 ns (tt 44.14 / 39.58 ns against 44.18 / 39.65; ss_hot 54.83 / 51.02 against
* 54.85 / 51.04; ff_hot 36.10 / 34.37 against 35.82 / 34.25) and the run takes half the time; at 1 ns the tt
* fall moved by 2.2 ns (doc/failures.md 39).
.tran 0.25n 1.3u 0 0.5n
.control
set num_threads=1
save v(vout) v(code) v(vdda) v(xdut.b7) v(xdut.vlad)
run
* code edges at the logic input (the source side of the kit buffers), half of VDDL
meas tran vddl_lvl find v(code) at=0.4u
let half = vddl_lvl/2
meas tran t_up when v(code)=half rise=1
meas tran t_dn when v(code)=half fall=1
meas tran v_hi find v(vout) at=0.6u
meas tran v_lo find v(vout) at=1.2u
let err_hi = abs(v(vout) - v_hi)
let err_lo = abs(v(vout) - v_lo)
meas tran t_hi_last when err_hi=2.5e-3 cross=last from=0.1u to=0.6u
meas tran t_lo_last when err_lo=2.5e-3 cross=last from=0.7u to=1.2u
let rise_ns = (t_hi_last - t_up)*1e9
let fall_ns = (t_lo_last - t_dn)*1e9
meas tran vdda_lvl find v(vdda) at=0.4u
let half_a = vdda_lvl/2
meas tran t_b7 when v(xdut.b7)=half_a rise=1
let drive_ns = (t_b7 - t_up)*1e9
print rise_ns fall_ns drive_ns v_hi v_lo
* the waveforms of the datasheet's step plot (iselda/plots.py): time, code input, VOUT, ladder level VLAD
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(code) v(vout) v(xdut.vlad)
.endc
.end
