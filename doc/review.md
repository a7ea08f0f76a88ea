# Review table

Three design reviews: the plan's (R1..R11) and the first cut's (F1..F7), by reading, and the built macro's
(G1..G10), by reading and runs. This table names, for each finding, the bench or test that shows it and its
result. The G rows' figures are from the CI run of 39b4383 (`.ci/run`, clean clone, empty HOME, 2026-12-26,
43.2 minutes; README, Results) unless a line names another run; the R and F rows' figures are from the
earlier run named below. Unless a line says otherwise, every figure
is from one run: CI (`.ci/run` on a clean clone of commit 0c133db, empty HOME, 2026-12-25; README, Results),
with the drawn core iselda_core extracted (Magic, capacitance only) and the other leaves from their
schematics with estimated wire loads. Five corners: tt, ss_cold, ss_hot, ff_cold, ff_hot.

## The plan (R1..R11)

| id | finding | what shows it | result now |
|---|---|---|---|
| R1 | calibration decisions too slow with Cc in the loop | `decide` (project rows decide_time, decide_against, decide_wrong), `full` offset_mv | S_CC opens Cc while CAL=1; every decision from the opposite rail, by a sign change or a magnitude change, within 343-828 ns (worst ff_cold) against 2 us; no wrong final level; offset_full -0.29 .. 0.58 mV (`full`, five corners, 4 seeds) and -0.35 .. 0.68 mV over 30 seeds (`make mc SEEDS=30`, doc/runs/mc.md) |
| R2 | no locked figure ran the product's calibration | `full` with 4 seeds a corner (rows offset_full, function); `trim` (the DC search in the logic's order, 30 seeds); `rtlmatch` | both rows met; on one die, `rtlmatch` (iselda/rtlmatch.py) runs full.sp's transient with the logic, then the trim bench's DC search, in one ngspice run: project row rtl_search_match (code_diff = 0) met at tt and ss_cold, seeds 1-2 (seeds 1 and 2 are nearly one die in this deck: doc/failures.md 29) |
| R3 | the SAR truncated | rounding half unit in iselda_trimdac; `trim` offset over 30 seeds; RTL bench cases at 0.49/0.51 and 7.49/7.51 steps | RTL bench: every case ends on the rounded code (make logic, rtl_failures = 0); `trim` offset -0.33 .. 0.71 mV, five corners, 30 seeds |
| R4 | phase margin at ff_cold and the top code; RHP zero | `loop` at codes 0, 128, 255, least printed | Rz = 3.7 kohm (rppd) + Ron(S_CC); pm least 64.8 deg (ff_cold), extracted core, in both configurations |
| R5 | UGF at ss_hot below 25 MHz | `loop` ugf at ss_cold and ss_hot | ugf 33.6 MHz (ss_hot), 58.9 MHz (ss_cold), extracted core |
| R6 | shifters cannot drive the MSB switches in time | tapered drivers inside iselda_ladder; `shifter` delay rows at 3.0/3.6 V x 1.08/1.32 V | shift_drive_rise/_fall at most 2.73 ns (ss_hot, 3.0 V, 1.08 V), within 8 ns; flips = 1 everywhere, also at ss_cold 3.6 V / 1.08 V over 10 seeds |
| R7 | loop could not be broken on the extracted core | FB port; `loop` breaks between OUT and FB | `loop` runs on the extracted core (signoff/core.toml and signoff/iselda.toml) |
| R8 | trim window narrow; per-device mismatch | `trimstep` at every corner; `trim` pretrim sigma | step 0.795-0.969 mV; pretrim sigma 1.03-1.07 mV (30 seeds a corner); range 11.9 mV at ff_cold and 11.58 mV at the narrowest crossing (doc/crossings.md), where 30 seeds used codes -4 .. +3 |
| R9 | bridge defaults give unknowns | `full` unknowns (project row full_unknowns) | 0 in every `full` run (CI, and 155 runs of `make mc SEEDS=30`) |
| R10 | wrong rule for the switch sizes | `dnl` without mismatch (project row dnl_systematic, 0.1 LSB) | systematic DNL at most 0.081 LSB (ff_hot); with mismatch at most 0.327 LSB (30 seeds a corner) |
| R11 | CI time rests on the DNL sweep's form | `dnl` is one `dc` continuation a seed | CI 19.2 minutes in all on 8 cores (iselda spec check 1114 s) with the extracted core; the ss_cold sweeps no longer fall back at each code (F7) |

