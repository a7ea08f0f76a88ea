* full: whole circuit iselda_ana with its calibration logic iselda_cal (Icarus, in d_cosim): reset, calibration, codes
* Supplies ramp in 1 us with reset held; reset is released at 2.2 us, between clock edges; iselda_cal calibrates
* (32 clocks of the 2 MHz bench clock, done near 18.1 us); code0 reaches the ladder at done, code i at
* tc0 + i thold (18.5 us + i x 1 us); the run ends at tc0 + ncodes thold (22.5 us for 4 codes, 26.5 us for 8).
* Needs build/iselda_cal.vvp (`make logic`).
* Figures:
*   code_err_lsb  largest |settled VOUT - (0.3 V + code x 5 mV)| over the code steps, in LSB of 5 mV
*                 (settled VOUT: mean over the last 0.5 us of each step)
*   offset_mv     VOUT - VLAD (the ladder output inside iselda_ana) at the last step, in mV; the default
*                 list ends at code 128, mid-scale
*   trim_code     the latched trim code on the macro's TRIM pins, signed: the offset it cancels, in trim steps
*                 (TRIM4 = 1: negative; see rtl/iselda_cal.sv)
*   done_us       time of done's rise, in us (1e6 when done never rises)
*   final_code    the last code of the list
*   unknowns      printed by the post-processor iselda/fullpost.py from full.vcd: unknown values seen on the
*                 digital nodes cmp and trim[4:0] of the d_cosim instance over the whole run
* Bridges (design review R9): every adc_bridge (clock, reset, code, CMP) has in_low = in_high = VDDL/2, so no
* level is read as unknown; every dac_bridge has out_undef = out_low = 0 and out_high = VDDL. Bridge delays
* and edges are set, not left at XSPICE's 1 ns: adc_bridge rise and fall delay 100 ps; dac_bridge rise and
* fall time 100 ps, into 50 ohm and a kit buffer at VDDL (sg13g2_buf_1), whose output edge is the one the
* macro's pins see. CMP is loaded by a kit buffer's input, the synchroniser flop's stand-in.
* CODES: one .param line below (ncodes, code0..code7; up to 8 codes, those past ncodes are not run). A
* run with other codes sets them as parameters, e.g.
*   signoff sim signoff/iselda.toml full --corner tt --at ncodes=4 --at code0=0 --at code1=255 --at code2=0 --at code3=128
.param vdd=3.3 vddl=1.2
.param ncodes=4 code0=0 code1=255 code2=0 code3=128 code4=128 code5=128 code6=128 code7=128
* Each code is held 1 us (done + 0.4 us for the first): the output settles within 60 ns (bench settle) and is
* within 0.1 uV of its final value 0.2 us after a full-scale step (doc/runs/ci_cost.md), so the mean over the last
* 0.5 us of a hold is its settled level.
.param tramp=1u trst=2.2u tclk=500n tc0=18.5u thold=1u
.csparam ncodes={ncodes} code0={code0} code1={code1} code2={code2} code3={code3}
.csparam code4={code4} code5={code5} code6={code6} code7={code7}
.csparam tc0={tc0} thold={thold} vddl_v={vddl}

.include macro.inc

* ---- Bench sources: supplies, references and bias current ramp from 0 in tramp ----
VDDA vdda 0 PWL(0 0 {tramp} {vdd})
VDDL vddl 0 PWL(0 0 {tramp} {vddl})
* references 1.58 V and 0.30 V, each through 1 ohm
VRH vrh_src 0 PWL(0 0 {tramp} 1.58)
RRH vrh_src vrefh 1
VRL vrl_src 0 PWL(0 0 {tramp} 0.3)
RRL vrl_src vrefl 1
* bias current 10 uA with a 10 Mohm output resistance, from its own supply at the VDDA level
VIBS ibsup 0 PWL(0 0 {tramp} {vdd})
IB ibsup ibias PWL(0 0 {tramp} 10u)
RIB ibsup ibias 10meg
* output load: 2 pF in parallel with 20 kohm
CL vout 0 2p
RL vout 0 20k

* A logic-side signal: 50 ohm into a kit buffer powered from VDDL.
.subckt full_logic_in SRC PIN VDDL VSS
RS SRC a 50
XB PIN a VDDL VSS sg13g2_buf_1
.ends full_logic_in

