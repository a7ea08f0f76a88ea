# Design failures

Each failure met while building ISELDA, with its cause and the fix. Newest at the end of each block.
Figures name the run that showed them (bench, corner, schematic unless said).

## Buffer core (iselda_buf, iselda_trimdac, iselda_bias)

1. **Loop bench read a false phase margin.** Cause: the AC break's inductor (1 kH) was only about 6 kohm
   at 1 Hz, so the loop was not open at the low end and the phase read 45-57 deg there; PM came out 4-20 deg.
   Fix: 1 GH and a sweep from 10 Hz (`loop`).
2. **Phase margin at the limit at ff_cold, code 255.** Cause: with Rz = 1.35 kohm (rppd 1 x 5 um) the
   mirror pole and p2 left 55.0 deg. Fix: Rz = rppd 1 x 14 um (3.7 kohm); `loop` runs at 5, 8, 11 and 14 um
   gave 55, 62, 68 and 71 deg (doc/sizing.md).
3. **Headroom estimate optimistic.** Cause: Vdsat taken as (Vgs - Vth) + 2 Ut read 13 mV below the kit's
   vdss for the pair at ss_hot. Fix: 3 Ut, with Ut at the corner's temperature (`headroom`).
4. **A headroom bench that could not run extracted.** Cause: it probed @device[vdss], and devices are
   renumbered in an extracted netlist. Fix: Vds and Vgs - Vth from node voltages and a same-size replica.
5. **Trim drifted over temperature (design review case C3).** Cause: the unit current was a fixed copy of IBIAS
   while gm1 falls about 1.4x from -40 to 105 C at a fixed tail current; an 8 mV input offset trimmed to
   -0.26 mV at -40 C read -3.17 mV at 105 C (tt models, hand runs of the trimstep deck). Fix: iselda_bias
   sets VBN from a replica of the input pair at the pair's current density, whose gm turns a fixed
   72 mV across an rppd into the unit current (step = dV/80); every branch still hangs from IBIAS, so no
   block is self-biased. The same case then moved -0.17 -> -0.45 mV. A first replica of 8 fingers reached
   a 1.20 mV step over mismatch seeds; 16 fingers halved that spread.
6. **Comparator balance set with the half unit on.** Cause: with M3 = M4 the comparator-mode trip sat at
   -0.63 mV; tuning M4 against the trip with the rounding half unit on nulled the wrong state. Fix:
   M4 = 20.14 um, trip at 0 mV at tt with the half unit off, so the half-unit overdrive is symmetric.
7. **Floating compensation branch in calibration mode.** Cause: with S_CC open the node between S_CC and
   Rz floated; OUT falling 3 V pulled it below VSS, S_CC conducted through its source, and `decide` saw a
   0.14 V/us ramp and no decision in 6 us. Fix: switch S_CR (NMOS 1/0.45, gate CAL) ties that branch to
   VSS while CAL = 1.

## Ladder and level shifters (iselda_ladder, iselda_lsup, iselda_lsdn)

8. **Switch resistance scaled the wrong way.** Cause: a first hand model gave the MSB switch the largest
   resistance, which read 0.54 LSB DNL. Fix: MSB switch smallest, each lower bit twice the resistance,
   termination leg equal to the LSB leg (design review R10): the leg excess cancels to first order.
9. **VREFL switch ratio matched at one corner only.** Cause: a ratio of 0.375 (VREFL switch width to
   VREFH switch width) matched at tt 3.3 V gave 0.092 LSB systematic DNL at ff_hot. Fix: 0.42, 0.44 and
   0.47 swept (worst 0.070, 0.061, 0.070 LSB over the corners); 0.44 kept.
10. **A false operating point in one DNL sweep.** Cause: at ff_cold, seed 8, the matrix went singular at
    an rppd's inner node and gmin stepping left the sweep 10 LSB off at three carries. Fix:
    `option rshunt=1e12` in `dnl` (1 pA a volt); that seed then read 0.054 LSB, as the sweep run downwards.
11. **Transmission gates dropped from the ladder switches.** Cause: an hv PMOS with its well at VDDA has
    3.5 to 17 times the NMOS resistance per width at 1.58 V (kit models, fast 3.6 V to slow 3.0 V), and
    does not conduct at 0.3 V; it only added gate charge. Fix: single NMOS switches, sized by weight.

## Calibration logic and the whole-circuit bench (iselda_cal, full)

12. **Logic sign opposite to the circuit's.** Cause: the first RTL let trim[4] = 1 lower OUT, while
    iselda_trimdac steers the sum to TRP (raising OUT) when TS = TRIM4 = 1. Fix: the RTL's convention
    (top of rtl/iselda_cal.sv) follows the circuit; with the sign decision deliberately inverted the
    `full` run left the offset untrimmed (+1.61 / -1.08 mV), with it right -0.17 / -0.25 mV.
13. **Decision counter fixed at 3 bits.** Cause: its width did not follow DECIDE_CLKS, so a 16-clock
    variant still passed the RTL bench. Fix: width from $clog2(DECIDE_CLKS).
14. **No reset at time 0 in d_cosim.** Cause: a reset level held from time 0 makes no event in Icarus, so
    the flops waited for the first clock edge and dac and cal were unknown for 125 ns. Fix: the bench
    drives reset high, then low at 1 ns, so that the reset is an edge.
15. **`$isunknown` miscounted in the reset test.** Cause: Icarus 13 returned 1 on a known 15-bit
    concatenation. Fix: each output checked on its own.
