# ISELDA datasheet

8-bit voltage-output DAC macro with power-up offset calibration, IHP SG13G2.

## What it is

ISELDA turns an 8-bit code into a voltage between two references for the analog subsystem of a
microcontroller. An R-2R ladder of rppd units, switched by hv NMOS devices sized by bit weight, makes the
level VLAD = VREFL + CODE x (VREFH - VREFL) / 256; a two-stage Miller buffer of sg13_hv devices follows it
and drives the pin VOUT. With the references at 0.30 and 1.58 V one LSB is 5 mV and VOUT spans 0.300 to
1.575 V, into 2 pF in parallel with 20 kohm. After reset the buffer trims its own input offset: its feedback
and compensation open, both inputs sit on the mid-scale ladder level, the open-loop buffer is the comparator,
and the calibration logic iselda_cal (SystemVerilog, at VDDL) runs a successive-approximation search over a
signed 5-bit current trim DAC in the buffer's first-stage load. Then the loop closes and the ladder follows
CODE through a combinational path, with no clock.

The macro is the analog part iselda_ana (spice/iselda_ana.spice: ladder, 14 up-shifters, one down-shifter,
bias, and the drawn core iselda_core = buffer + trim DAC, layout/core.py) and the logic iselda_cal
(rtl/iselda_cal.sv). Every leaf is drawn (layout/CELL.py) and checked on its own (signoff/CELL.toml): the core
116.9 x 127.8 um (14,934 um2), the ladder 152.7 x 223.7 um (34,156 um2), the up-shifter 12.50 x 24.01 um (300 um2,
fourteen of them: 4,202 um2), the down-shifter 6.40 x 24.88 um (159 um2), the bias 52.9 x 96.9 um (5,120 um2):
58,571 um2 of leaves (their signoff runs' area figures). The macro is not assembled yet: the wires between the
leaves are estimates (spice/iselda_ana.spice).

## Key figures

From the runs named under "Figures" below (five corners unless said; the lines naming b29ac24 with every leaf
drawn and extracted, the others with the drawn core extracted and the other leaves from their schematics).

| | |
|---|---|
| resolution | 8 bits, LSB 5.00 mV with VREFH - VREFL = 1.28 V |
| output range | 0.300 .. 1.575 V (VREFL .. VREFH - 1 LSB) into 2 pF in parallel with 20 kohm |
| DNL | 0.035 LSB typical (tt, nominal); at most 0.330 LSB (30 seeds, five corners; CI of b29ac24) |
| full-scale settling to 2.5 mV | 47.2 ns rise, 39.7 ns fall typical; at most 59.1 ns (ss_hot); every leaf extracted (CI of b29ac24) |
| major-carry glitch, 127 <-> 128 | peak of \|VOUT - final\| at most 10.7 mV, area of \|VOUT - final\| over 100 ns at most 0.094 nV s (ss_hot; CI of b29ac24, five corners); nominal dice, each code bit through sg13g2_buf_1 and the logic's mux (bench glitch). The peak depends on the skew between the code bits at D7..D0 and is larger on mismatched dice and with other drivers |
| offset after calibration | -0.39 .. 0.69 mV (30 seeds, five corners, DC search); -0.19 .. 0.57 mV (logic in transient, 4 seeds; CI of b29ac24) |
| offset before calibration | sigma 1.328 mV (tt) and 1.356 mV (ff_hot) over 200 dice, 95 % upper end 1.503 mV |
| calibration time | 32 clocks of CLK (16 us at 2 MHz) from reset release |
| loop | ugf >= 33.6 MHz, phase margin >= 64.8 deg |
| analog supply current | 361 uA at tt, code 128, into 20 kohm (IBIAS and references excluded) |
| output noise (estimate) | 55.6 uV rms, 1 kHz .. 10 MHz, tt |
| PSRR from VDDA (estimate) | 64 dB at DC .. 1 MHz, tt |

## Pins

The user's pins are those of the macro as a whole; D, CAL, TRIM and CMP run between the logic and the analog
part.

| pin | block | dir | level | function |
|---|---|---|---|---|
| VDDA | iselda_ana | supply | 3.0 .. 3.6 V | analog supply (sg13_hv devices) |
| VDDL | iselda_ana, iselda_cal | supply | 1.08 .. 1.32 V | logic supply; the shifters' input side |
| VSS | both | ground | 0 V | |
| VREFH | iselda_ana | in | 1.58 V | top reference of the ladder (benches: through 1 ohm) |
| VREFL | iselda_ana | in | 0.30 V | bottom reference of the ladder (benches: through 1 ohm) |
| IBIAS | iselda_ana | in | 10 uA into the pin | bias current, sunk by an NMOS diode; every branch hangs from it (no self-biased block) |
| VOUT | iselda_ana | out | 0.300 .. 1.575 V in normal mode; **VSS to VDDA during calibration** | buffered output; FB is tied to OUT inside the macro. For about 16 us after every reset release (until DONE rises) the open-loop buffer drives the pin towards VSS or VDDA (up to 3.6 V) as each comparison decides: a load on VOUT sees a rail-to-rail swing. The macro has no mode yet that holds the pin (high impedance or a defined level) during calibration or power-down |
| CLK | iselda_cal (clk) | in | VDDL | 2 MHz calibration clock; may stop after DONE |
| RST_N | iselda_cal (rst_n) | in | VDDL | active-low reset, asynchronous assert, released through two flops; starts a calibration |
| CODE[7:0] | iselda_cal (code) | in | VDDL | the output code; reaches the ladder through a mux once DONE is high |
| DONE | iselda_cal (done) | out | VDDL | high when the calibration is over and VOUT follows CODE |
| D7..D0 | dac[7:0] -> iselda_ana | internal | VDDL | ladder code: 128 during calibration, CODE after |
| CAL | cal -> iselda_ana | internal | VDDL | 1 during calibration (the buffer a comparator, the rounding half unit on) |
| TRIM4..TRIM0 | trim[4:0] -> iselda_ana | internal | VDDL | trim code, sign-magnitude: TRIM4 the sign, TRIM3..0 the magnitude |
| CMP | iselda_ana -> cmp | internal | VDDL | comparator decision (high: VOUT above its input); the down-shifter is enabled only while CAL = 1 |

## Modes and start-up

1. **Power-up.** Ramp VDDA, VDDL, the references and IBIAS with RST_N low. In reset: CAL = 1, the ladder
   holds code 128, trim 0, DONE = 0.
2. **Calibration** (CAL = 1), from the release of RST_N: two clocks of reset synchroniser, then five decisions
   of 6 clocks each (3 us at 2 MHz; the comparator has 4 clocks, 2 us, of each through the synchroniser,
   against a decision time of at most 0.83 us at the locked corners in `decide` and 1.16 us at the crossings): the sign, then the magnitude bits 3, 2, 1, 0, MSB first. Cc and the feedback are
   open, both inputs on VLAD; CMP passes a two-flop synchroniser. A half trim unit, on while CAL = 1 and
   steered against the correction, makes the search end on the rounded code. DONE rises 32 clocks after the
   first clock edge after release (18.13 us after time 0 in `full`, reset released at 2.2 us).
   The pin VOUT is not held meanwhile: the open-loop buffer drives it towards VSS or VDDA at each decision
   (see the pin table), so a load that cannot take a rail-to-rail swing must wait for DONE.
3. **Normal mode** (CAL = 0, DONE = 1): the trim code is latched, Cc and the feedback close, and the ladder
   follows CODE through a mux (no register in the code path): a code change settles without a clock.
   A new calibration needs a reset.

![make typ](plots/typ.png)

`make typ CODES=0,255,0,128` (whole circuit with iselda_cal in d_cosim, tt, the core's schematic, nominal; run
from a copy of the work tree in /tmp/UpCase2/Main, its deck, logic and netlists as in commit 9429763, 2026-12-26;
done at 18.13 us):
VOUT during calibration swings between the rails as the comparator decides; the trim code shows each trial
bit (8, 4, 2, 1) and is 0 at the end for this nominal die; then the codes 0, 255, 0, 128. Settled errors
0.024, 0.032, 0.024, 0.046 LSB, offset 0.21 mV at code 128, unknowns 0.

## Operating conditions

The five locked corners (signoff/iselda.limits.toml). References 0.30 / 1.58 V and IBIAS 10 uA are bench
sources, the same at every corner; load 2 pF || 20 kohm.

| corner | MOS | res, cap, hbt | VDDA | VDDL | temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 1.2 V | 27 C |
| ss_cold | ss | wcs | 3.0 V | 1.08 V | -40 C |
| ss_hot | ss | wcs | 3.0 V | 1.08 V | 105 C |
| ff_cold | ff | bcs | 3.6 V | 1.32 V | -40 C |
| ff_hot | ff | bcs | 3.6 V | 1.32 V | 105 C |

Six crossings beyond these (slow and cold at 3.6 V; fast and hot at 3.0 V; slow MOS with fast passives and the
reverse, both temperature ends) ran each block's shortest bench once: every row held (doc/crossings.md).

## Figures

**This round: every leaf drawn (CI of b29ac24).** `.ci/run` on a clean clone of commit b29ac24 with an empty
HOME, 2026-12-26, 8 cores, 36.7 minutes: every configuration SIGNOFF PASS. View: every leaf drawn and simulated
extracted (Magic, capacitance only; the core with its n-wells' junctions); the wires between the leaves the
estimates of spice/iselda_ana.spice; the kit's logic cells of the benches' code path from their SPICE netlists.
Each line is signoff's own (worst, where, spread over the corners and seeds the row takes), from the run's
report.json; the tables further down are the earlier runs (the leaves other than the core then from their
schematics) with their typical columns, kept as they were made.

**iselda** (PASS)

| row | result (worst, where; spread) |
|---|---|
| settle_rise | 59.0848 ns (at most 100) at ss_hot; 5 values from 36.627 to 59.085 |
| settle_fall | 52.0291 ns (at most 100) at ss_hot; 5 values from 29.863 to 52.029 |
| ugf | 33.73063 MHz (at least 25) at ss_hot; 2 values from 33.731 to 58.98 |
| pm | 65.2887 deg (at least 55) at ff_cold; 5 values from 65.289 to 78.511 |
| offset | 0.693522 mV (at least -2, at most 2) at ff_hot sample 4; 150 values from -0.38831 to 0.69352 |
| dnl | 0.32988 LSB (at most 0.5) at ss_hot sample 15; 150 values from 0.03697 to 0.32988 |
| trim_step | 0.9695059 mV (at most 1.2) at ss_hot; 5 values from 0.79459 to 0.96951 |
| idd | 361.3694 uA (at most 500) at tt |
| load_triode | 184.137 mV (at least 0) at ss_cold; 5 values from 184.14 to 386.69 |
| input_range | 184.137 mV (at least 0) at ss_cold; 5 values from 184.14 to 987.88 |
| function_tt | 0.10062 LSB (at most 1) at tt sample 4; 4 values from 0.0262 to 0.10062 |
| function | 0.17662 LSB (at most 1) at ff_hot sample 1; 20 values from 0.0262 to 0.17662 |
| offset_full | 0.5708382 mV (at least -2, at most 2) at ss_hot sample 1; 20 values from -0.19414 to 0.57084 |
| model_settle | 13.11 % (at most 15) at ff_hot; 5 values from 5.305 to 13.11 |
| logic_bench | 0 (at most 0) at tt |
| logic_reset | 0 (at most 0) at tt |
| flow_violations | 0 (at most 0) at tt |
| flow_setup | 11.3375 ns (at least 0) at tt |
| flow_hold | 0.1172 ns (at least 0) at tt |
| decide_time | 834.3837 ns (at most 2000) at ff_cold; 5 values from 345.11 to 834.38 |
| decide_against | 330.3579 ns (at most 2000) at ff_cold; 5 values from 0 to 330.36 |
| decide_wrong | 0 (at most 0) at tt; 5 values from 0 to 0 |
| glitch_peak | 10.68494 mV (at most 20) at ss_hot; 5 values from 9.4139 to 10.685 |
| glitch_impulse | 0.09446339 nV s (at most 0.1) at ss_hot; 5 values from 0.057055 to 0.094463 |
| stage2_triode | 28.4908 mV (at least 0) at ss_hot; 5 values from 28.491 to 50.314 |
| full_unknowns | 0 (at most 0) at tt sample 1; 20 values from 0 to 0 |
| rtl_search_match | 0 (at most 0) at tt sample 1; 4 values from 0 to 0 |
| function_nominal | 0.04564 LSB (at most 1) at tt |
| dnl_systematic | 0.08125 LSB (at most 0.1) at ff_hot; 5 values from 0.0353 to 0.08125 |
| shifter_flips | 1 (at least 1) at tt vdd=3.0 vddl=1.08; 20 values from 1 to 1 |
| shifter_worst_pair | 1 (at least 1) at ss_cold vdd=3.6 sample 1; 10 values from 1 to 1 |
| shift_drive_rise | 4.582582 ns (at most 8) at ss_hot vdd=3.0 vddl=1.08; 20 values from 1.8318 to 4.5826 |
| shift_drive_fall | 4.421037 ns (at most 8) at ss_hot vdd=3.0 vddl=1.08; 20 values from 1.7437 to 4.421 |
| trim_drift | 0.914953 mV (at least -2, at most 2) at ss_cold sample 11; 150 values from -0.56023 to 0.91495 |
| trim_step_seeds | 1.158224 mV (at most 1.2) at ss_hot sample 19; 30 values from 0.9604 to 1.1582 |
| fault decide_window_short | caught by spec:logic_bench: 36 (at most 0) at tt |
| fault keep_inverted | caught by spec:logic_bench: 56 (at most 0) at tt |
| fault trim_unit_length_halved | caught by spec:trim_step: 1.968857 mV (at most 1.2) at ss_cold; 5 values from 1.6481 to 1.9689, 5 outside |

**core** (PASS)

| row | result (worst, where; spread) |
|---|---|
| pm | 64.784 deg (at least 55) at ff_cold; 5 values from 64.784 to 78.485 |
| corners | tt, ss_cold, ss_hot, ff_cold, ff_hot |
| fault trim_row_no_ties | the command exited with 2 and printed 'violations: lu_b' |
| fault well_gap_narrowed | the command exited with 2 and printed 'violations: nw_b1' |
| fault scc_gate_on_cal | caught by spec:pm: -60.9814 deg (at least 55) at ss_cold; 5 values from -60.981 to -57.693, 5 outside |

**ladder** (PASS)

| row | result (worst, where; spread) |
|---|---|
| ladder_dnl | 0.06117 LSB (at most 0.1) at ff_hot; 5 values from 0.03462 to 0.06117 |
| corners | tt, ss_cold, ss_hot, ff_cold, ff_hot |

**lsup** (PASS)

| row | result (worst, where; spread) |
|---|---|
| lsup_delay | 3.966465 ns (at most 6) at ss_hot vdd=3.0 vddl=1.08; 10 values from 1.7341 to 3.9665 |
| corners | tt, ss_cold, ss_hot, ff_cold, ff_hot |

**lsdn** (PASS)

| row | result (worst, where; spread) |
|---|---|
| lsdn_delay | 0.8764904 ns (at most 20) at ss_cold; 5 values from 0.37718 to 0.87649 |
| corners | tt, ss_cold, ss_hot, ff_cold, ff_hot |

**bias** (PASS)

| row | result (worst, where; spread) |
|---|---|
| vbp_ratio | 1.037199 (at least 0.95, at most 1.05) at ff_cold; 5 values from 1.0186 to 1.0372 |
| branch_ua | 32.23549 uA (at most 40) at ff_cold; 5 values from 31.337 to 32.235 |
| corners | tt, ss_cold, ss_hot, ff_cold, ff_hot |


**Runs.** Three sources, each named in the last column:
- **CI**: the CI run of commit 39b4383 (`.ci/run`: pytest, then `signoff run` on signoff/core.toml and
  signoff/iselda.toml, then `make typ`; clean clone, empty HOME, 2026-12-26, 43.2 minutes; README "Results").
  Worst and spread over the five corners. Its settling figures, like the DS run's, are bench/settle.sp at a 0.5 ns largest step
  (doc/failures.md 39).
- **DS**: `make datasheet` (doc/datasheet.toml, run folders in build/signoff/datasheet/SET) on the sources of
  commit 72fe1f6 (the README edited meanwhile, no source), 2026-12-26, two cores, 26.8 minutes beside other
  runs. The typical column: tt, nominal unless seeds are named. Sets: dnl (tt, nominal and seeds 1-2), settle
  (tt, ss_hot), loop (five corners), trimstep (tt, ss_hot, ff_cold, and ss_hot over seeds 1-30 for row
  trim_step_seeds), trim (tt, seeds 1-30), estimates (noise, psrr at tt), typical (headroom, idd, decide,
  shifter, full at tt, nominal).
- **mc**: `make mc SEEDS=30` and `make corners` (doc/runs/mc.md, doc/runs/corners.md), made on 2026-12-25
  before this round's changes (the core's VDDA row not yet moved, the schematic's pair and mirror
  multi-finger) and not run again.

**View.** "ext." = the drawn core iselda_core extracted (Magic, capacitance only), every other leaf (ladder,
shifters, bias) from its schematic with estimated wire loads (kit `cparasitic`) and kit devices; signoff marks
such a row "met on the schematic", since not every leaf is drawn. "sch." = every leaf from its schematic.
"RTL" = Icarus on rtl/iselda_cal.sv. "30 seeds" = mismatch seeds 1-30 at each named corner.

### Locked rows (signoff/iselda.limits.toml)

| row | limit | typical (tt) | worst | corner of the worst | view | runs |
|---|---|---|---|---|---|---|
| settle_rise: 0 -> 255 within 2.5 mV | <= 100 ns | 44.1 ns | 54.8 ns | ss_hot | ext. | CI (five corners, nominal: 36.1 .. 54.8 ns); DS settle (tt 44.1, ss_hot 54.8 ns) |
| settle_fall: 255 -> 0 within 2.5 mV | <= 100 ns | 39.6 ns | 51.0 ns | ss_hot | ext. | CI (30.6 .. 51.0 ns); DS settle |
| ugf (held at ss_cold, ss_hot) | >= 25 MHz | 46.2 MHz | 33.6 MHz | ss_hot | ext. | CI (33.6 .. 58.8 MHz); DS loop (five corners) |
| pm, least of codes 0/128/255 | >= 55 deg | 72.4 deg | 64.8 deg | ff_cold | ext. | CI (64.8 .. 78.5 deg), also signoff/core.toml; DS loop |
| offset after the DC search, code 128 | +-2 mV | -0.19 .. 0.55 mV (30 seeds) | 0.70 mV | ff_hot, seed 25 | ext. | CI (five corners, 30 seeds: -0.38 .. 0.70 mV); DS trim |
| dnl, all 256 codes | <= 0.5 LSB | 0.093, 0.152 LSB (seeds 1, 2) | 0.327 LSB | ff_hot, seed 23 | ext. | CI (five corners, 30 seeds: 0.036 .. 0.327 LSB); DS dnl |
| trim_step | <= 1.2 mV | 0.877 mV | 0.969 mV | ss_hot | ext. | CI (0.795 .. 0.969 mV); DS trimstep |
| idd, code 128 into 20 kohm | <= 500 uA | 361.4 uA | 361.4 uA | tt (the row's only corner) | ext. | CI; DS typical |
| load_triode | >= 0 mV | 387 mV | 184 mV | ss_cold | ext. | CI (184 .. 387 mV); DS typical |
| input_range (top code) | >= 0 mV | 577 mV | 184 mV | ss_cold | ext. | CI (184 .. 988 mV); DS typical |
| function_tt: whole circuit with its logic | <= 1 LSB | 0.046 LSB (nominal) | 0.117 LSB | tt, seed 4 | ext. | CI (tt, seeds 1-4: 0.035 .. 0.117 LSB); DS typical (nominal) |
| function: at every corner | <= 1 LSB | 0.046 LSB | 0.158 LSB | ff_hot, seed 3 | ext. | CI (five corners, seeds 1-4: 0.021 .. 0.158 LSB); mc (before this round): 0.235 LSB (ss_hot, seed 23) over 30 seeds |
| offset_full: after the logic's calibration | +-2 mV | 0.21 mV (nominal) | 0.60 mV | ss_hot, seed 3 | ext. | CI (-0.27 .. 0.60 mV); mc (before this round): -0.35 .. 0.68 mV over 30 seeds |
| model_settle: the model's full-scale settling against the transistors' | <= 15 % | 1.86 % | 12.02 % | ff_hot | model against ext. | CI (five corners, nominal: 1.86 .. 12.02 %); `make model` on bd7d60b the same ("Real-number model") |
| logic_bench: iselda_cal around the model | 0 | 0 | 0 | - | model + RTL | CI (`logic`, model parameters from the tt block runs of the extracted core, decision time the longest of the five corners' decision runs, 863.7 ns) |
| logic_reset | 0 | 0 | 0 | - | RTL | CI (`logic`, Icarus) |
| flow_violations: routing DRC, antenna, slew, capacitance, fanout | 0 | 0 | 0 | - | routed logic | CI (`flow`) |
| flow_setup (slow/fast Liberty, 5 % derate) | >= 0 ns | - | 11.322 ns | slow (fast 11.605 ns) | routed logic | CI (`flow`) |
| flow_hold | >= 0 ns | - | 0.118 ns | fast (slow 0.354 ns) | routed logic | CI (`flow`) |
| settle_rise_70, settle_fall_70 (stretch) | <= 70 ns | 44.1 / 39.6 ns | 54.8 / 51.0 ns | ss_hot | ext. | as settle: met |
| offset_1mv (stretch) | +-1 mV | as offset | 0.70 mV | ff_hot, seed 25 | ext. | as offset: met |
| offset_pretrim_sigma (reported) | - | 1.379 mV (30 seeds) | 1.398 mV | sigma of 30 seeds a corner | ext. | CI (1.34 .. 1.40 mV); DS trim; 200 dice: 1.328 mV (tt), 1.356 mV (ff_hot), 95 % upper end 1.503 mV (`make spread`, doc/runs/spread.md) |

The drawn core's own configuration (signoff/core.toml, CI): DRC no violation, LVS matched (64 devices, 19
ports), pm 64.8 .. 78.5 deg at the five corners extracted, three planted faults caught; the project's own rule
counts (`make rules`: LU.b, wide-metal spacing, NW.b1 between wells on different nets) all 0. The kit's DRC
deck does not check NW.b1 between the pair's TAIL well and the VDDA well (it joins them through M5's active):
signoff/pending, row core_nw_b1_kit_deck.

### The project's own rows (signoff/iselda.toml)

| row | limit | typical (tt) | worst | corner of the worst | view | runs |
|---|---|---|---|---|---|---|
| decide_time (R1, F2) | <= 2000 ns | 460 ns | 828 ns | ff_cold | ext. | CI (five corners); DS typical |
| decide_against (F2) | <= 2000 ns | 0 ns (never flipped) | 280 ns | ff_cold | ext. | CI; DS typical |
| decide_wrong (F2) | 0 | 0 | 0 | - | ext. | CI; DS typical |
| stage2_triode (F3) | >= 0 mV | 42.6 mV | 28.5 mV | ss_hot | ext. | CI; DS typical |
| full_unknowns (R9) | 0 | 0 | 0 | - | ext. | CI (five corners, seeds 1-4); mc (155 runs, before this round) |
| rtl_search_match (R2, F4) | 0 | 0 | 0 | tt and ss_cold, seeds 1-2 | ext. | CI (seeds 1 and 2 are two distinct dice: doc/failures.md 29) |
| function_nominal | <= 1 LSB | 0.046 LSB | 0.154 LSB | ff_hot (make corners, before this round) | ext. | CI (tt); DS typical; mc (make corners) |
| dnl_systematic (R10) | <= 0.1 LSB | 0.035 LSB | 0.081 LSB | ff_hot | ext. | CI (five corners, nominal); DS dnl |
| shifter_flips (C2) | 1 | 1 | 1 | - | sch. | CI (five corners x VDDA 3.0/3.6 V x VDDL 1.08/1.32 V); DS typical (tt, the four pairs) |
| shifter_worst_pair (C2) | 1 | - | 1 | ss_cold, VDDA 3.6 V, VDDL 1.08 V, 10 seeds | sch. | CI |
| shift_drive_rise (R6) | <= 8 ns | 1.55 .. 1.99 ns | 2.73 ns | ss_hot, 3.0 V, 1.08 V | sch. | CI; DS typical (tt, the four supply pairs) |
| shift_drive_fall (R6) | <= 8 ns | 1.48 .. 1.89 ns | 2.60 ns | ss_hot, 3.0 V, 1.08 V | sch. | CI; DS typical |
| trim_drift (C3): trim found at the corner, read at the far temperature end | +-2 mV | -0.16 .. 0.69 mV (30 seeds) | 0.90 mV | ss_cold, seed 4 | ext. | CI (five corners, 30 seeds: -0.59 .. 0.90 mV); DS trim |
| trim_step_seeds (G8): largest trim step over mismatch | <= 1.2 mV | - | 1.065 mV | ss_hot, seed 8 | ext. | CI (ss_hot, 30 seeds: 0.942 .. 1.065 mV); DS trimstep the same |

## Curves

Each plot is drawn by iselda/plots.py from the run folders of `make datasheet`; its title names the bench,
corner, seeds and the core's view.

![transfer, DNL and INL](plots/transfer_dnl.png)

Transfer, DNL and INL (endpoint fit) over the 256 codes: bench `dnl`, tt, extracted core, nominal and
mismatch seed 1 (DS dnl). Nominal: |DNL| 0.035 LSB, |INL| 0.093 LSB; seed 1: 0.093 / 0.124 LSB, its largest
steps at the 63/64 and 191/192 carries. Seed 2 (run, not drawn): 0.152 LSB at the 127/128 carry.

![full-scale step](plots/settle.png)

The full-scale step both ways, VOUT and the ladder level VLAD, from the code edge at the logic input (the code
passes the kit buffer and the logic's mux): bench `settle`, tt and ss_hot, extracted core, nominal (DS
settle). Within 2.5 mV after 44.1 / 39.6 ns (tt) and 54.8 / 51.0 ns (ss_hot), rise / fall.

![loop gain](plots/loop_bode.png)

Loop gain T of the follower (broken between OUT and FB for AC, 2 pF || 20 kohm, input through 10 kohm): bench
`loop`, five corners, extracted core, nominal (DS loop). Each corner is drawn at the code of its least margin
(code 255 at all five), with its unity-gain frequency and margin marked: tt 72.4 deg at 46.9 MHz, ss_cold
72.6 deg at 58.9 MHz, ss_hot 78.5 deg at 36.2 MHz, ff_cold 64.8 deg at 57.9 MHz, ff_hot 66.8 deg at 39.1 MHz.
The row ugf is the least over the codes (33.6 MHz at ss_hot, code 0). Loop gain at 10 Hz: 70 to 73 dB at
code 255, 53 to 68 dB at code 0 (least at ss_hot), where the second-stage NMOS has 0.30 V across it.

![trim step](plots/trimstep.png)

The trim DAC, input-referred, closed loop at code 128, trim -15..+15: bench `trimstep`, tt, ss_hot and
ff_cold, extracted core, nominal (DS trimstep). Largest step 0.877 / 0.969 / 0.795 mV; reach +-13.1 /
+-14.5 / +-11.9 mV; monotonic at all three.

![offset histograms](plots/offset_hist.png)

Offset at code 128 before trim and after the DC search in the logic's order: bench `trim`, tt, extracted
core, mismatch seeds 1-30 (DS trim): before, sigma 1.38 mV (-3.04 .. 2.51 mV); after, -0.19 .. 0.55 mV. Over 200
dice the sigma reads 1.328 mV at tt (doc/runs/spread.md).

![layout](plots/core_layout.png)

The drawn core iselda_core (layout/core.py, 116.9 um x 127.8 um): input pair ABBA over BAAB with dummies in
the tail's n-well, 2.20 um from the VDDA n-well,
mirror D A B B A D, trim units in one row under one gate bar with dummies, Rz and Cc beside the output.

## Noise and PSRR (estimates)

![noise and PSRR](plots/noise_psrr.png)

Both are small-signal estimates at tt from the whole macro at code 128 in normal mode, extracted core, nominal
(DS estimates: benches `noise` and `psrr`, doc/datasheet.toml). ngspice's devices are silent in transient and
it has no periodic noise analysis, so no figure here comes from a clocked or a transient run; the calibration
clock may stop after DONE, and these are the settled output's figures.

| figure | value | bench |
|---|---|---|
| output noise, 1 kHz .. 10 MHz | 55.6 uV rms | `noise`, `.noise` estimate at tt |
| output noise density at 1 kHz | 143 nV/sqrt(Hz) | `noise`, `.noise` estimate at tt |
| output noise density at 100 kHz | 21.3 nV/sqrt(Hz) | `noise`, `.noise` estimate at tt |
| PSRR, VDDA to VOUT, DC (1 Hz) | 64.0 dB | `psrr`, AC estimate at tt |
| PSRR at 10 kHz | 64.0 dB | `psrr`, AC estimate at tt |
| PSRR at 1 MHz | 63.7 dB | `psrr`, AC estimate at tt |

**What the noise figure covers.** Every noisy element of the macro at that operating point: the buffer and
the trim DAC's units (flicker and thermal noise of the PSP devices), the bias mirror, and the ladder's rppd
units and on switches as the buffer's source impedance; plus the bench's 20 kohm load, the 1 ohm reference
resistors and the bias source's 10 Mohm. The references' own noise is not in it (ideal bench sources), nor the
logic's. Before trusting it, the deck checks its two kinds of source on side circuits: one ladder unit (rppd
3.5 um x 86 um, 6.39 kohm) gives a noise density squared equal to 4kTR (ratio 1.000), and the ladder's largest
switch (sg13_hv_nmos 128 um / 0.45 um) fully on at VREFH gives 1.01 x 4kT Ron (Ron 26.3 ohm): on this kit the
hv NMOS switch makes its thermal noise and does not read negative, so the ladder's switches count as they
should. The ladder's output resistance is about one unit, whose thermal noise alone is sqrt(4kT x 6.39
kohm) = 10.3 nV/sqrt(Hz); the rest is the buffer's and the bias's, with flicker noise rising below about
100 kHz (no breakdown by device was printed).

