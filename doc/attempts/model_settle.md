# Row model_settle: three attempts that missed it, and the fourth that met it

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

## Attempt 2: one pole at the gain-bandwidth product (the model committed until attempt 4)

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

## Attempt 4: the Miller amplifier's equations, each part measured (met at the five corners)

The model (model/iselda_rnm.sv) now writes the buffer's step as its equations, and bench `model`
(iselda/model.py) measures each part in a block run of the extracted core at the corner (params.txt of each
run says what each parameter was measured from):
- the ladder level reaches the buffer TD_UP / TD_DN after the code edge (ladder run: the code path as
  bench/settle.sp drives it, loaded by the core as the follower; code edge at the logic input to the ladder
  level's half-way point);
- the first stage's current, limited to SLEW_UP / SLEW_DN each way, integrates on the Miller integrator (the
  voltage across Cc, OUT less Cc's other plate found by its nets, referred to OUT by the ratio of the two
  changes between the settled levels; its 20-80 % slope in block run B);
- OUT leads the integrator by LEAD_UP / LEAD_DN x that current (OUT's mean lead over the integrator while it
  slews, over the slope: the current through Rz less 1/gm2, net of the output node's lag);
- the current follows 2 pi GBW x the pair's input with the loop's second pole P2_UP / P2_DN (the time constant
  of least squares between the integrator's slope and that equation fed with block run B's own INP - OUT,
  over the 15 ns of the arrival);
- while OUT rises, the pair's tail follows it and its charge current lifts the ladder level by KICK x the
  current (ladder run: the level's rise above its final value over OUT's slope, 30-70 % of the step).

What the parts showed (outside signoff, before the model was written in SystemVerilog: Python copies of the
equations on the waveforms of bench model's runs at the five corners, nominal, and of block run B run again
with the integrator's nodes saved; the ladder's delay and kick read there from bench/settle.sp's own VLAD):
- The measured lead alone (OUT 1.0 to 3.7 ns ahead of the integrator) made the model slower than the
  transistors at every corner (worst 41 %): a lead without a lag gives the closed loop a slow doublet, and
  the transistors show none. The loop's phase at the crossover is 34 to 61 deg below that of an integrator
  with the zero that |T|'s lift implies (block run A), and the integrator's slope keeps flowing after
  INP - OUT has almost vanished (tt, falling: half the slew current 25 ns after the edge with 15 mV of
  input): the current lags its input by 1.1 to 1.55 ns rising and 2.7 to 3.1 ns falling (while OUT falls the
  pair's other half is off and the mirror's node drops from 0.83 to 0.51 V at tt; it recharges on the
  arrival).
- The ladder level does not stay put while the buffer slews: it rises 37 mV above its final value during
  the rising slew at tt (13 mV below it while falling), the tail's charge current through the ladder's
  resistance. Without it in the model the rising arrival came 3 to 7 ns late at every corner; with it on the
  falling edge too, tt's fall came 5.0 ns early and ff_hot's 4.8 ns late (12.5 and 14.0 %). The model
  applies it while the current is positive (OUT rising), where the tail follows OUT.
- Tried on the way and not kept (each measured, none typed in): the integrator's head start on a falling
  step (the tail's discharge; ff_hot's fall 35.9 ns, but tt's 9.2 %), the output's lead over 60-90 % of the step
  instead of 20-80 % (worst 14.6 % at ff_hot), the ladder's delay to 10 % of its step instead of 50 % (worst
  12.0 % at ff_cold, tt 4.4 %), a lag window of 8 to 25 ns instead of 15 ns (the worst corner within 1 %).

Run: `make model` (`signoff sim signoff/iselda.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
--out build/signoff/model`) on commit e7a221a, nominal, extracted core, 2026-12-26; 9 min 11 s on two jobs
(about 3.2 min of one core a corner, of which 1.6 min bench/settle.sp's transistor step):

| corner | TD up / dn ns | SLEW up / dn V/us | GBW MHz | P2 up / dn MHz | LEAD up / dn ns | KICK ns | model rise / fall ns | transistors rise / fall ns | settle_err_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.76 / 2.77 | 38.46 / 46.99 | 40.47 | 127.3 / 55.8 | 1.98 / 2.93 | 0.97 | 43.87 / 38.83 | 44.14 / 39.58 | 1.91 |
| ss_cold | 3.26 / 3.11 | 34.73 / 42.45 | 42.16 | 144.7 / 56.8 | 2.91 / 3.75 | 0.97 | 51.15 / 46.70 | 51.15 / 45.00 | 3.77 |
| ss_hot | 3.80 / 3.74 | 34.73 / 41.19 | 30.31 | 117.9 / 51.3 | 2.55 / 3.65 | 1.05 | 55.27 / 52.21 | 54.83 / 51.02 | 2.33 |
| ff_cold | 2.14 / 2.14 | 42.93 / 54.07 | 53.79 | 127.3 / 58.9 | 1.45 / 2.32 | 0.89 | 32.93 / 31.86 | 37.28 / 30.61 | 11.68 |
| ff_hot | 2.50 / 2.60 | 43.07 / 52.15 | 38.68 | 102.7 / 52.2 | 1.02 / 2.14 | 0.96 | 40.48 / 38.49 | 36.10 / 34.37 | 12.12 |

Met at the five corners (limit 15 %); within the aim of 5 % at tt, ss_cold and ss_hot, not at ff_cold
(model rise 4.4 ns early) and ff_hot (4.4 ns late rising, 4.1 ns late falling). At the fast corners the
transistors' arrival rings at a period of 6 to 8 ns (ff_cold: +3 mV, -4.5 mV about the band's edge), a mode
faster than the model's second pole; the band's last exit then moves by a few ns with millivolts of ringing,
in either direction.