16. **"Timestep too small" in `full` at ff_cold and ff_hot** (2 of 4 seeds, at trim output events near 7.1
    and 11.1 us). Cause: the gear integrator was driven to a 1e-20 s step just short of a d_cosim output
    event; a 20 ns d_cosim delay made it worse. Fix: the RTL's timescale at 1 ps with the 1 ns delay; 8 of
    8 ff runs passed since. Found by trial, not shown to hold for every seed.

## Benches

17. **`param` measures evaluated twice.** Cause: a `.meas ... param=` in a deck that also runs from its
    control block is evaluated for both, and the second fails (`dnl`, `idd`). Fix: figures computed with
    `let` in the control block after `meas`.
18. **A settling run that took more than 15 minutes.** Cause: `.tran 20p 5u` caps the step at 20 ps over
    5 us (250,000 steps). Fix: 0.25 ns, which the 2.5 mV band crossing interpolates well inside 1 ns.
19. **The shifter deck measured a voltage as a time.** Cause: `meas ... find v(in) when ...` returns the
    voltage, so `vlad_rise_ns` read -6e8. Fix: `meas ... when`.
20. **The trim search stopped at its first operating point.** Cause: at ff_cold, seed 2, the first DC
    operating point of the open-loop buffer in calibration mode met a singular matrix and ngspice gave up
    (`trim`). Fix: `option rshunt=1e12` in the search's deck (iselda/trimsearch.py), as in `dnl`; the 30
    ff_cold seeds then all ran (offset_drift within -0.60..+0.99 mV).
21. **The DNL sweep was slow at ss_cold (closed).** At VDDL 1.08 V and -40 C Newton's method failed at every
    code step with a rising bit, from the previous code's solution, and ngspice fell back to dynamic gmin
    stepping from zero: 256 of 256 codes in the nominal ss_cold run, 128 in two mismatch runs (as many as the
    steps where bit 0 rises), 35 in a third. Tried first, none enough: itl2 = 100 to 1000, rshunt 1e9 to 1e10,
    gmin 1e-10, gminsteps and srcsteps, KLU (all slower or no change); a sg13g2_buf_4 driver (the nominal run
    fell to 34 s, the mismatch runs did not); each bit passed through half of VDDL between codes (fewer
    fallbacks, but the run failed where all eight bits sat at half level together). Cause, from one
    iselda_lsup behind its kit buffer in a DC sweep whose bit toggles each step (decks outside sign-off, ss
    models, -40 C): only the rising steps failed (10 of 10, and none of the 10 falling); none failed with the
    pin driven from the source through 1 ohm or at VDDL 1.2 V, and only the first operating point at 0 C. The
    shifter's DC transfer there (VDDA 3.0 V) showed why: a rising IN turned INB low, and so XMN3 off, at 0.54
    V, but the pull-down XMN2 on the pin itself beat the latch PMOS only at 0.76 V; in between N had XMN3 off
    and XMP2 off (NB high), held by leakage alone (femtoamperes at -40 C; N sat at 0.7 mV). The kit's PSP103
    has no voltage limiting (no $limit in its Verilog-A source), so Newton's steps on such a node are
    unbounded, and from the old state at a whole-bit step they did not come back. A conductance on that path
    confirmed it: 1 Mohm from N to VSS, or 100 Mohm from NB to either rail, removed every fallback (four
    shifters, nominal); rshunt 1e8 did too, but that puts 10 nS on every node of the ladder (not kept). A
    sweep of the buffer's input in 1 mV steps, through the latch's fold, converged at every step: the
    whole-bit jump from a state with an undriven node is what failed. Fix, in the shifter
    (xschem/iselda_lsup.sch): XMN2 takes its gate from a second lv inverter (INBB), so both pull-downs
    switch at the first inverter's threshold, near VDDL/2 (DC, ss, -40 C, VDDA 3.6 V: 0.549 V rising, 0.535 V
    falling, against 0.759 / 0.537 V before), and the pin's load falls from ~11 fF to ~3 fF; two 0.3/5 um hv
    NMOS keepers (N to VSS gated by NB, NB to VSS gated by N) make the latch a pair of cross-coupled
    inverters, so N and NB are always driven. A first version with 0.3/10 um keepers cost 0.4 ns more delay;
    one with the keepers gated from OUT/OUTB (a half-latch on each node) was as fast but left 35 fallbacks, at
    steps where three or more bits change. Cost, bench shifter (schematic, five corners x VDDA 3.0/3.6 V x
    VDDL 1.08/1.32 V, nominal, and ss_cold 3.6 V with 10 seeds: all rows met): shift and driver delay 1.32 ->
    1.81 ns at ss_cold, 3.6 V, 1.08 V; worst 2.73 ns at ss_hot, 3.0 V, 1.08 V (1.98 ns before; budget 8 ns);
    still flips at VDDL 0.9 V at ss_cold, 3.6 V (3.68 ns). Figures, `signoff sim signoff/iselda.toml dnl
    --corner ss_cold` (schematic): nominal alone, 396 s before (256 fallbacks), 20.2 s after (4); `--samples 3
    -j 2` (nominal and seeds 1-3): 10 min 27 s before (nominal 435 s, seeds 190.8 / 189.7 / 77.4 s), 1 min 4 s
    after (nominal 20.2 s, seeds 28.6 / 26.5 / 36.7 s, 7 / 7 / 13 fallbacks). Outputs: the nominal sweep after
    the fix equals the slow one before within 1.2 uV at every code (dnl_lsb 0.03545 -> 0.03549); the added
    devices draw their own mismatch, so seed k is another die after the fix, and seed 1's fast sweep was
    compared with the same netlist solved code by code by gmin stepping from zero (noopiter, an op a code, a
    deck outside sign-off): within 5.0 uV at every code (mean 1.3 uV), dnl_lsb 0.0599 against 0.0604. The
    whole ss_cold set of the dnl rows after the fix (`signoff sim signoff/iselda.toml dnl --corner ss_cold -j
    2`: nominal and seeds 1-30, schematic): 31 runs, 1042 s of simulation in all (21-58 s each; 288 fallbacks,
    at most 17 a run), 8 min 48 s on two cores; row dnl met, worst 0.273 LSB (seed 13). At tt the nominal
    sweep takes 11.1 s (1 fallback), within the 8-15 s it took before; the other corners were not run again.