**What sets the PSRR.** The core alone, fed from an ideal input, rejects VDDA by about 125 dB at DC (a check
on the schematic outside the benches); in the macro the ladder's output VLAD carries the supply itself at
64.0 dB (`psrr` prints psrr_vlad_dc_db): the switches' gates are driven to VDDA, so their Ron, and with it
VLAD, follows the supply. The buffer passes that on at unity gain.

## Real-number model

model/iselda_rnm.sv is the macro's real-number model for a user's logic simulation (SystemVerilog, run here on
Icarus 13.0), written as the Miller buffer's equations: the ladder level VREFL + CODE x (VREFH - VREFL) / 256
reaches the buffer TD_UP / TD_DN after the code edge; the first stage's current follows 2 pi GBW x the pair's
input through the loop's second pole P2_UP / P2_DN, is limited to SLEW_UP / SLEW_DN each way and charges the
Miller integrator; the output leads the integrator by LEAD_UP / LEAD_DN x that current (the zero of Rz less
1/gm2); while the output rises, the tail's charge lifts the ladder level by KICK x the current; the input
offset OFFSET and the trim step STEP, the trim code counted as rtl/iselda_cal.sv counts it. In calibration the
open-loop buffer is the comparator: it trips at the circuit's comparator-mode offset TRIP (not the follower's
OFFSET) and crosses mid-supply DECIDE after a change from the opposite rail, the time the transistors'
comparator takes. Its parameters are never typed in: bench `model` (iselda/model.py) measures each in a block
run of the transistors at the corner (the core extracted), says in params.txt what it was measured from, and
writes them into params.svh, which a bench includes (`iselda_rnm `ISELDA_RNM_PARAMS u (...)`). `make model` runs
it at the five corners; `python3 -m iselda.model params OUTDIR` makes the typical set from the extracted core,
with DECIDE the longest of the five corners' decision runs (what `make logic` uses: 863.7 ns, ss_hot).

The parameters that bench `model` measured (`make model` on commit bd7d60b, five corners, nominal, extracted
core, 2026-12-26), and the model's full-scale settling against the transistors' in the same run (row
model_settle: |model - transistors| / transistors, the larger of rise and fall; doc/attempts/model_settle.md,
attempt 4):

| corner | TD up / dn ns | SLEW up / dn V/us | GBW MHz | P2 up / dn MHz | LEAD up / dn ns | KICK ns | OFFSET / TRIP mV | STEP mV | DECIDE ns | model rise / fall ns | transistors rise / fall ns | settle_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.76 / 2.77 | 38.47 / 46.98 | 40.47 | 127.3 / 55.8 | 1.98 / 2.93 | 0.97 | 0.210 / 0.046 | 0.875 | 444.5 | 43.86 / 38.83 | 44.12 / 39.57 | 1.86 |
| ss_cold | 3.26 / 3.12 | 34.75 / 42.44 | 42.16 | 144.7 / 56.8 | 2.91 / 3.75 | 0.97 | 0.246 / 0.157 | 0.928 | 409.5 | 51.13 / 46.70 | 51.14 / 45.00 | 3.79 |
| ss_hot | 3.80 / 3.74 | 34.74 / 41.18 | 30.31 | 117.9 / 51.3 | 2.55 / 3.65 | 1.06 | 0.516 / 0.361 | 0.967 | 863.7 | 55.25 / 52.22 | 54.81 / 51.02 | 2.35 |
| ff_cold | 2.14 / 2.14 | 42.94 / 54.06 | 53.79 | 127.3 / 58.9 | 1.45 / 2.32 | 0.89 | -0.052 / -0.260 | 0.792 | 811.0 | 32.91 / 31.87 | 37.28 / 30.62 | 11.72 |
| ff_hot | 2.50 / 2.60 | 43.08 / 52.15 | 38.68 | 102.7 / 52.2 | 1.02 / 2.14 | 0.96 | 0.152 / -0.139 | 0.820 | 720.4 | 40.49 / 38.50 | 36.14 / 34.38 | 12.02 |

Met at the five corners (limit 15 %); within 4 % at tt and the slow corners. At the fast corners the
transistors' arrival rings with a period of 6 to 8 ns, a mode faster than the model's second pole, and the
band's last exit moves by a few ns with millivolts of ringing: the model is 4.4 ns early rising at ff_cold
and 4.1 to 4.4 ns late at ff_hot. A user's settling time from the model is within 12 % of the transistors'.

Records on the model (too long for CI):

![model calibration](plots/cal_residual.png)

`make calibration SIGMA_MV=1.503` (doc/runs/calibration.md; the sources of bd7d60b, 2026-12-26): at tt and at
ff_hot, 1,000 offsets drawn with seed 2026 from the mean of the pre-trim offsets that bench `trim` measured on
30 mismatch seeds (extracted core) and the sigma 1.503 mV, the upper end of the 95 % interval of the sigma on
200 dice (doc/runs/spread.md), each calibrated by iselda_cal on the model with that corner's parameters. The
model's residual against the trim bench's 30 seeds (mean / least / largest): tt +0.158 / -0.273 / +0.600 mV
against +0.190 / -0.188 / +0.552 mV; ff_hot +0.304 / -0.119 / +0.701 mV against +0.320 / -0.083 / +0.701 mV:
within 0.1 mV at both corners. None beyond 1 mV; every latched code the rounded one.

![model transfer](plots/model_transfer.png)

`make transfer` (doc/runs/transfer.md, on the parameters of `make model` above): after its calibration the
model steps through the 256 codes at each corner; the settled error from the ideal level is the residual
offset, 0.011 to 0.103 LSB (ss_hot); full-scale settling 31.9 to 55.3 ns. The model's ladder is ideal, so its
DNL and INL are zero by construction: the transistors' are under "Curves".

## Calibration logic

rtl/iselda_cal.sv (16 flip-flops) is checked by its bench around the model (tests/logic/tb_iselda_cal.sv,
`make logic`, row logic_bench): comparator offsets of 0 to +-40 trim steps, beyond the trim range both ways,
each calibration ending on the rounded code and the follower's residual as the model's equations give it; a
reset during calibration and after done; the code path after done with the clock stopped. The model there
takes the extracted core's typical parameters, and its comparator decides in the longest of the five
corners' decision times (863.7 ns, ss_hot), so a logic whose decision window is too short fails the bench
(planted fault decide_window_short, a 3-clock window: 36 failures in CI). Its Icarus reset test prints
reset_unknowns (row logic_reset). `make flow` takes it through the kit's stock OpenROAD flow (doc/flow.md:
slow 1.08 V 125 C and fast 1.32 V -40 C Liberty, 5 % derate, 0.1 ns hold margin; the code path
combinational, at most 20 ns).

![routed logic](plots/flow_layout.png)

The routed block (`flow` in CI of 39b4383; `make flow` on two cores takes about a minute): 99 cells, of which
16 flip-flops, 1,557 um2 of cells in a die of 101.6 um x 101.6 um (36.6 % utilisation); setup slack 11.322 ns
(slow) and 11.605 ns (fast) on the 500 ns clock, hold slack 0.354 ns (slow) and 0.118 ns (fast), with the
5 % derate; no routing DRC, antenna or electrical violation. Not run: LVS of the routed block; the kit's
KLayout deck on its GDS reports 15 density and fill errors of whole layers (doc/flow.md).

## Choices that differ from the specification's wording

- **The up-shifter exports its latch nodes, and the ladder takes them** (design review G10): iselda_lsup has
  the ports IN OUT OUTB N NB VDDL VDDA VSS, and iselda_ladder, besides B7..B0 and B7B..B0B, XB7..XB0 and
  XBB7..XBB0 (each data shifter's NB and N), where the architecture's block table lists IN OUT OUTB
  VDDL VDDA VSS and the bit lines alone. Each switch gate's driver is a hold node on a line and a latch node,
  so the bits of a code change switch together (doc/failures.md 53-59); the calibration and trim shifters'
  latch nodes are left unloaded.
- **Ladder switches are hv NMOS alone, not transmission gates** (doc/failures.md 11): an hv PMOS with its well
  at VDDA has 3.5 to 17 times the NMOS resistance per width at 1.58 V and does not conduct at 0.30 V, so it
  only added gate charge. Each bit has two NMOS switches sized by weight (Ron as 2^-k), with the VREFL switch
  0.44 x the VREFH one (doc/failures.md 8, 9).
- **The trim DAC has a rounding half unit** (design review R3): on while CAL = 1, steered against the
  correction, so that the search rounds rather than truncates; off in normal mode.
- **The trim unit current tracks gm1** (doc/failures.md 5, case C3): iselda_bias adds a replica of the input
  pair that turns a fixed 72 mV across an rppd into the unit current, so the step is DV/80 at every
  temperature. Every branch still hangs from IBIAS: the bias is a mirror of the bench current with a replica,
  not a self-biased block.
- **The trim DAC dumps unused units into a held node DMP** (doc/failures.md 22, 23): at the second-stage
  NMOS's Vgs, so that a code change does not kick the first stage; 1 um steering switches. A sign change
  still speeds one decision and is timed with the rest.
- **A fifth switch S_CR** ties the compensation branch to VSS while CAL = 1 (doc/failures.md 7), beside the
  specification's gates that open the feedback (S_FB, S_CAL, S_CC).
- **The mirror load is 0.7 % unequal** (M4 two 10.07 um fingers against M3's two of 10 um, doc/failures.md 6, doc/sizing.md) so
  that the comparator's trip sits at 0 mV at tt with the half unit off.
- **The level shifters are cross-coupled stages with lv-driven pull-downs and keepers** (doc/failures.md 21):
  both pull-downs switch at the first inverter's threshold and two small keepers always drive the latch nodes.
- **The unity-gain frequency row holds at both slow corners**, ss_cold and ss_hot, where the specification
  names "the slow corner".
- **No start-up row**: no block is self-biased (the bias runs from IBIAS), so there is no start-up to show;
  the shifters' latches start from driven inputs and `full` starts from ramped supplies with reset held.
- **Settling is timed from the code edge at the logic input** (design review C1), through the kit buffer and
  the logic's mux, not from the ladder.
- **Only the core is drawn**; the ladder, shifters and bias are simulated from their schematics with
  estimated wire loads, which is why signoff marks the rows "met on the schematic".
- Bench choices that are not the IP: `option rshunt=1e12` (1 pA a volt) in `dnl` and in the trim search
  (doc/failures.md 10, 20); the headroom bench estimates Vdsat from node voltages and a replica's Vth, 3 Ut
  above Vgs - Vth (doc/failures.md 3, 4).

## Open

- **CI time**: 36.7 minutes and 14,815 CPU seconds on a clean clone of b29ac24 (8 cores); on two cores (1a0b9bc,
  the same sources) 107.7 minutes and 12,628 CPU seconds, within the 120 a CI machine allows, over the cost
  issue's 97 minutes and 11,364 CPU seconds and the 30 minutes the specification aims at: the ladder's hold-node drivers cost the DC sweep about 30 % more Newton iterations
  (signoff/pending, ci_time; doc/runs/ci_cost.md; doc/failures.md 60).
- **NW.b1 in the kit's deck**: the kit's KLayout DRC deck, as signoff runs it, does not check NW.b1 between
  the pair's TAIL well and the VDDA well (it joins them through M5's active); layout/rules.py's net-aware
  count stands in (0 on the core, 2.20 um drawn; signoff/pending, core_nw_b1_kit_deck).
- **The pin during calibration**: VOUT swings between the rails for about 16 us after every reset release
  (pin table); a mode that holds the pin is later work.
- Every leaf is drawn and simulated extracted, but the macro is not assembled: the wires between the leaves
  are the estimates of spice/iselda_ana.spice. The logic is routed by the stock flow (doc/flow.md) but its routed block has no LVS here, and
  the kit's KLayout deck finds 15 density and fill errors on the routed block (block-level fill), outside the
  flow rows.
- The noise and PSRR figures are tt estimates only; no corner or mismatch run was made for them.