## The first cut (F1..F7), and the other repairs of this round

| id | finding | what shows it | result now |
|---|---|---|---|
| F1 | `loop` turned a negative phase margin into a pass | margin in (-180, 180], the loop's sign checked at 10 Hz (the run fails otherwise), each code's margin printed; fault scc_gate_on_cal (S_CC's gate on CAL, schematic and layout) in signoff/core.toml, fails = spec:pm | fault caught: -61 to -58 deg at the five corners on the extracted core (CI, core.toml faults); the real core: pm 64.8-78.5 deg |
| F2 | `decide` could not fail; the trim DAC kicked the first stage | the dump node DMP at the second-stage NMOS's Vgs and 1 um steering switches (doc/failures.md 22-23); `decide` decides from the opposite rail on the half unit alone by a sign change (TRIM4 flipped, magnitude 0) and by a magnitude change, times the last instant CMP is on the wrong side, prints CMP at each window's end; rows decide_time, decide_against (two cases whose kick opposes the decision), decide_wrong | decisions 343-828 ns, kick cases back on the decided side within 280 ns (ff_cold; 0 ns, never flipped, at tt and the slow corners), no wrong level, five corners; the down decision by a sign change is still sped by the sum node's charge (doc/failures.md 23) and is timed with the rest |
| F3 | the second-stage NMOS at code 0 never checked | `headroom` stage2_margin_mv, found by its nets; project row stage2_triode | least 28.5 mV (ss_hot, code 0), five corners |
| F4 | R2 not shown on one die | `rtlmatch` (one ngspice run, one netlist); row rtl_search_match | met at tt and ss_cold, seeds 1-2 |
| F5 | files named a numbered issue of the tracker | rows, decks and docs name the project's review cases C1..C3 and findings | `git grep -iE "issue [0-9]"` finds none |
| F6 | leaf schematics were device grids | xschem/iselda_buf.sch, iselda_bias.sch, iselda_lsup.sch, iselda_lsdn.sch drawn by hand as their circuits, with the reason beside each device; the ladder and the trim DAC stay typed by tools/spice2sch.py, which refuses any other cell | their netlists equal the former hand-written subcircuits device for device (compared sorted, before the .cir files were removed); LVS of the core matches |
| F7 | CI time rested on one slow sweep | the shifter's latch nodes are always driven (lv-driven pull-downs, keepers; doc/failures.md 21) | `dnl` at ss_cold nominal 396 s -> 20 s (schematic, `signoff sim ... dnl --corner ss_cold`); CI 19.2 minutes in all |
| crossings | each block's shortest bench at the crossings | `make crossings`, doc/crossings.md (extracted core) | every row held at six crossings; extremes: decision 1164 ns, trim range 11.58 mV, trim step 0.992 mV, pm 65.0 deg, ugf 34.7 MHz |
| corners, mc | the whole circuit with its logic over corners and seeds | `make corners`, `make mc SEEDS=30` (doc/runs/) | 155 runs, every row met: settled error at most 0.235 LSB, offset -0.35 .. 0.68 mV, unknowns 0 |
| core | the core drawn, checked, extracted | layout/core.py, signoff/core.toml, layout/rules.py | core SIGNOFF PASS in CI: DRC clean, LVS match, pm met at five corners, both faults caught; own rule counts 0 |

## The built macro (G1..G9)

G10 (the major-carry glitch) was built with the drawn ladder: its row is the last of this table.

| id | finding | what shows it | result now |
|---|---|---|---|
| G1 | `make typ` failed on a clean clone | iselda/typ.py takes the simulator options from signoff/iselda.toml's [spice] (the one place), judges its figures (function_tt's 1 LSB, unknowns 0) and fails otherwise; `.ci/run` runs `make typ CODES=0,255,0,128` after `make test`; make installs requirements.txt into build/venv (tests/test_typ.py) | green in CI (2 min 28 s): 0.046 LSB, offset 0.21 mV, unknowns 0; also on a clean clone of 92b143d with an empty HOME by `make typ` alone (2 min 53 s with the venv) |
| G2 | the core broke NW.b1, unseen by the kit's deck | the VDDA row moved (wells 2.20 um apart); layout/rules.py's net-aware nw_b1 count (a well's net from its taps; tests/test_rules.py: 0.8 um on two labelled nets counts 1, on one net 0); fault well_gap_narrowed (signoff/core.toml, `make rules`); pending row core_nw_b1_kit_deck ('tool:') | core SIGNOFF PASS (DRC, LVS 64 devices, pm 64.8 deg at ff_cold); `make rules` nw_b1 = 0; the fault caught ('violations: nw_b1'), where the kit's deck passes the 0.8 um gap (`signoff run signoff/core.toml --only drc,lvs` on a patched copy) |
| G3 | the model's comparator tripped at the wrong offset and decided at once | model parameters TRIP (a block run with CAL = 1 at trim 0) and DECIDE (a decision run like `decide`'s, on the core); `make logic` decides in the longest of the five corners' decision times (extracted core: 863.7 ns, ss_hot); fault decide_window_short (a 3-clock window) failing spec:logic_bench; `make calibration` at tt and ff_hot beside the trim bench | fault caught (36 failures), the bench without it 0; `make calibration SIGMA_MV=1.503` (sources of bd7d60b): residual mean / least / largest tt +0.158 / -0.273 / +0.600 mV against the trim bench's +0.190 / -0.188 / +0.552 mV, ff_hot +0.304 / -0.119 / +0.701 against +0.320 / -0.083 / +0.701 mV: within 0.1 mV |
| G4 | the pre-trim spread rested on one low sample | the schematic's pair and mirror as the layout's single-finger instances (M1[7:0], M2[7:0], M3[1:0], M4[1:0]; LVS matched); `make spread` (iselda/spread.py, tests/test_spread.py): 200 dice at tt and at the corner of the largest 30-seed spread, sigma with its chi-square 95 % interval; failure 29 explained | doc/runs/spread.md (commit 1eba5b5, extracted core): tt 1.328 mV (1.209 .. 1.473), ff_hot 1.356 mV (1.235 .. 1.503); the budget with 1.503 mV: 4.5 sigma + 1 mV = 7.76 mV against the narrowest nominal range 11.88 mV (ff_cold; doc/sizing.md); seeds 1 and 2 are two dice whose offsets agree by chance (doc/failures.md 29) |
| G5 | `model_settle` set aside | model/iselda_rnm.sv as the Miller buffer's equations: ladder delay, the first stage's current limited each way into the integrator with the loop's second pole, the output's lead through Rz, the tail's kick on the ladder level; each part from a block run of the extracted core at the corner | row met at five corners: 1.86 .. 12.02 % (ff_hot), limit 15 %; the pending row removed (doc/attempts/model_settle.md, attempt 4) |
| G6 | the pin swings to the rails for 21 us at every reset | doc/datasheet.md's pin table and "Modes and start-up" say so | stated; a mode that holds the pin is later work |
| G7 | one reason repeated fifteen times | xschem/src/iselda_trimdac.cir (and its typed-out schematic) give the unit's reason once, the switches' once | netlist unchanged device for device (build/iselda_trimdac.spice compared sorted before and after) |
| G8 | trim step judged at nominal only | project row trim_step_seeds: `trimstep` over 30 seeds at ss_hot | 0.942 .. 1.065 mV (seed 8), within 1.2 mV |
| G9 | the trim bench did not read ngspice's errors | iselda/trimsearch.py fails on an error line (tests/test_trimsearch.py: an ngspice stand-in printing every figure and one error line fails the bench) | in CI the trim bench's 150 runs ran with the scan and read no error line (so did make calibration's 60 runs on bd7d60b) |
| G10 | the major-carry glitch was neither measured nor stated | bench/glitch.sp on the whole macro, 127 -> 128 -> 127 through the code path, 2 pF \|\| 20 kohm; project rows glitch_peak (<= 20 mV) and glitch_impulse (<= 0.1 nV s, the area of \|VOUT - final\| over 100 ns) at five corners; in the ladder: a hold node a switch gate (on the shifter's line and its latch node), a MIM on the MSB leg, skewed drivers, a 9 um MSB driver (doc/failures.md 53-59) | met on every leaf drawn and extracted, on nominal dice with the bench's code drivers: 9.4 .. 10.7 mV, 0.057 .. 0.094 nV s (CI of b29ac24; before: 72 mV and 0.33 nV s at tt) |

## The signed-off macro (H1..H6)

Figures from the runs named on each line (2026-12-26); the CI run is the 2-core run of doc/runs/ci_cost.md.

| id | finding | what shows it | result now |
|---|---|---|---|
| H1 | `make typ` read no ngspice error line | iselda/typ.py fails on any line of `trimsearch.error_lines` (error lines and ngspice 45's failed-measure lines; iselda/model.py uses the same scan); tests/test_typ.py: a log with one error line and one with a failed measure, each otherwise passing, fail | both test logs fail; `make typ` green in CI (2-core CI of 32e2a12: 0.04564 LSB, unknowns 0) |
| H2 | bench shifter started from a transient operating point | `.nodeset` on the shifter's latch nodes and outputs from the input's level before the first edge (bench/shifter.sp) | 220 runs (five corners, four supply pairs, nominal and seeds 1-10): no "Transient op started" (1 before, ss_cold 3.0 V / 1.08 V), delays the same within 1e-7 ns (build/h1/shifter_old, shifter_new); signoff's note gone in CI |
| H3 | the n-wells' junction capacitance was in no simulation | on a copy of the extracted core with the kit's junction figures as diodes: settle and pm at ss_hot and ff_cold (doc/sizing.md); over 1 ns, so `make pex` now adds each well's junction (layout/wells.py, tests/test_wells.py) and signoff/iselda.toml and the model simulate build/pex/iselda_core.spice | rise +1.4..+1.75 ns, fall -1.6..-1.75 ns, pm under 0.5 deg (build/h2/h3_*); carried: TAIL 76.83 fF, within 0.13 ns and 0.08 deg of the diodes (build/h4/settle, loop); every row met in CI (2-core CI of 32e2a12: settle 56.7 / 49.3 ns at ss_hot, pm 65.4 deg least) |
| H4 | the model's second pole on a 0.05 ns grid | iselda/model.py first_stage_lag: the model's mean current over each step, a start extrapolated to the window's start, a golden-section refinement; tests/test_model.py reads lags between grid points back within 0.2 % | P2_UP at tt 127.32 -> 128.23 MHz; settle_err_pct worst 12.02 -> 11.23 % (ff_hot; build/h2/model_old, model_new); in CI (with the wells) 1.94 .. 12.88 %, limit 15 % |
| H5 | the sign-off cost more than a CI machine may have | CI prints its wall time, CPU seconds and each configuration's core-seconds a bench (iselda/cicost.py, tests/test_cicost.py); doc/runs/ci_cost.md: the profile, each cut side by side | 2-core CI of 32e2a12: 97 minutes, 11,364 CPU seconds, SIGNOFF PASS both: the half asked not met (the DNL sweep 4,868 core-seconds); each cut's figures within tolerance; ci_time pending, three attempts in doc/attempts/ci_time.md |
| H6 | the logic did not run where the path holds a capital | iselda/cosim.py copies the logic into the run folder under a lowercase name for typ and rtlmatch; tests/test_cosim.py runs it from a folder named UpCase | `make typ` from /tmp/UpCase2/Main: 0.0456 LSB, unknowns 0; rtlmatch from /tmp/UpCase/main: code_diff 0 (doc/failures.md 51) |
