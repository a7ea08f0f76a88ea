# Review table

The design review of the plan found R1..R11 by reading (no simulation). This table names, for each, the
bench or test that shows it and its result now. "Schematic" means the leaf schematics with estimated wire
loads; nothing is drawn or extracted yet. Each result names its bench and the corners and mismatch seeds it ran at
(five corners: tt, ss_cold, ss_hot, ff_cold, ff_hot); every figure is from one run, `signoff run
signoff/iselda.toml -j 8` of 2026-12-25 (README, Results). CI's `signoff run` repeats all of them.

| id | finding | what shows it | result now |
|---|---|---|---|
| R1 | calibration decisions too slow with Cc in the loop | `decide` (project row decide_time, 2 us), `full` offset_mv | S_CC opens Cc while CAL=1; decide_ns 29-286 ns over the five corners (schematic, nominal), set by the up decisions; the down decisions (0.9-2.6 ns) measure a kick of the trim DAC, not the overdrive (doc/failures.md 22, pending trim_dac_kick); offset_full met: -0.38 .. 0.62 mV (`full`, five corners, 4 seeds) |
| R2 | no locked figure ran the product's calibration | `full` with 4 seeds a corner (rows offset_full, function); `trim` (the DC search in the logic's order, 30 seeds) | both rows run; `trim` and the RTL share one convention (iselda/trimsearch.py SIGN_FOR_CMP_HIGH, rtl/iselda_cal.sv header). On one die: bench `rtlmatch` (iselda/rtlmatch.py) runs full.sp's transient with the logic and then the trim bench's DC search in one ngspice run; project row rtl_search_match (code_diff = 0) met at tt and ss_cold, seeds 1-2 (codes -1 and 2 from both; `signoff sim signoff/iselda.toml rtlmatch --corner tt --samples 2`, and ss_cold, schematic, after the shifter change of doc/failures.md, 21) |
| R3 | the SAR truncated | rounding half unit in iselda_trimdac; `trim` offset over 30 seeds; RTL bench cases at 0.49/0.51 and 7.49/7.51 steps | RTL bench: every case ends on the rounded code (make logic, rtl_failures = 0); `trim` offset within +-0.72 mV at every corner, 30 seeds |
| R4 | phase margin at ff_cold and the top code; RHP zero | `loop` at codes 0, 128, 255, least printed | Rz = 3.7 kohm (rppd) + Ron(S_CC); pm_deg least 70.6 (ff_cold) over the corners |
| R5 | UGF at ss_hot below 25 MHz | `loop` ugf at ss_cold and ss_hot | ugf_mhz 65.4 (ss_cold), 35.6 (ss_hot) |
| R6 | shifters cannot drive the MSB switches in time | tapered drivers inside iselda_ladder; `shifter` delay rows at 3.0/3.6 V x 1.08/1.32 V; `settle` drive_ns | shift_drive_rise/_fall at most 1.98 ns (ss_hot, 3.0 V, 1.08 V), within 8 ns (`shifter`, five corners x four supply pairs); flips = 1 everywhere, also at ss_cold 3.6 V / 1.08 V over 10 seeds |
| R7 | loop could not be broken on the extracted core | FB port; `loop` breaks between OUT and FB | `loop` runs on the schematic; extracted: not yet (no layout) |
| R8 | trim window narrow; per-device mismatch | `trimstep` at every corner; `trim` pretrim sigma | step 0.79-0.97 mV, range +-11.9 to +-14.5 mV; pretrim sigma 1.56-1.67 mV (30 seeds a corner) |
| R9 | bridge defaults give unknowns | `full` unknowns (project row full_unknowns); adc_bridge thresholds at VDDL/2, out_undef = out_low; two-flop synchroniser | unknowns = 0 in every `full` run |
| R10 | wrong rule for the switch sizes | `dnl` without mismatch (project row dnl_systematic, 0.1 LSB) | systematic DNL at most 0.081 LSB (ff_hot), five corners; with mismatch at most 0.315 LSB (30 seeds a corner) |
| R11 | CI time rests on the DNL sweep's form | `dnl` is one `dc` continuation a seed | the whole spec check took 30.6 minutes on 8 cores; the dnl sweeps at ss_cold took a third of it. A shifter node held by leakage alone made Newton fail at each rising bit there; mended in iselda_lsup (doc/failures.md, 21): `dnl --corner ss_cold --samples 3 -j 2` 10 min 27 s before, 1 min 4 s after (schematic). CI not run again here |
