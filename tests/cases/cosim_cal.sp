* cosim_cal: iselda_cal alone in d_cosim, with a clock and a reset: done must rise (tests/test_cosim.py)
* 2 MHz clock; reset asserted at 1 ns (an edge, so Icarus resets at once) and released at 2.2 us; code 0;
* CMP held low. The search takes 2 + 5 x DECIDE_CLKS clocks (32 at 6: done near 18.1 us); the run is 40 us.
* The logic is named as bench/full.sp names it; iselda.cosim.logic_in_folder puts it in the run folder.
.param vddl=1.2
VCLK clk_a 0 PULSE(0 {vddl} 125n 0.2n 0.2n 249.8n 500n)
VRST rst_a 0 PWL(0 {vddl} 1n {vddl} 1.2n 0 2.2u 0 2.2002u {vddl})
VLOW low_a 0 0
.model cal_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p
.model cal_dac dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=100p t_fall=100p
abin [clk_a rst_a low_a] [clk_d rst_d low_d] cal_adc
.model cal_cosim d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/iselda_cal.vvp"]
acal [clk_d rst_d low_d low_d low_d low_d low_d low_d low_d low_d low_d]
+ [dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d cal_d t4_d t3_d t2_d t1_d t0_d done_d] cal_cosim
aout [done_d] [done] cal_dac
RDONE done 0 1meg
.control
set num_threads=1
tran 10n 40u 0 100n
* done: the first time it is above VDDL/2 (1 s when it never is)
let above = v(done) gt 0.6
let t_or_never = time*above + (1 - above)
let done_us = vecmin(t_or_never)*1e6
print done_us
.endc
.end
