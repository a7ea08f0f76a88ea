# CI's cost

What CI (`.ci/run`) spends, where a run of each bench spends it, what was cut, and each cut's figures side by
side with the figures before it. CI prints its own cost at its end: its wall time, its CPU seconds (user and
system, children included, from bash's `times`) and each configuration's core-seconds a bench or check
(`make cost`, iselda/cicost.py: from each tool's .log.cmd and .log times in the run folders; a simulation
runs on one thread, so its wall time is its core-seconds).

## Before: the profile

**The run.** `make test` in the work tree of commit cc9882b (the sources of the last landing), 2026-12-26, on
this machine's 8 cores, while other runs shared them (load average 12 to 16): every configuration as CI runs
it, `signoff run signoff/iselda.toml` 33 of 33 spec items passed in 4,561 s; `make test` 4,673 s wall and
16,357 CPU seconds. The machine was loaded about twice over, so a run's wall time here is up to about twice
its CPU time alone; the shares are what this table is for. (Its fault check of trim_unit_length_halved failed
for a reason of the work tree at the time, an extraction change under way; the other two faults were caught.)
The same CI on two cores (`taskset -c 0,1`, a clean clone, before this round, design review H5): 96 minutes and
11,267 CPU seconds.

| bench | runs (posts) | core-s | share | s a run | where a run spends them (tt, ngspice's `rusage all`) |
|---|---|---|---|---|---|
| dnl | 155 (155) | 15,670 | 42.8 % | 101 (tt 66, ss_cold 146; two runs 830) | 3,131 equations; 256 DC points: 6,085 Newton iterations, 744 of them the first operating point (gmin stepping), then about 21 a code step whatever the number of bits that change (Gray-code order: 5,834); a 5 mV step of VREFH costs 2. The device evaluation is 25 of 27.6 s. At the cold and hot slow corners Newton fails at some code steps and ngspice falls back to gmin stepping: 391 fallbacks in the 31 ss_cold runs, 200 at ss_hot (130 in ss_hot seed 23, 127 in ss_cold seed 10: the two runs of 830 s) |
| full | 21 (21) | 7,090 | 19.4 % | 338 | 31.5 us: 9,464 time points and 3,146 rejected, 41,579 iterations. 96 points in every clock period (two edges of the 2 MHz clock through its kit buffer: about 22 steps while the buffer switches in the 0.2 ns edge, then the step grows back from 0.5 ps after each edge's breakpoints), 6,050 of the points in 63 periods; supply ramp 1,339; each code step about 400, each trim change about 250 |
| trim | 150 | 2,749 | 7.5 % | 18 | eight separate operating points a die, each from zero volts |
| decide | 5 | 2,375 | 6.5 % | 475 | 27 us at a 2 ns largest step (the print step, ngspice's default): 14,093 points, 32,840 iterations |
| rtlmatch | 4 | 2,184 | 6.0 % | 546 | full's transient up to 23.5 us, then five operating points |
| shifter | 30 | 1,865 | 5.1 % | 62 | 220 ns at a 20 ps largest step (the print step): 11,040 points, 22,754 iterations |
| model | 5 | 1,773 | 4.8 % | 355 | settle.sp's 5 us step again (about half), the ladder run (0.7 us at 0.2 ns), block runs (0.7 us at 0.1 ns, AC, five operating points), trip sweep, decision run (10.5 us at 2 ns) |
| trimstep | 35 | 1,372 | 3.7 % | 39 | 31 operating points, each from zero volts after a `reset` (18.6 s of CPU at tt) |
| settle | 5 | 686 | 1.9 % | 137 | 5 us at a 0.5 ns largest step: 10,308 points, 22,038 iterations |
| logic, flow, faults, idd, headroom, loop | | 961 | 2.6 % | | idd: 5 us at 1 ns (5,140 points, 10,842 iterations) for a current averaged over its last microsecond |

(core-s: the sum of each run's wall time, iselda/cicost.py on the run folders; signoff/core.toml took 63 s.)

## The cuts, each side by side

Each change was run with `signoff sim` on the bench it touches, at the five corners (and over the seeds the
bench's rows take), with the figures of the run above as the old ones. Tolerances: a figure a change may move
by at most this much, or the change is not taken.

### settle: holds of 0.6 us, from the operating point at code 0

The step ran 0 -> 255 at 1 us and 255 -> 0 at 3 us, read the final values at 2.9 and 4.9 us (1.9 us after
each edge) and ended at 5 us, all at a 0.5 ns largest step. In the run above VOUT was within 0.1 uV of its
final value 0.2 us after either edge at every corner, and flat from time 0 to the first edge (the run starts
from the operating point). Now the edges are at 0.1 and 0.7 us, the final values read 0.5 us after each edge,
the end at 1.3 us; same step, same measure. The model bench runs the same deck and its model follows the same
edges (model/tb_rnm_settle.sv, iselda/model.py EDGE_UP..HOLD_DN). Tolerance 0.3 ns.

| corner | rise_ns old / new | fall_ns old / new | drive_ns old / new |
|---|---|---|---|
| tt | 44.124 / 44.124 | 39.567 / 39.567 | 0.575 / 0.5754 |
| ss_cold | 51.138 / 51.139 | 44.995 / 44.992 | 0.880 / 0.8796 |
| ss_hot | 54.810 / 54.810 | 51.017 / 51.017 | 0.956 / 0.9563 |
| ff_cold | 37.276 / 37.276 | 30.623 / 30.623 | 0.376 / 0.3755 |
| ff_hot | 36.142 / 36.142 | 34.376 / 34.376 | 0.444 / 0.4443 |

Largest change 0.003 ns (build/prof/settle_new2). At tt: 2,908 points and 7,238 iterations against 10,308
and 22,038.

### full (and rtlmatch, typ): the decision window of 6 clocks, code holds of 1 us

The logic decided in windows of 8 clocks (4 us), 6 of them for the comparator through the synchroniser; the
slowest locked corner's decision takes 863.7 ns (ss_hot, the model's decision runs). rtl/iselda_cal.sv now
takes 6 clocks a window: 4 clocks, 2 us, for the comparator, the decide_time budget and 2.3 times the slowest
decision (design review R1: at least twice). Power-up calibration takes 32 clocks in place of 42 (done at
18.1 us in place of 23.1 us), for the user too. The window counter now restarts at each window's end (6 is no
power of two). The bench holds each code 1 us in place of 2 (the settled level is the mean over the last 0.5
us either way). The fault decide_window_short (3 clocks) still reads 36 failures in the bench around the model,
keep_inverted 56; `make logic` 0 (simulated time 531.75 us in place of 663.75).
Tolerances: code_err_lsb 0.01 LSB, offset_mv 0.02 mV, trim codes and unknowns equal.

Every one of the 21 runs (five corners, seeds 1-4, and tt nominal; build/prof/full_new) read the same
code_err_lsb, trim_code and unknowns as before, and offset_mv within 1e-7 mV; done_us moved by 5.000 us at
every run. At tt: 7,726 points, 2,594 rejected, 34,050 iterations against 9,464, 3,146 and 41,579 (the clock's
edges stay the largest part: 45 periods in place of 63).

rtlmatch, which runs full.sp's transient up to tc0 (now 18.5 us) and then the trim bench's search, at tt and
ss_cold, seeds 1-2 (build/prof/rtlmatch_new): rtl_code, search_code (0 in all four), code_diff (0) and
pretrim_mv the same to the digits printed; done_us 5.000 us earlier.

### decide: windows of 3 us, a 10 ns largest step

The bench's windows follow the logic's (3 us); its transient ran at ngspice's default largest step, the 2 ns
print step, in which a decision time is read to the time point. Now 10 ns: CMP's edges and OUT's slewing take
their own steps. Tolerance: 2 ns, the old deck's own resolution (decision times are the last time point with
CMP on the wrong side).

| corner | decide_up | decide_dn | mag_up | mag_dn | against_up | decide_wrong |
|---|---|---|---|---|---|---|
| tt | 404.27 / 404.20 | 96.81 / 96.91 | 460.31 / 460.12 | 261.76 / 261.74 | 0 / 0 | 0 / 0 |
| ss_cold | 278.87 / 278.83 | 163.25 / 163.19 | 337.02 / 336.83 | 342.91 / 342.89 | 0 / 0 | 0 / 0 |
| ss_hot | 171.90 / 171.88 | 428.99 / 428.59 | 211.03 / 211.48 | 743.01 / 742.65 | 0 / 0 | 0 / 0 |
| ff_cold | 757.55 / 757.32 | 5.40 / 5.37 | 828.28 / 827.95 | 18.65 / 18.45 | 279.80 / 281.44 | 0 / 0 |
| ff_hot | 681.49 / 681.36 | 9.04 / 9.02 | 735.39 / 735.24 | 36.75 / 36.10 | 180.44 / 181.62 | 0 / 0 |

(ns, old / new; against_dn 0 everywhere; build/prof/decide_new in the experiment tree.) Largest change 1.64 ns
(against_up at ff_cold). At tt: 2,808 points and 9,520 iterations against 14,093 and 32,840.
The model's decision run (iselda/model.py) takes the same 10 ns largest step.

### model: shorter block and ladder runs

Besides the settle deck above and the decision run: the block run's step and the ladder run held each level
300 ns after a 100 ns start; every saved node was within 0.01 uV of its final level 200 ns after an edge (tt).
Now the edges are at 50 and 300 ns and the runs end at 550 ns. Over the five corners (build/prof/model_new
against the same code's run before these cuts, build/h2/model_new) every parameter is the same to the digits
printed except DECIDE (at most 0.42 ns, the decision run's step), and settle_err_pct moved by at most 0.001
(tt 1.195 -> 1.194).

### trimstep: one DC sweep over the 31 codes

The bench ran 31 operating points, each from zero volts after `alterparam` and `reset`. Now one swept bench
source sets the bit levels and each code's point starts from the one before; the devices and their order are
the same, so a seed draws the same die. Tolerance 0.001 mV.

| corner | step_mv old / new | minstep_mv old / new | range_mv old / new |
|---|---|---|---|
| tt | 0.877477 / 0.877465 | 0.873083 / 0.873083 | 13.1233 / 13.1232 |
| ss_cold | 0.930997 / 0.930997 | 0.926038 / 0.926038 | 13.9189 / 13.9189 |
| ss_hot | 0.969323 / 0.969313 | 0.965261 / 0.965261 | 14.5035 / 14.5034 |
| ff_cold | 0.794623 / 0.794481 | 0.78966 / 0.78966 | 11.8767 / 11.8766 |
| ff_hot | 0.822101 / 0.822094 | 0.817441 / 0.817441 | 12.2931 / 12.2931 |

Seeds 1-30 at ss_hot (row trim_step_seeds): largest change 5.5e-5 mV (step), 9.0e-5 mV (range)
(build/prof/trimstep_new5, trimstep_new30). At tt: 0.98 s of CPU against 18.6 s.

### shifter: a 100 ps largest step; idd: a 20 ns largest step

shifter: its transient ran at ngspice's default largest step, the 20 ps print step; now 100 ps, the edges
taking their own steps. Tolerance 0.05 ns on a delay. Over 220 runs (the five corners, each supply pair of 3.0/3.6
V and 1.08/1.32 V, nominal and seeds 1-10; build/prof/shifter_new against the same deck at 20 ps,
build/h1/shifter_new, which already had the defined start of design review H2): largest change 0.0038 ns
(shift_fall, delay_rise), 0.009 ns on the VLAD times, flips 1 everywhere, no transient operating point. At
ss_hot, 3.0 V / 1.08 V: 2,386 points and 5,529 iterations against 11,040 and 22,754.

idd: 5 us at ngspice's default largest step (the 1 ns print step) for a current averaged over 4-5 us; now
20 ns.

At tt: idda_ua 361.3703 and vout_mid 0.9402282 V, the same to the digits printed; 1,414 iterations
against 10,842.

### dnl: Gray order, bit sources drawn between codes; trim: one temperature sweep; both: gmin stepping at once

Where the iterations go (small decks at tt, one step at a time): the kit's PSP model (OSDI) has no voltage
limiting, so Newton's method overshoots on every gate that switches: an lv inverter costs 10-11 iterations a
step, the kit buffer 10.5, iselda_lsup 15-16, buffer and lsup 17-18, with the ladder 21, and a floor() bit
source one more (the new level reaches the circuit one iteration late). reltol, abstol, vntol, gmin and rshunt
(1e7 to 1e12) leave every count the same; itl2 of 200 or 400 removes no fallback. Where Newton fails (mostly at
a rising bit at the slow corners) ngspice retries from the failed point and then takes dynamic gmin stepping,
about 600 iterations each time: 127 times in ss_cold seed 10 (82,978 iterations), about 130 in ss_hot seed 23
(73,662). The trim bench set the circuit up again for each of its 8 operating points, from zero volts, where
plain Newton failed at all 240 points of 30 ff_hot dice before gmin stepping found them (3,293 iterations a die
at tt, 2,571 on average at ff_hot).

Now bench/dnl.sp sweeps an index whose code is its Gray code (one bit a step; a bit rises at 128 steps, not
255), draws the bit sources as straight lines between whole indices (Newton sees the new level at a step's
first iteration), and writes dnl.txt back in code order (iselda/linearity.py unchanged); the trim bench does
the offset and the drift as one DC sweep of the temperature (6 operating points and a sweep of 2, in place of
8 operating points; the drift point starts from the offset point's solution); both go to gmin stepping at once
(`noopiter`) with a gmin factor of 3 (10 by default; 1.5, 2, 10, 20, 30 were no better). Tolerances: DNL and
INL 0.005 LSB, VOUT 0.1 mV; offsets 0.02 mV, trim codes equal.

- dnl, five corners nominal (build/h3/new_dnl_nom): largest change dnl 5.1e-5 LSB, inl 3.5e-6 LSB, VOUT
  2.2e-5 mV; the worst code the same at every corner (tt 0.0353, ss_cold 0.0355 -> 0.0354, ss_hot 0.0561,
  ff_cold 0.0568, ff_hot 0.0813 LSB).
- dnl, ff_hot nominal and seeds 1-30 (build/h3/new_dnl_ffhot): every dnl_lsb and worst code the same (seed 23
  0.3271 LSB); largest change dnl 6.2e-8 LSB, inl 2.4e-5 LSB, VOUT 6.9e-5 mV. Paired runs at other corners and
  seeds, ss_cold seed 10 and ss_hot seed 23 among them: no code moved by more than 4.5 uV.
- trim, ff_hot seeds 1-30 (build/h3/new_trim_ffhot): all 30 trim codes the same; largest change pretrim
  2.6e-9 mV, offset 1.6e-10 mV, drift 1.2e-10 mV. Seeds 1-2 at the five corners (new_trim_s2): the 10 codes the
  same, offsets within 4.6e-10 mV.

Cost, measured in pairs (old and new deck on the same die at the same time, since the machine's load moved from
about 13 to about 2 during this work): trim 77,132 -> 38,216 iterations over ff_hot seeds 1-30 (CPU 125 -> 71 s
on seeds 1-10); dnl 37,555 -> 32,653 iterations over the five nominal corners (157 -> 143 s), ss_cold seed 10
and ss_hot seed 23 156,640 -> 69,903 (626 -> 307 s), and about the same at ff_cold and ff_hot, where an
iteration of the new deck costs about 5-10 % more (cause not found). The dnl sweep stays the largest part of CI:
about 20 iterations at each of its 39,680 code steps are what the kit's device model asks.

## After: the 2-core run

CI on a clean clone of commit 32e2a12 with an empty HOME, under `taskset -c 0,1` (signoff ran two jobs),
2026-12-26: rc 0, core and iselda **SIGNOFF PASS** (33 of 33 spec items, 3 of 3 faults caught in each
configuration), pytest 323 passed, `make typ` green (0.04564 LSB, offset 0.21 mV, done 18.13 us, unknowns 0),
no transient operating point in any run. **97 minutes (5,823 s) and 11,364 CPU seconds**, against 96 minutes
and 11,267 CPU seconds before this round (design review H5) and the 60 minutes and 5,600 CPU seconds asked:
not met. `make typ`, the machine's speed mark, took 2 min 17 s for a 22.5 us run, against 1 min 37 s for the
31.5 us run of the review's 2-core CI: this run's machine was about 1.4 to 1.8 times slower a run, so the
same CI there would take roughly 6,500 to 8,000 CPU seconds (an estimate from that one mark).

The run's own cost table (`make cost`, core-seconds a bench, two jobs):

| bench or check | runs (with posts) | core-s | share |
|---|---|---|---|
| dnl | 310 | 4,868 | 44.2 % |
| full | 42 | 2,632 | 23.9 % |
| trim | 150 | 1,455 | 13.2 % |
| rtlmatch | 4 | 699 | 6.4 % |
| model | 5 | 533 | 4.8 % |
| decide | 5 | 259 | 2.4 % |
| settle | 5 | 219 | 2.0 % |
| shifter | 30 | 146 | 1.3 % |
| flow (two cores, wall) | 1 | 85 | 0.8 % |
| trimstep | 35 | 36 | 0.3 % |
| faults (three) | 17 | 44 | 0.4 % |
| the rest (loop, headroom, idd, logic) | 12 | 34 | 0.3 % |
| iselda in all | 619 | 11,012 | |
| core (signoff/core.toml) | 27 | 102 | |

The cuts are real per run (doc above), but the DNL sweep, 4,868 core-seconds on its own, is 87 % of the 5,600
asked: its 155 sweeps of 255 code steps at about 20 Newton iterations a step are the floor that the kit's
device model sets (doc/attempts/ci_time.md). The row ci_time stays in signoff/pending.

## After every leaf was drawn (b29ac24)

CI (`.ci/run`) on a clean clone of b29ac24 with an empty HOME, 2026-12-26, on this machine's 8 cores (no
two-core run was made of this commit): 36.7 minutes (2,201 s) and 14,815 CPU seconds; all six configurations
SIGNOFF PASS. `make cost` of that run:

| bench or check | runs (with posts) | core-s | share |
|---|---|---|---|
| dnl | 310 | 6,859 | 47.7 % |
| full | 42 | 2,608 | 18.2 % |
| trim | 150 | 2,010 | 14.0 % |
| model | 5 | 783 | 5.4 % |
| rtlmatch | 4 | 755 | 5.3 % |
| settle | 5 | 340 | 2.4 % |
| decide | 5 | 315 | 2.2 % |
| glitch (new) | 5 | 302 | 2.1 % |
| shifter | 30 | 215 | 1.5 % |
| flow (two cores, wall) | 1 | 69 | 0.5 % |
| the rest | 67 | 111 | 0.8 % |
| iselda in all | 634 | 14,367 | |
| core, ladder, lsup, lsdn, bias | 27, 15, 17, 12, 10 | 65, 36, 25, 23, 19 | |

Eight jobs at once make each run dearer than two do, so these core-seconds are not those of the two-core run
above. The same runs side by side on two cores each (`taskset`, `signoff sim ... -j 2`, 741e6cf and b29ac24 at
once, 2026-12-26): dnl at ss_hot, nominal and seeds 1-2, 17.0 / 17.1 / 18.7 s against 23.2 / 29.8 / 25.7 s
(ngspice's analysis time: 1.49 times); trim at tt, seeds 1-4, 23 s against 39 s (1.7 times); settle at tt and
ss_hot 30 / 32 s against 43 / 44 s (1.4 times). At those ratios a two-core CI of b29ac24 would take about
15,500-17,000 CPU seconds and 130-145 minutes. A two-core CI of 1a0b9bc (the same sources and docs;
`taskset -c 0,1 bash .ci/run`, clean clone, empty HOME, 2026-12-26) was then run: rc 0, all six configurations
SIGNOFF PASS, 107.7 minutes (6,462 s: `make test` 105 min 43 s, `make typ` 1 min 59 s) and 12,628 CPU seconds;
within the 120 minutes a CI machine allows, over the cost issue's 11,364 CPU seconds and 97 minutes (ci_time,
signoff/pending).

Where it comes from (the dnl deck at ss_hot, one run on two cores each): every leaf from its schematic 23.0 s
against 23.2 s extracted, so the extraction is not the cause; the old bias schematic in place of the one
whose matched devices are their drawn instances 22.4 s; Magic's fingers merged back into the schematic's
multi-finger devices and the shorted dummies dropped 25.7 s (no gain; not kept). The ladder's drivers are the
cause: the hold nodes (design review G10) take about 30 % more Newton iterations in the DC sweep than the two
inverters a gate before them (a NAND latch a bit had taken three times; doc/failures.md 58), and the
whole-circuit transients carry the same devices. A hold node floats while both of its devices are off, and in
the DC sweep's iterations it does so between the shifter's latch node and line: with an ideal 1 Mohm from each
hold node to the line it follows at rest (XGH_k to B_kB, XGL_k to B_k; no current at rest) the same deck took
18.7 s (a bench-side test, not a circuit: a weak always-on path of drawn devices, sized against the hold's
~1-2.5 ns and drawn in the ladder, is the next step). Not yet cut.
