# Row model_settle: three attempts

The locked row model_settle asks the real-number model (model/iselda_rnm.sv) to settle bench/settle.sp's
full-scale step within 15 % of the transistors (settle_err_pct = the larger over rise and fall of
|model - transistors| / transistors x 100), at every corner. The transistor figures are bench/settle.sp's own
(the whole macro, iselda_core extracted by Magic, capacitance only; the other leaves schematic), run inside
bench `model` (iselda/model.py); the model's parameters come from block runs of the extracted core in the
same run. All runs below are nominal (no mismatch seed), on 2026-12-25, on branch `model`. The commits that
attempts 1 and 2 name (c580cb0, 75ef851) were made on that branch in a session whose work did not land: they
are not in this repository's history. Their sources went into commit 8654fc2 with attempt 2's model as
committed; `make model` on 8654fc2 (bench/settle.sp at its later 0.5 ns step, see the end) gave the "Later"
figures below to the last digit.

## Attempt 1: slew each way and one pole at the unity-gain frequency

Run: `signoff sim signoff/iselda.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out
build/signoff/model_a1` (sources of commit c580cb0; SLEW_UP/SLEW_DN the 20-80 % mean slopes of block run B,
GBW the frequency where the loop gain |T| at code 128 falls through 1). The ff_hot run of that set read the
bench source after the change of attempt 2 had been written, so its printed figure (19.65 %) is attempt 2's;
its attempt-1 figure below is the same model run again in Icarus with that run's own block data and GBW set
to its unity-gain frequency (iverilog/vvp on model/tb_rnm_settle.sv, outside signoff).

| corner | GBW (ugf) MHz | model rise / fall ns | transistors rise / fall ns | settle_err_pct |
|---|---|---|---|---|
| tt | 47.84 | 42.28 / 36.04 | 44.18 / 39.65 | 9.11 |
| ss_cold | 60.81 | 42.37 / 34.99 | 51.09 / 45.22 | 22.63 |
| ss_hot | 37.19 | 49.14 / 42.92 | 54.85 / 51.04 | 15.91 |
| ff_cold | 58.80 | 36.80 / 30.77 | 37.08 / 30.45 | 1.03 |
| ff_hot | 39.64 | 42.44 / 37.43 | 35.82 / 34.25 | 18.47 (Icarus again, see above) |

Missed at ss_cold, ss_hot and ff_hot. Finding: the loop gain is a single pole up to about a third of its
crossover (|T| x f constant within 1 %, phase -90 deg) and then lifts: the zero of Rz with Cc (Rz above
1/gm2, placed for phase margin) raises |T| near the crossover, so the unity-gain frequency lies 2 % (ff_hot)
to 44 % (ss_cold) above the dominant pole's gain-bandwidth product gm1 / (2 pi Cc). The closed loop's slow
pole follows the product, not the crossover.

## Attempt 2: one pole at the gain-bandwidth product (the model as committed)

GBW = |T(f)| x f at a tenth of the unity-gain frequency, where the phase is -90 deg +- 5 deg (checked);
no parameter added. Run: `signoff sim signoff/iselda.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
--out build/signoff/model_a2` (commit 75ef851), 8 min 51 s on two cores (about 3 min of one core a corner).

| corner | SLEW_UP / SLEW_DN V/us | GBW / ugf MHz | model rise / fall ns | transistors rise / fall ns | settle_err_pct |
|---|---|---|---|---|---|
| tt | 39.30 / 50.23 | 40.47 / 47.84 | 44.73 / 38.63 | 44.18 / 39.65 | 2.55 |
| ss_cold | 35.93 / 46.47 | 42.16 / 60.81 | 46.79 / 39.71 | 51.09 / 45.22 | 12.19 |
| ss_hot | 35.58 / 44.49 | 30.31 / 37.19 | 53.24 / 47.23 | 54.85 / 51.04 | 7.47 |
| ff_cold | 43.88 / 57.15 | 53.79 / 58.80 | 37.79 / 31.82 | 37.08 / 30.45 | 4.48 |
| ff_hot | 43.34 / 54.23 | 38.68 / 39.64 | 42.86 / 37.88 | 35.82 / 34.25 | 19.65 |

Met at four corners, missed at ff_hot (rise: the model 7.0 ns late).

## Attempt 3: the closed loop's own small-step settling (evaluated outside signoff, not adopted)