* ---- Clock, reset and code into the logic ----
* 2 MHz clock, 200 ps edges at the source, rising at tclk/4 + n tclk
VCLK clk_src 0 PULSE(0 {vddl} {tclk/4} 0.2n 0.2n {tclk/2-0.2n} {tclk})
xclk clk_src clk_a vddl 0 full_logic_in
* reset: asserted at 1 ns and held while the supplies ramp, released at trst (between the clock edges at
* 2.125 and 2.625 us). It goes from high to low at 1 ns so that Icarus sees an edge and resets at once: a
* level held from time 0 makes no event, and the flops would wait for the first clock edge. It enters its
* bridge through 50 ohm with no kit buffer, since VDDL is still near 0 V at 1 ns.
VRST rst_src 0 PWL(0 {vddl} 1n {vddl} 1.2n 0 {trst} 0 {trst+0.2n} {vddl})
RRST rst_src rst_a 50
* code bit k of code i: floor(c / 2^k) mod 2; code0 from the start, code i from tc0 + i thold
.func codebit(c, k) {floor(c/pow(2, k) + 1e-6) - 2*floor(c/pow(2, k + 1) + 1e-6)}
.subckt full_code_src OUT k=0
VB OUT 0 PWL(0 {vddl*codebit(code0, k)}
+ {tc0+1*thold} {vddl*codebit(code0, k)} {tc0+1*thold+1n} {vddl*codebit(code1, k)}
+ {tc0+2*thold} {vddl*codebit(code1, k)} {tc0+2*thold+1n} {vddl*codebit(code2, k)}
+ {tc0+3*thold} {vddl*codebit(code2, k)} {tc0+3*thold+1n} {vddl*codebit(code3, k)}
+ {tc0+4*thold} {vddl*codebit(code3, k)} {tc0+4*thold+1n} {vddl*codebit(code4, k)}
+ {tc0+5*thold} {vddl*codebit(code4, k)} {tc0+5*thold+1n} {vddl*codebit(code5, k)}
+ {tc0+6*thold} {vddl*codebit(code5, k)} {tc0+6*thold+1n} {vddl*codebit(code6, k)}
+ {tc0+7*thold} {vddl*codebit(code6, k)} {tc0+7*thold+1n} {vddl*codebit(code7, k)})
.ends full_code_src
xc7 code7_a full_code_src k=7
xc6 code6_a full_code_src k=6
xc5 code5_a full_code_src k=5
xc4 code4_a full_code_src k=4
xc3 code3_a full_code_src k=3
xc2 code2_a full_code_src k=2
xc1 code1_a full_code_src k=1
xc0 code0_a full_code_src k=0

