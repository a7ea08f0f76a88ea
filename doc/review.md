# Review table

Two design reviews, each by reading: the plan's (R1..R11) and the first cut's (F1..F7). This table names, for
each finding, the bench or test that shows it and its result now. Unless a line says otherwise, every figure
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