The follower's linear settling measured directly: a 10 mV step at each end of the range (1.565 -> 1.575 V
and 0.31 -> 0.30 V) on block run B's circuit (decks made from attempt 2's model_blocks.sp of each corner,
only the step source changed, run with ngspice outside signoff), the settling time to the same relative
band (2.5 mV / 1.275 V of the step) turned into a time constant each way, tau = t / ln(1.275 V / 2.5 mV);
the model's update (one pole, slew each way) evaluated with these in place of 1/(2 pi GBW), in a Python
copy of the model's update step (it reproduces the Icarus figures of attempt 2 to 0.01 ns).

| corner | small-step settling up / down ns | tau up / down ns | model rise / fall ns | settle_err_pct |
|---|---|---|---|---|
| tt | 25.52 / 27.13 | 4.09 / 4.35 | 45.39 / 40.49 | 2.7 |
| ss_cold | 30.88 / 32.45 | 4.95 / 5.20 | 51.66 / 46.03 | 1.8 |
| ss_hot | 34.82 / 39.48 | 5.58 / 6.33 | 54.69 / 52.24 | 2.4 |
| ff_cold | 19.15 / 16.49 | 3.07 / 2.64 | 38.23 / 30.51 | 3.1 |
| ff_hot | 27.42 / 21.59 | 4.40 / 3.46 | 44.08 / 35.00 | 23.1 |

Four corners within 3.1 %, ff_hot worse than attempt 2. Also evaluated the same way and not adopted: a
second pole after the integrator (p2 from the two-pole relation PM = 90 - atan(f_u/p2) at the measured
margin, or the frequency where the phase reaches -135 deg, with the pole at GBW or at the ugf): the worst
corner of each of the four variants read 19.9 to 30.7 % (ss_cold, ss_hot and tt become faster than the
transistors).

## Analysis

The transistors' step is not a slew followed by a one-pole tail:
- The slope is not constant: rising, the first 30 % moves at 60-77 V/us and the rest at 35-39 V/us; falling,
  the first 40 % drops at 200-400 V/us (the second-stage NMOS discharging the load), stalls near 50 % at
  about 20 V/us, then runs at 40-50 V/us (block run B at each corner). The 20-80 % mean slope puts the
  model's 80 % crossing within 2.0 ns of the transistors' at every corner and edge (attempt 2), so the slew is
  not what misses.
- What misses is the arrival. Where the Rz zero lifts the crossover (ss_cold 1.44x, ss_hot 1.23x, tt 1.18x
  the product) the closed loop has a slow pole-zero pair: the output reaches 99 % early and then creeps on a
  shelf of 3-17 mV for 10-15 ns (tt fall: 99.5 % at 26.2 ns, inside 2.5 mV at 39.5 ns); a 10 mV step shows
  the same shelf (0.13 of the step left at 8-10 ns, then a 6-7 ns tail at ss_hot). From the 80 % point to
  the band the transistors take 23.8 / 25.3 ns (rise / fall) at ss_cold, the model 18.4 / 17.8 ns.
- At ff_hot the zero is far out (ugf 1.02x the product) and the loop underdamped (margin 68.5 deg): the rising
  output keeps slewing at 29-38 V/us up to 97 % of the step and overshoots by 3.15 mV, so it settles 12.0 ns
  after its 80 % point, where the model's one-pole tail takes 19.3 ns (fall: 16.7 against 19.1 ns).
- One measured pole cannot be slow at ss_cold (the pair) and fast at ff_hot (the underdamped arrival) at
  once; attempts 2 and 3 each fit one side. Best figure: attempt 2, 19.65 % at ff_hot (met at the other four
  corners). A model of the arrival needs the loop's second-order behaviour with its zero (two measured
  parameters beyond GBW, for example the loop's zero and second pole from block run A's AC data) and a
  slew that acts on the Miller integrator rather than on the output; not built.

## Later: the transistors' step at a 0.5 ns largest step

bench/settle.sp, which bench `model` runs for the transistors, now sets its largest time step to 0.5 ns (it
was ngspice's default, the 0.25 ns print step), to bring CI within 30 minutes (doc/failures.md 39). The
transistors' times move by 0.03 to 0.28 ns; at ff_hot the rise reads 36.10 ns for 35.82 ns, so attempt 2's
model (42.86 ns, unchanged: its parameters come from the block runs) reads 18.72 % there (CI of 5c6a620 and `make model` on 8654fc2;
tt 2.39, ss_cold 11.75, ss_hot 7.43, ff_cold 3.95 %). The row stays missed at ff_hot.