22. **The trim DAC kicked the first stage at each code change.** Found because `decide` read a down
    decision of 0.9-2.6 ns at every corner, too fast for a half-unit overdrive. Cause: a unit's drain node
    swung between the sum node (TRP or TRN, 0.6-0.9 V) and the dump at VDDA minus a threshold, and its steering
    and dump switches changed together; at the magnitude edge the sum node and TRP rose from 0.16 V to 1.52 V
    within 1 ns (decide deck at tt with TRP and the sum node probed, a copy outside sign-off). Every such kick
    pointed the way `decide` expected, so the bench could not fail. Fix: the dump goes to a node DMP held at
    at the second-stage NMOS's Vgs, TRP's trip level (a VBP finger into an NMOS diode at M6's length and
    density), and the steering switches are 1 um wide (least junction on the sum node). `decide` now decides from the opposite rail on the half unit
    alone, by a sign change and by a magnitude change, times the last instant CMP is on the wrong side, counts
    wrong final levels and has two cases whose kick opposes the decision. A first dump diode of 6 um x 4 um
    held DMP at 0.9 V, above TRP's trip level: the magnitude-change down decision at ff_cold took 23 ns,
    kick-driven; at M6's density it takes 70 ns. Five corners (schematic, nominal, `signoff sim
    signoff/iselda.toml decide --corner C`): sign-change decisions 111-507 ns up and 4.5-225 ns down,
    magnitude-change decisions 86-513 ns up and 70-556 ns down, the kick cases flipped CMP for 158 ns
    (ff_hot) and 230 ns (ff_cold) before it came back, never at the slow corners or tt; no wrong level.
23. **A sign change still speeds the down decision.** Cause: in comparator mode TRP moves only between about
    0.65 V (OUT high) and 0.79 V (OUT low) while TRN stays near 0.83 V (tt), so the sum node, carried from
    TRN's level onto TRP by a sign change, lifts TRP towards its trip point. With 4 um sign and magnitude
    switches the down decision by a sign change took 21 ns; 1 um switches (less junction on the sum node)
    made it 36 ns (4.5 ns at ff_cold). The same down decision driven by an ideal 0.25 uA step on TRN in a
    core-only deck at tt (no switching, a check outside sign-off) took 224 ns, as the magnitude-change
    decision does (230 ns). Not
    removed: the real search changes the sign once, together with the first magnitude trial, and the kick
    only moves TRP towards the trip point; `decide` times both kinds and keeps its largest.

## Drawn core (layout/core.py)

24. **Kit DRC on the first drawing: NW.e1 and M1.d.** Cause: the n-well around each n+ well-tie ring had
    0.5 um of margin (NW.e1 asks 0.62 um inside thick oxide), and the Metal1 pad on each gate contact of a
    multi-finger device without a stub was 0.16 x 0.26 um (0.042 um2, M1.d asks 0.09 um2); 8 and 35 errors
    (`signoff run signoff/core.toml --only drc`). Fix: 0.8 um of n-well beyond the ring, gate pads 0.62 um
    tall (0.099 um2); then no violation.
25. **Phase margin lost to coupling between TRP and TRN.** Cause: the buses of TRP and TRN lay side by side
    in three rows and their trunks were neighbours: 40 fF between the two nodes in the extracted core (791 fF of
    wiring in all); pm at ff_cold fell from 70.6 deg (schematic with estimated loads) to 61.4 deg (extracted,
    `signoff run signoff/core.toml`). Fix: another net's bus between them in every row, TRP's trunk beside OUT
    and CCB (its Miller partners) and the high-impedance nodes' trunks nearest the rows: TRP-TRN coupling
    under 1 fF, pm 64.5 deg at ff_cold (extracted, same run).

## Benches (second round)

26. **`loop` turned a negative phase margin into a pass (design review F1).** Cause: the margin was folded
    into [0, 360), so a loop crossing at -50 deg printed 310 deg, and the least over the codes hid an
    unstable code behind it. Fix: the margin is 180 deg plus the phase at the unity-gain frequency, followed
    continuously from 10 Hz and taken in (-180, 180]; the phase at 10 Hz must lie within +-10 deg (a
    negative-feedback loop) or the deck prints an error line and no figure; each code's margin is printed.
    The slip of the review (S_CC's gate on CAL, Cc out of the loop) now reads -61 to -58 deg at the five
    corners on the extracted core and fails `pm` (`signoff run signoff/core.toml`, fault scc_gate_on_cal).
27. **The second-stage NMOS at code 0 was never checked (design review F3).** Cause: `headroom` held the load
    devices and the pair only; at code 0 M6's Vds is the output, 0.30 V. Fix: its margin found by its nets
    (OUT, TRP, a same-size Vth replica), least over codes 0, 128, 255: 28.5 mV at ss_hot, 34.0 mV at ff_hot,
    42.6 mV at tt (`signoff sim signoff/iselda.toml headroom --corner C`), project row stage2_triode. The
    input pair's own margin at code 0 is small too (M2: 9 mV at ff_hot by the same estimate); the pair is
    held only at the top code by the locked row input_range, and code 0 is printed, not judged.
28. **The run tables called the extracted core a schematic.** Cause: iselda/runtable.py read the core's view
    from values.csv's netlist column, which says 'schematic' as soon as any leaf of a run is one. Fix: each
    run folder's cells.spice, where signoff names the extracted core in a comment line.
29. **Seeds 1 and 2 gave nearly one die in the whole-circuit decks (closed: two dice with one offset).** In
    `make mc SEEDS=30` seeds 1 and 2 latched the same code at each corner, and in `rtlmatch` their pre-trim
    offsets at tt were -1.820 and -1.810 mV. Cause: chance in one figure, not a repeated draw. The `rtlmatch`
    deck cut to its trim-0 operating point (same netlist and instance order) gives -1.8195 and -1.8097 mV,
    and seed 3 -0.528 mV. With ngspice's `listing runnable` it prints every instance's drawn w, l, delvto
    and factuo: over the 471 MOS instances (1,884 draws, each over the kit's sigma) seeds 1 and 2 correlate
    -0.01, and no shift of one sequence against the other within +-400 draws correlates beyond 0.09, the
    noise level. Their VBN, VBP and tail nodes differ by 2.1, 3.0 and 2.5 mV; the pair's mean delvto
    difference is -1.03 and -0.64 mV and the mirror's +1.44 and +1.72 mV: two dice whose sums give one
    offset. Two offsets within 0.01 mV is about 1 chance in 250 for a named pair (sigma 1.39 mV); about 2
    such pairs are expected among the 435 pairs of 30 seeds, and this one was seen because seeds 1 and 2
    are the two of rtl_search_match. signoff writes `.option seed=N` in each run's header. Fix: none needed;
    `rtl_search_match` and the 4-seed rows of `full` run distinct dice (hand runs of the cut deck on the
    sources of 53093dc, tt, seeds 1-12: -1.820, -1.810, -0.528, -0.281, 0.594, 0.099, 0.334, 1.049, -1.271,
    2.629, -0.414, 0.652 mV).

## Flow

30. **The flow bench printed nothing when run by hand.** Cause: `python3 -m iselda.flowcheck` with no
    SIGNOFF_DIR made its report folder under build/flow and then ran `make flow`, which empties build/flow
    first; openroad could not write the timing report and the bench exited 1 (seen on the first run with the
    pin sides; under signoff the report goes to the run's own folder and the bench had passed). Fix: the
    report folder is made after the flow has run.
31. **OpenROAD stopped with signal 11 in the flow's timing script.** Cause: `sta::max_fanout_violation_count`
    crashes (in sta::CheckFanouts::check) when it is called after find_timing_paths in flow/sta.tcl on the
    routed block. The same call in a session without the path search returned 0. Fix: the electrical
    violations are counted from `report_check_types -max_slew -max_capacitance -max_fanout -violators`, one
    "(VIOLATED)" a pin.

## Datasheet benches and plots

32. **The loop deck wrote no curve files.** Cause: in `wrdata loop_code$code.txt` ngspice reads the variable
    name as `code.txt`, which does not exist, and the run failed (`signoff sim signoff/iselda.toml loop
    --corner tt`). Fix: `loop_code{$code}.txt`.
33. **The noise deck read its density from the wrong plot.** Cause: a swept `.noise` leaves two plots, the
    density and then the integral, and makes the integral current; a single-frequency `.noise` leaves one.
    `onoise_spectrum[0]` was then missing, and indexing the single point failed too (`signoff sim
    doc/datasheet.toml noise --corner tt`). Fix: `setplot previous` after the swept run, the single points
    read without an index, figures passed between plots as variables. Its input sources had no AC value at
    first, which also voids a `.noise`: each got `ac 1`.
34. **A plot reader refused a figure printed twice.** Cause: ngspice prints a `meas` result and later a `print`
    of the same vector (`v_hi` in `settle`), and the reader asked for exactly one line. Fix: a figure printed
    more than once must agree within 1e-6, else the reader fails (tests/test_plots.py).

## Real-number model (model/iselda_rnm.sv, bench model)

35. **The model's waveform ramped across its rests.** Cause: the model prints vout only when it changes, and
    the bench interpolated linearly between the last update of one step and the first of the next, 2 us
    later; the value read at 2.9 us, and so the band, moved. Fix: the held value is repeated just before a
    change that follows a rest (iselda/model.py model_points, with a test); ss_hot model rise 47.9 -> 49.1 ns
    (`model`, ss_hot, extracted core).
36. **model_settle missed with the pole at the unity-gain frequency** (attempt 1): 22.6 % at ss_cold, 15.9 %
    at ss_hot, 18.5 % at ff_hot, the model faster at the slow corners. Cause: the Rz-Cc zero lifts |T| near
    the crossover, so the ugf lies up to 44 % above gm1 / (2 pi Cc) (ss_cold). Fix (attempt 2): GBW is |T| x f
    a decade below the crossover, where the loop is a single pole; then 2.6 / 12.2 / 7.5 / 4.5 / 19.7 % at tt,
    ss_cold, ss_hot, ff_cold, ff_hot (`signoff sim signoff/iselda.toml model --corner ... -j 2`, nominal,
    extracted core). Open at ff_hot: the transistors' underdamped arrival there is faster than any one-pole
    tail; a third attempt with the closed loop's small-step time constants (outside signoff) met the other
    four corners within 3.1 % but read 23.1 % at ff_hot. Records and analysis: doc/attempts/model_settle.md.
37. **`model params` found no device models.** Cause: the kit's .spiceinit loads its OSDI models from
    $PDK_ROOT/$PDK, and PDK was not set outside signoff. Fix: the typical run sets PDK=ihp-sg13g2, as
    iselda/typ.py does.

## Logic bench and CI

38. **The planted logic fault keep_inverted was not caught.** Cause: the bench around the model ended with
    $fatal when a count was not 0, so under the fault `make -s logic` exited 2 and signoff read no value of
    logic_bench ("1 of 1 runs gave no value"), which is not a row going from pass to fail (CI of a104178,
    faults check). Fix: the bench always ends with $finish after printing its counts; bench logic runs
    `make -s logic-run`, which fails only when the bench cannot run, and `make logic` fails on a count that is
    not 0. On a copy with the patch: failures = 56, logic-run exit 0, logic exit 2.
39. **CI took 32.7 minutes, over its 30.** Cause: the spec check is CPU-bound on 8 cores (about 15,000
    core-seconds, the cores busy throughout), and bench model added 1,315 of them, 1,030 of which are
    bench/settle.sp run once more inside it (CI of a104178, a commit of an earlier session's work that did
    not land and is not in this history: dnl 5,024, full 3,863, trim 1,844, model 1,315,
    settle 1,033 core-seconds). Fix: the largest time step of the three transient decks that bear most of it
    and whose figures do not need a finer one: bench/full.sp and iselda/rtlmatch.py's transient 10 -> 40 ns
    (full at tt: every figure the same to 1e-6, 136 -> 111 s; ff_cold and ff_hot run, 0.0187 and 0.1543 LSB,
    as make corners read), bench/settle.sp from its 0.25 ns default to 0.5 ns (settling times within 0.28 ns
    of the finer step at tt, ss_hot and ff_hot, about half the time; bench model runs it too). Each was run
    with `signoff sim` at the corners named, one run folder a corner.
40. **CI took 38.3 minutes on this session's machine, over its 30.** Cause: the sources and runs that took
    27.5 minutes in CI before (failure 39's fix) take longer here: the spec check read 2,204 s against 1,570 s
    (CI of 4fe6b01, same figures to the last digit). Bench full at tt alone takes 151 s here against 111 s
    before (1.36x). Eight parallel runs also slow each other: dnl at tt takes 20 s alone and 29 s in CI.
    The spec check's core-seconds, from its run folders: dnl 6,572, full 4,346, trim 2,281, model 1,138,
    decide 941, settle 759, rtlmatch 732, shifter 517, the rest 271 (17,547 in all, 8.0 cores busy).
    Fix: ngspice's KLU solver in the two decks that bear most of it. bench/dnl.sp: all 155 runs (five
    corners, nominal and seeds 1-30) read the same figures as CI of 4fe6b01, in about 15 % less time.
    bench/full.sp: its 25 runs (five corners, nominal and seeds 1-4) read the same figures, two of them
    1e-8 mV apart, in about 17 % less time (`signoff sim` into build/signoff/klu_dnl and klu_full, eight
    runs at a time). KLU is not used elsewhere. In bench/settle.sp at tt it took 172,433 Newton iterations
    against 21,695 (632 s against 96 s), and bench shifter was slower with it too. A remaining lever,
    shorter holds in bench/settle.sp (it runs 5 us at a 0.5 ns largest step, and bench model runs it
    again), would change what the bench calls the final value and was not taken. CI of 5c6a620 after the
    fix: 33.7 minutes (spec check 1,924 s), every figure as before: still over 30 minutes on this machine.

## Review of the built macro (G1..G9)

41. **`make typ` stopped on a clean clone with "timestep too small" (design review G1).** Cause: iselda/typ.py
    wrote its own deck from bench/full.sp, which sets ngspice's KLU solver (failure 40), without the sign-off
    configuration's simulator options (gear integration, reltol 1e-4) that every `full` run in CI gets; KLU
    with ngspice's defaults stopped at 0.56 us. CI never ran `make typ`, so nothing saw it. Fix: typ.py takes
    the options from signoff/iselda.toml's [spice] options, the one place that holds them, and judges its
    figures (largest settled error against function_tt's 1 LSB, unknowns 0); `.ci/run` runs
    `make typ CODES=0,255,0,128` after `make test`; the Python packages are installed by make into build/venv,
    so `make typ` is the whole set-up. On a clean clone with an empty HOME: 2 min 53 s including the venv,
    code_err_lsb 0.0456, offset 0.210 mV, unknowns 0 (clean clone of commit 92b143d).
42. **NW.b1 broken between the pair's well and the VDDA well, unseen by the kit's deck (design review G2).**
    Cause: the VDDA n-well was drawn 0.80 um from the TAIL n-well over 27.8 um, where NW.b1 asks 1.80 um
    between wells on different nets. The kit's KLayout deck joins each PMOS's whole p+ active to its
    contacts, so TAIL and VDDA were one net to it through M5, only NW.b (0.62 um) was checked, and DRC
    passed. Fix: the VDDA row moved up, wells 2.20 um apart (`WELL_GAP` in layout/core.py); layout/rules.py
    counts NW.b1 from each well's own tap nets (`nw_b1 = 0` on the core; 1 with fault well_gap_narrowed).
    The kit deck's blind spot stands in signoff/pending as a 'tool:' row.
43. **The trim bench did not read ngspice's error lines (design review G9).** Cause: iselda/trimsearch.py took
    its figures from the printed lines and the exit code alone; a failed operating point can leave the
    earlier values in place and still print every figure. Fix: the bench fails on any output line that
    starts with "error", as iselda/model.py does (tests/test_trimsearch.py: an ngspice stand-in that prints
    every figure and one error line must fail the bench).
44. **The printed pre-trim spread rested on one low sample (design review G4).** Cause: the five per-corner
    sigmas (1.03-1.07 mV) were seeds 1-30 seen at five corners (a seed's offset correlates 0.9995 with its tt
    value), a low draw; and the schematic wrote the pair and the mirror as multi-finger instances, whose one
    length and width error a drawn core of single fingers averages. Fix: the schematic writes M1[7:0], M2[7:0]
    (9/1 um), M3[1:0] and M4[1:0] (10/2 and 10.07/2 um) as the layout draws them (LVS 64 devices matched);
    `make spread` measures 200 dice at tt and at the corner of the largest 30-seed spread (ff_hot): 1.328 and
    1.356 mV, 95 % upper end 1.503 mV (doc/runs/spread.md), which the trim-range budget (doc/sizing.md) and
    `make calibration` use.
45. **CI took 43.2 minutes, over its 30 (open).** Cause: on the machine of failure 40 (33.7 minutes), this
    round added work to CI: `make typ` after `make test` (2 min 28 s, one core), the model's typical
    parameters before pytest on the extracted core with the decision run at the five corners (about 75 s on
    two cores), trimstep over 30 seeds at ss_hot (project row trim_step_seeds), the model bench's new block
    runs (ladder, trip and decision runs) and the fault decide_window_short; the iselda spec check went from 1,924 to 2,239 s (CI of 39b4383,
    clean clone, empty HOME). The split of the spec check's core-seconds among the benches was not measured
    in this run. Not mended: it stands in signoff/pending as ci_time; the levers of failure 40 (shorter holds
    in bench/settle.sp, KLU in decide and rtlmatch) are still untried.

## Review of the signed-off macro (H1..H6)

46. **The sign-off cost more than a 2-core CI machine has (design review H5).** Cause: every bench's run was
    long for its question. The DNL sweep takes about 21 Newton iterations at each code step, nearly all of them
    a level shifter's latch flipping with its switch, and at the slow corners Newton fails at some steps and
    ngspice falls back to gmin stepping (one seed at ss_cold: 127 times, 830 s against 66 s at tt). The
    whole-circuit transient spends 96 time points in every clock period whatever else happens (the clock's kit
    buffer and the steps after each edge's breakpoints), through a calibration of 42 clocks and holds of 2 us.
    settle, decide, shifter and idd ran at ngspice's default largest step, their print step (0.5 ns over 5 us,
    2 ns over 27 us, 20 ps, 1 ns over 5 us), most of it on levels at rest. trimstep and the trim search took
    each code's operating point from zero volts, where Newton does not converge, so each went through gmin
    stepping. Fix (doc/runs/ci_cost.md, each change side by side with the old figures at the five corners and
    over the seeds its rows take): holds of 0.6 us in settle (and the model's step); a decision window of 6
    clocks in rtl/iselda_cal.sv (2 us for the comparator: the decide_time budget, 2.3 times the slowest
    locked corner's decision) and holds of 1 us in full; decide's windows of 3 us at a 10 ns largest step;
    shifter at 100 ps, idd at 20 ns; trimstep as one DC sweep; the model's ladder and block runs at 250 ns
    holds; the DNL sweep in Gray order with its bit sources drawn between codes, the trim search's offset and
    drift as one temperature sweep, both going to gmin stepping at once with a factor of 3.
    Every figure moved by less than its stated tolerance. CI after it, on two cores (clean clone of 32e2a12):
    97 minutes and 11,364 CPU seconds, both configurations SIGNOFF PASS, on a machine that ran the speed mark
    (`make typ`) about 1.4-1.8 times slower than the review's: not the half asked. The DNL sweep alone took
    4,868 core-seconds (doc/attempts/ci_time.md); ci_time stays pending.
47. **`make typ` read no ngspice error line (design review H1).** Cause: iselda/typ.py judged the exit code,
    the step lines and four figures; a failed `meas` keeps its old value, so a step's settled output could
    be the previous step's. Fix: typ fails on any line of `trimsearch.error_lines`, the one scan (lines that
    start with "error", and ngspice 45's failed-measure lines " meas ... failed!" and " .meas ... failed!");
    iselda/model.py uses it too. tests/test_typ.py feeds a log with one error line and one with a failed
    measure, each otherwise passing: both fail.
48. **Bench shifter started from a transient operating point (design review H2).** Cause: at ss_cold, 3.0 V
    against 1.08 V, gmin and source stepping failed (singular matrix at the ladder's nodes) and ngspice fell
    back to a transient operating point, from which a latch may start metastable. Fix: `.nodeset` on the
    shifter's latch nodes and outputs from the input's level before the first edge. Over 220 runs (five
    corners, four supply pairs, nominal and seeds 1-10; build/h1/shifter_old, shifter_new) no run falls back,
    against 1 before, and every delay is the same within 1e-7 ns.
49. **The n-wells' junction capacitance was in no simulation (design review H3).** Cause: the extraction takes
    wiring capacitance only and the kit has no plain n-well diode, so the pair's well on TAIL (939.6 um2,
    123.2 um of edge), which follows the input by about 1.3 V in a full-scale step, charged nothing. On a copy
    of the extracted core with the kit's figures (diodes.lib, ddnwpsub) as diodes, settling moved by 1.4 to
    1.75 ns at ss_hot and ff_cold, more than the 1 ns the review allows (pm by under 0.5 deg). Fix: `make pex`
    adds each n-well's junction to VSS (layout/wells.py: the well's area and edge from the GDS, its net from
    its taps) as a fixed capacitor, the junction's charge over the well's bias range (TAIL 76.83 fF, VDDA
    77.76 fF), into build/pex/iselda_core.spice, which signoff/iselda.toml names as the core's extraction and
    iselda/model.py simulates. signoff accepts no diode and no charge-defined capacitor in an extraction
    (tried on copies), so a fixed one it is; against the diodes it reads within 0.13 ns and 0.08 deg, the
    kit's 27 C figure being 7-8 % above its -40 and 105 C ones. signoff/core.toml keeps Magic's extraction
    (its pm row moves by under 0.5 deg); doc/sizing.md has the figures.
50. **The model's second pole was fitted 0.03-0.05 ns long, on a 0.05 ns grid (design review H4).** Cause:
    `first_stage_lag` compared the model's current at the end of each step with the measured slope at the
    step's middle, started from that slope half a step late, and took the best point of the grid (P2 at tt
    exactly 1 / (2 pi 1.25 ns)). Fix: the model's mean current over each step, started from a value
    extrapolated to the window's start, and a golden-section search between the best grid point's neighbours;
    tests read lags between grid points back within 0.2 %. settle_err_pct at ff_hot 12.02 -> 11.23 %, ff_cold
    11.72 -> 10.51 %, the slow corners 0.7 % higher (build/h2/model_old, model_new).
51. **The logic was lost where the clone's path holds a capital (design review H6).** Cause: ngspice lowercases
    the d_cosim model's sim_args path even inside quotes; typ.py and rtlmatch.py wrote the root's absolute
    path, so the logic could not be opened and done never rose (254.976 LSB). Fix: iselda/cosim.py copies
    build/iselda_cal.vvp into the run folder as iselda_cal.vvp and names it relative to that folder; typ and
    rtlmatch both use it, and run ngspice with no standard input (a deck whose logic failed to load could
    wait on it). From /tmp/UpCase/main (the sources before failure 46's 6-clock window): `make typ
    CODES=0,255,0,128` 0.0456 LSB, 0.210 mV, unknowns 0; rtlmatch at tt, seeds 1-2, code_diff 0; and
    from /tmp/UpCase2/Main with the 6-clock window, HOME in that folder: `make typ` from an empty build 0.0456
    LSB, 0.210 mV, done 18.13 us, unknowns 0, in 234 s (2026-12-26). tests/test_cosim.py runs the logic from a folder named UpCase (and
    shows an absolute path with capitals losing it).
52. **The leaves' estimated wire loads stood inside their schematics (issue: every leaf drawn).** Cause: the
    ladder, the shifters and the bias carried the kit's `cparasitic` on their nets (the ladder's gate and
    reference lines, the shifters' outputs, VBP and VBN), which no layout draws, so LVS of a drawn leaf could
    not match and its extraction would have counted its wires twice. Fix: the loads inside a leaf are dropped
    (its extraction carries them); the ones between leaves (each shifter output 10 fF, VBP, VBN, CMP 10 fF)
    moved to the level above, spice/iselda_ana.spice, and to the benches that assemble leaves themselves
    (bench/loop.sp, bench/shifter.sp, iselda/model.py's runs).
53. **The major-carry glitch, first attempt: break before make (design review G10).** Cause of the glitch: the
    up-shifter's rising edge is fast and its falling edge about 1 ns late (its latch lets go slowly), and each
    switch gate followed one line, so each switch turned on at once and off 1 ns later; with both switches of
    a bit on, the switch node sits at the VREFH switch's side of mid-swing, and VOUT left 127 -> 128 by 72 mV
    (bench glitch, tt, schematic leaves, run build/g0). Tried: each gate driven from the complementary line
    through three inverters, so that a switch turns off first and on 1 ns later. The switch node then floats
    while the large VREFH switch's gate falls and takes its charge: 178 mV and 0.81 nV s at 128 -> 127 (g1).
    Not kept.
54. **Second attempt: a latch a bit.** A NAND latch on each bit's two lines holds through the ~1 ns when both
    are high and changes on the falling line in either direction, so every bit of a code change switches
    together (the switch nodes crossed mid-swing within 0.3 ns). Left: the MSB's step reaches VLAD through its
    own leg and the lower bits' through more of the ladder's RC (each rppd unit's ends carry about 16 fF), so
    the MSB came first: 36-91 mV over the five corners (g3).
55. **Third attempt: the MSB delayed by gates, then by the ladder's own RC.** Inverter pairs in the MSB's
    driver (one to four), a long first stage, or an rppd and MIM on the MSB's lines: the best pair count met
    20 mV at tt (18.2 / 19.6 mV) but a gate delay moves by about 40 % over the corners while the ladder's RC
    does not (ss_hot 35 mV, ff_cold 30 mV), and the whole circuit's operating point failed at ss_cold or
    ff_cold with some of them (runs g6-g8, g11). Fix: a MIM from the MSB leg's middle node to VSS, an RC of
    the same resistors, which tracks (8 um side on the schematic ladder, 10 um on the drawn one, whose tracks
    add to the lower bits' RC); and the drivers' last stages skewed (the VREFL switch turns on and the VREFH
    switch off 2.25 times weaker), since a node rising through the VREFH switch crossed mid-swing about 0.1 ns
    after one falling. With the latch, on the drawn and extracted leaves: 5.2-12.4 mV, 0.042-0.086 nV s at the
    five corners (g18). tools/ladder_gen.py gives each sweep.
56. **The bias's matched devices were written as single multi-finger instances (design review G4 again).**
    Cause: MN1, MN2 (16 um, two fingers), MRA, MRB (14.4 um, two fingers) and MND (16 fingers) were one
    instance each, so their simulated mismatch was one draw, while the layout draws them as separate fingers
    in a common centroid; MNA and MNB were single 6 um fingers that no centroid can hold. Fix: each written as
    the instances the layout draws (MN1[1:0], MN2[1:0] 8 um; MRA[1:0], MRB[1:0] 7.2 um; MND[15:0] 1 um x
    12 um; MNA[1:0], MNB[1:0] 3 um, drawn A B over B A with dummies); LVS matched.
57. **The drawn ladder's wiring resistance moved the DNL at the major carry.** Cause: the first drawing had long
    Metal2 tracks to the legs' middle nodes, single vias at the unit ends and narrow switch drains; on an RC
    extraction (outside sign-off, which extracts capacitance only and so sees no wiring at DC) the carry's DNL
    read +0.091 LSB against -0.028 LSB without it. Fix: the MSB's leg beside the array's centre, 2 um tracks
    for the upper legs, Via1 arrays and Metal2 + Metal4 risers: the same RC extraction reads -0.014 LSB at
    the carry and 0.048 LSB worst at tt (layout/ladder.py's text).
58. **The bit latch tripled the DNL sweep and broke an operating point.** Cause: a latch is a second stable
    state that Newton's method must cross at every code step of a DC sweep; the whole-circuit DNL deck took
    51 s against 17 s before it at ss_hot (schematic leaves, one run each on a loaded machine), and the trim
    search's operating point at tt, seed 2, failed (gmin and source stepping, then a transient operating
    point: 'timestep too small' at VREFH). Tried: a hold node a gate (a PMOS on one line, an NMOS on the other
    line's inverse, no feedback): 28 s; C-elements (series stacks, whose inner node floats in DC): 69 s. Fix:
    the hold nodes' pull-downs take the up-shifter's own latch nodes (N and NB, two more ports of
    iselda_lsup, whose levels are the lines' inverses), so no stage is added to a bit's path: 20 s against
    18.5 s for the design before (the same three decks side by side), the same transfer to 1e-8 V; the trim
    search converged at that seed.
59. **The hold nodes moved the timing the latch had been tuned for.** Cause: with the hold nodes' pull-downs on
    the shifter's latch nodes, a bit's switch that turns off waits for the shifter's output inverter after the
    latch node, so each switch overlapped its partner by 0.3-0.5 ns rather than one gate delay (tt: GH7 on at
    2.44 ns, GL7 off at 2.94 ns), and the skew of 2.25 tuned on the latch now delayed the falling switch nodes
    too much: 20-25 mV and up to 0.19 nV s (bench glitch, g22). Tried, each on the drawn ladder at the five
    corners: skew 1.0, 1.25, 1.5 with the 6 um MSB driver and the 10 um MIM (ss_hot 0.155, 0.117, 0.127 nV s);
    the MIM at 8 and 9 um with skew 1.25 (29.7 mV; 19.5 mV and 0.101 nV s at the fast corners): the slow corners
    wanted less delay on the MSB and the fast ones more, a gate delay again. Fix: the MSB's last stage 9 um
    (the lower bits' by weight), which lines the MSB up with the bits at the least width over the corners, the
    MIM back at 10 um and skew 1.15: 4.9-10.7 mV and 0.037-0.094 nV s at the five corners.
60. **The drawn leaves made CI dearer than the cost issue left it.** Cause: the ladder's hold-node drivers (59)
    take about 30 % more Newton iterations in the DNL deck's DC sweep than the two inverters a gate before them,
    and the whole-circuit transients carry them too; with the glitch bench and four more configurations, CI on
    8 cores took 14,815 CPU seconds, and dnl / trim / settle runs side by side on two cores took 1.49 / 1.7 /
    1.4 times as long as on 741e6cf (doc/runs/ci_cost.md). Checked: the extraction is not the cause (every
    leaf from its schematic: the same time), nor the bias's split devices; merging Magic's fingers back into
    the schematic's devices gained nothing (not kept). Not yet cut: signoff/pending, ci_time.