* ---- The logic: iselda_cal compiled by `make logic` to build/iselda_cal.vvp, run by Icarus ----
* Bridges in: both thresholds at VDDL/2, 100 ps delays.
.model full_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p
* Bridges out: out_undef = out_low, 100 ps edges.
.model full_dac dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=100p t_fall=100p
abin [clk_a rst_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a cmp]
+ [clk_d rst_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d cmp_d] full_adc
* d_cosim ports: the module's inputs in order (clk, rst_n, code[7:0], cmp), then its outputs
* (dac[7:0], cal, trim[4:0], done), vectors MSB first. Output delay 1 ns (d_cosim's default, stated), with
* the RTL's 1 ps timescale as the Icarus tick: an output is then scheduled 1 ns after the input event that
* caused it. A 1 ns tick, or a 20 ns delay that spans several time steps, made ngspice stop with "timestep
* too small" (a step of 1.25e-20 s forced just short of an output event) at ff_cold and ff_hot.
.model full_cal d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/iselda_cal.vvp"]
acal [clk_d rst_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d cmp_d]
+ [dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d cal_d t4_d t3_d t2_d t1_d t0_d done_d] full_cal
about [dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d cal_d t4_d t3_d t2_d t1_d t0_d done_d]
+ [dac7_b dac6_b dac5_b dac4_b dac3_b dac2_b dac1_b dac0_b cal_b t4_b t3_b t2_b t1_b t0_b done_b] full_dac
* kit buffers at VDDL between the logic and the macro's pins
xd7 dac7_b d7 vddl 0 full_logic_in
xd6 dac6_b d6 vddl 0 full_logic_in
xd5 dac5_b d5 vddl 0 full_logic_in
xd4 dac4_b d4 vddl 0 full_logic_in
xd3 dac3_b d3 vddl 0 full_logic_in
xd2 dac2_b d2 vddl 0 full_logic_in
xd1 dac1_b d1 vddl 0 full_logic_in
xd0 dac0_b d0 vddl 0 full_logic_in
xcal cal_b cal vddl 0 full_logic_in
xt4 t4_b trim4 vddl 0 full_logic_in
xt3 t3_b trim3 vddl 0 full_logic_in
xt2 t2_b trim2 vddl 0 full_logic_in
xt1 t1_b trim1 vddl 0 full_logic_in
xt0 t0_b trim0 vddl 0 full_logic_in
xdone done_b done vddl 0 full_logic_in
* CMP's load: the input of a kit buffer at VDDL, as the synchroniser's first flop
XCMPL cmp_load cmp vddl 0 sg13g2_buf_1

xdut vdda vddl 0 vrefh vrefl ibias d7 d6 d5 d4 d3 d2 d1 d0 cal trim4 trim3 trim2 trim1 trim0 cmp vout iselda_ana

* Largest time step 40 ns: the codes' holds and the calibration's rests take it; the edges set their own steps.
* Against 10 ns the figures agree to 1e-6 at tt (code_err_lsb 0.04564, offset_mv 0.21005) and the run takes 18 %
* less time (doc/failures.md 39); 20 ns and 100 ns were slower than 40 ns.
.tran 1n {tc0+ncodes*thold} 0 40n
.control
set num_threads=1
* KLU (ngspice's other sparse solver): this deck's figures the same in 11 % (tt alone) to 17 % less time (doc/failures.md 40)
option klu
save v(vout) v(xdut.vlad) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
run
* the code list
let codes = vector(8)
let codes[0] = code0
let codes[1] = code1
let codes[2] = code2
let codes[3] = code3
let codes[4] = code4
let codes[5] = code5
let codes[6] = code6
let codes[7] = code7
* settled error of each step, bounded by ncodes (at most 8)
let code_err_lsb = 0
let i = 0
while i lt ncodes
  let t_end = tc0 + (i + 1)*thold
  let t_beg = t_end - 0.5u
  meas tran v_set avg v(vout) from=$&t_beg to=$&t_end
  let err_lsb = abs(v_set - (0.3 + codes[i]*5m))/5m
  let code_i = codes[i]
  echo step $&i code $&code_i settled $&v_set V, off by $&err_lsb LSB
  if err_lsb gt code_err_lsb
    let code_err_lsb = err_lsb
  end
  let i = i + 1
end
* offset at the last step: VOUT - VLAD averaged over its last 0.5 us
let final_code = codes[ncodes - 1]
let t_end = tc0 + ncodes*thold
let t_beg = t_end - 0.5u
let off_v = v(vout) - v(xdut.vlad)
meas tran offset_v avg off_v from=$&t_beg to=$&t_end
let offset_mv = offset_v*1e3
* latched trim code on the macro's TRIM pins at the end
let t_read = t_end - 10n
meas tran vt4 find v(trim4) at=$&t_read
meas tran vt3 find v(trim3) at=$&t_read
meas tran vt2 find v(trim2) at=$&t_read
meas tran vt1 find v(trim1) at=$&t_read
meas tran vt0 find v(trim0) at=$&t_read
let half = vddl_v/2
let mag = 8*(vt3 gt half) + 4*(vt2 gt half) + 2*(vt1 gt half) + (vt0 gt half)
let trim_code = mag*(1 - 2*(vt4 gt half))
* done: the first time the done buffer's output is above VDDL/2 (1 s when it never is)
let above = v(done) gt half
let t_or_never = time*above + (1 - above)
let done_us = vecmin(t_or_never)*1e6
print code_err_lsb offset_mv trim_code done_us final_code
* digital nodes for the unknown count (iselda/fullpost.py)
eprvcd cmp_d t4_d t3_d t2_d t1_d t0_d > full.vcd
.endc
.end
