# Crossings

Before the corners count as closed, each block's shortest bench runs once, outside CI, at the crossings of
process, passives, supply and temperature that the specification's ranges allow beyond the five locked
corners: slow and cold at the high supply, fast and hot at the low supplies, and slow MOS against fast
passives and fast MOS against slow passives. This page records those runs.

**What was simulated.** The drawn core iselda_core extracted (Magic, capacitance only, from layout/core.py:
`signoff/iselda.toml` lists it with its layout key, and `crossings/crossings.toml` includes that configuration
whole), every other leaf from its schematic with estimated wire loads (kit `cparasitic`, which follows the cap
corner), kit devices. The sources are those of commit a51327c (the dump node DMP at the second-stage NMOS's
density, the shifter with keepers); the circuit has not changed since. Every run is nominal (no mismatch draw)
unless it says otherwise. An earlier run of the same commands on the leaf schematics (commit c8f8e9a, before
the core was drawn, the dump diode resized and the shifter changed) gave the same verdicts; its figures are in
this file's history. The nominal DC figures (headroom, trim, dnl) are the same on the schematic and on the extracted
core, since the extraction adds capacitance only.

## The crossings

They are corners of `crossings/crossings.toml`, a configuration kept outside `signoff/` (CI runs every
configuration in `signoff/`) that includes `signoff/iselda.toml` whole (cells, benches, the project's rows
and, through it, the locked limits) and adds only these corners. `signoff validate crossings/crossings.toml`
accepts it.

| crossing | MOS | res, cap, hbt | temp | VDDA | VDDL | why there |
|---|---|---|---|---|---|---|
| x1 | ss | wcs | -40 C | 3.6 V | 1.08 V | slow and cold at the high analog supply: the shifters' hv PMOS latch is strongest against pull-downs driven from the weakest logic supply; the comparator's longest travel |
| x2 | ff | bcs | 105 C | 3.0 V | 1.08 V | fast and hot at the low supplies: most leakage against the least headroom and the weakest logic drive |
| x3 | ss | bcs | 105 C | 3.0 V | 1.08 V | slow MOS, fast passives, hot: least gm per ampere, so the lowest second pole and UGF, with the smallest Cc and Rz; slowest decisions and drive |
| x3c | ss | bcs | -40 C | 3.0 V | 1.08 V | x3 at the cold end: least headroom of the slow MOS, and the smallest trim step DV/80 (DV across an rppd, res bcs) with the most gm |
| x4 | ff | wcs | -40 C | 3.6 V | 1.32 V | fast MOS, slow passives, cold: most gm per ampere against the largest Cc and Rz (phase margin), the slowest ladder RC against the fastest buffer |
| x4h | ff | wcs | 105 C | 3.6 V | 1.32 V | x4 at the hot end: the largest trim step (res wcs), least gm per ampere of the fast MOS |

X3 and X4 ran at both temperature ends because neither end is the worst for every figure (see Findings):
for x3, the hot end bites UGF, decision time and the second stage's saturation margin, and the cold end
bites phase margin, headroom and the trim range; for x4, the cold end bites phase margin and the hot end the
trim step, settling and the second stage. The supplies were chosen by reasoning, not by a sweep: 3.0 V and
1.08 V where headroom and logic drive are least (x2, x3, x3c), 3.6 V and 1.32 V where the fast devices are
fastest (x4, x4h). Other supplies at these crossings were not run, except the shifter's four supply pairs.

## Commands and dates

All runs on 2026-12-25, two cores (`-j 2`), one ngspice thread a run, 27 minutes for the six crossings. `make crossings` reruns them (outside
CI); for each crossing X in x1 x2 x3 x4 x3c x4h it runs

    signoff sim crossings/crossings.toml shifter trimstep loop headroom decide settle trim dnl idd \
        --corner X --samples 0 -j 2 --out build/signoff/crossings/X

and keeps the printout in build/signoff/crossings/X.log.

`--samples 0` leaves the rows that draw mismatch (offset, dnl, trim_drift, offset_pretrim_sigma,
shifter_worst_pair, full_unknowns) out of the tool's judgement, but each bench still runs once, nominal, and
prints its figures; those figures are held against the rows' limits in the table below by reading them.
`--corner X` holds every row at X, also the rows whose `corners` name fewer (ugf, idd).

The shifter's rows sweep VDDA 3.0/3.6 V by VDDL 1.08/1.32 V at every corner (their `at`), so at each crossing
the shifter ran at four supply pairs with the crossing's process, temperature and passives; the table gives
the crossing's own pair and, in brackets, the worst of the four.

X1 and X2 are also the locked corners ss_cold and ff_hot with other supplies. Run that way on the project's
own configuration, they gave the same figures to every printed digit (loop, trimstep, headroom, decide):

    signoff sim signoff/iselda.toml loop trimstep headroom decide --corner ss_cold --at vdd=3.6 --samples 0 -j 2
    signoff sim signoff/iselda.toml loop trimstep headroom --corner ff_hot --at vdd=3.0 --samples 0 -j 2
    signoff sim signoff/iselda.toml decide --corner ff_hot --at vdd=3.0 --at vddl=1.08 --samples 0 -j 2

`--at vddl=1.08` is refused for a bench whose deck does not use {vddl}: with loop, trimstep and headroom in
the same command the tool printed `SIGNOFF ERROR: the deck of bench loop never uses {vddl}, which this row or
its corners set`. Those three decks do not depend on VDDL, so they ran with `--at vdd=3.0` alone. A corner's
`params = {vddl = ...}` in crossings/crossings.toml is accepted for every bench.

## Figures at the crossings

Each cell is the figure the bench printed and whether it meets the row's limit. Rows in brackets are
reported or checked here by reading, with no row of their own.

| bench | figure | row | limit | x1 | x2 | x3 | x3c | x4 | x4h |
|---|---|---|---|---|---|---|---|---|---|
| shifter | flips | shifter_flips | >= 1 | 1 (1) met | 1 (1) met | 1 (1) met | 1 (1) met | 1 (1) met | 1 (1) met |
| shifter | delay_rise_ns | shift_drive_rise | <= 8 ns | 1.811 (1.988) met | 2.071 (2.071) met | 2.697 (2.697) met | 1.966 (1.966) met | 1.180 (1.479) met | 1.681 (2.094) met |
| shifter | delay_fall_ns | shift_drive_fall | <= 8 ns | 1.699 (1.867) met | 1.982 (1.982) met | 2.573 (2.573) met | 1.847 (1.847) met | 1.115 (1.385) met | 1.614 (2.002) met |
| trimstep | step_mv | trim_step | <= 1.2 mV | 0.949 met | 0.808 met | 0.802 met | 0.774 met | 0.954 met | 0.992 met |
| trimstep | minstep_mv | (monotonic) | > 0 mV | 0.944 met | 0.803 met | 0.800 met | 0.771 met | 0.947 met | 0.986 met |
| trimstep | range_mv | (reported) | - | 14.19 | 12.08 | 12.01 | 11.58 | 14.25 | 14.83 |
| loop | ugf_mhz | ugf | >= 25 MHz | 60.3 met | 36.3 met | 34.7 met | 54.1 met | 64.1 met | 35.8 met |
| loop | pm_deg | pm | >= 55 deg | 73.2 met | 66.5 met | 66.9 met | 65.0 met | 71.4 met | 78.3 met |
| headroom | load_margin_mv | load_triode | >= 0 mV | 487 met | 264 met | 270 met | 184 met | 353 met | 264 met |
| headroom | pair_margin_mv | input_range | >= 0 mV | 780 met | 393 met | 270 met | 184 met | 904 met | 988 met |
| headroom | stage2_margin_mv | stage2_triode | >= 0 mV | 43.7 met | 36.2 met | 28.5 met | 45.4 met | 50.3 met | 34.0 met |
| decide | decide_ns | decide_time | <= 2000 ns | 422 met | 559 met | 1164 met | 400 met | 685 met | 653 met |
| decide | against_ns | decide_against | <= 2000 ns | 0 met | 0 met | 0 met | 0 met | 118 met | 88 met |
| decide | decide_wrong | decide_wrong | = 0 | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met |
| settle | rise_ns | settle_rise (stretch 70) | <= 100 ns | 50.3 met | 37.4 met | 37.9 met | 39.1 met | 48.7 met | 52.3 met |
| settle | fall_ns | settle_fall (stretch 70) | <= 100 ns | 44.6 met | 34.9 met | 36.0 met | 32.1 met | 43.1 met | 48.5 met |
| settle | drive_ns | (reported) | - | 0.91 | 0.62 | 0.94 | 0.87 | 0.38 | 0.45 |
| trim | offset_mv | offset (stretch +-1), by reading | +-2 mV | 0.247 met | 0.152 met | 0.516 met | 0.247 met | -0.052 met | 0.152 met |
| trim | offset_drift_mv | trim_drift, by reading | +-2 mV | 0.517 met | -0.053 met | 0.247 met | 0.516 met | 0.152 met | -0.052 met |
| trim | pretrim_mv | (reported) | - | 0.247 | 0.152 | 0.516 | 0.247 | -0.052 | 0.152 |
| trim | trim_code | (reported) | - | 0 | 0 | 0 | 0 | 0 | 0 |
| dnl | dnl_lsb | dnl_systematic (dnl: 0.5) | <= 0.1 LSB | 0.046 met | 0.020 met | 0.057 met | 0.045 met | 0.048 met | 0.071 met |
| dnl | inl_lsb | (reported) | - | 0.116 | 0.109 | 0.310 | 0.254 | 0.130 | 0.297 |
| idd | idda_ua | idd (row at tt only) | <= 500 uA | 364 met | 359 met | 357 met | 357 met | 367 met | 366 met |

`trim` takes the die to the far end of the temperature range with the same process, passives and supplies,
so offset_drift_mv at x3c is the offset at x3 and the reverse, and likewise x4 and x4h; x1's (0.517 mV) is
near ss_hot's offset (0.516 mV, at 3.0 V) and x2's (-0.053 mV) near ff_cold's (-0.052 mV, at 3.6 V).

## The five locked corners

The same benches at the five locked corners run in CI on the same sources (`signoff run
signoff/iselda.toml`); their figures are the README's results table.

## Findings

- **No block stopped working and no row was missed at any crossing.** Nothing was mended, so no crossing
  became a project row of signoff/iselda.toml, and nothing was listed in signoff/pending; no design failure
  was met (doc/failures.md unchanged).
- **Where a crossing sets the extreme of its figure** (all within their limits; the locked corners' figures
  are the README's, from CI):
  - the trim range: 11.58 mV at x3c. The step is DV/80 with DV across an rppd, so fast resistors shrink it,
    and the slow MOS at -40 C shrinks it further. The range must cover 4.5 sigma of pre-trim offset plus
    1 mV systematic; see the mismatch run below.
  - the trim step: 0.992 mV at x4h, against 1.2 mV: slow resistors widen DV.
  - the decision time: 1164 ns at x3, against 2000 ns: the decision down by a magnitude change, with the
    least gm per ampere (slow, 105 C) and the smallest unit current (fast resistors: the half unit's
    overdrive is set by DV across an rppd, about 17 % smaller, trim step 0.802 against 0.969 mV at ss_hot).
    That cause is not checked by a separate run.
  - UGF least 34.7 MHz (x3), phase margin least 65.0 deg (x3c), settling longest 52.3 ns (x4h), shifter
    delay longest 2.70 ns (x3).
- **Where a crossing equals a locked corner:** the DC margins (load_triode, input_range, stage2_triode) do not
  depend on the passives, so x3 repeats ss_hot (stage2_triode 28.5 mV, the least of all runs), x3c repeats
  ss_cold (184 mV), x4 repeats ff_cold and x4h ff_hot.
- **The nominal trim search ends at code 0 at every crossing**: the systematic offset (-0.05 to 0.52 mV) is
  below half a step, so the nominal run shows that the comparator path decides and the loop closes, not
  that the range covers a real offset. The mismatch run below does that at the narrowest range.

## Trim range at x3c with mismatch

The trim range is narrowest at x3c, so the calibration search also ran there over the 30 fixed mismatch
seeds of the offset row (one run outside the plan's nominal set, outside CI):

    signoff sim crossings/crossings.toml trim --corner x3c --samples 30 -j 2 --out build/signoff/crossings/x3c_trim30

(2026-12-25, 2.5 min, extracted core, sources of a51327c.) Over the 30 seeds: pre-trim offset -2.72 ..
2.62 mV (sigma 1.03 mV); the search latched trim codes -4 .. +3, so the largest code used less than a third
of the 15 steps of the 11.58 mV range; offset after the search -0.28 .. 0.45 mV (row offset, +-2 mV: met;
stretch offset_1mv, +-1 mV: met); offset with that code at 105 C 0.02 .. 0.79 mV (row trim_drift, +-2 mV:
met). The tool judged these rows here (`--samples 30`).

## What was not run

- `full` (the whole circuit with its logic in d_cosim, 4 seeds) at the crossings: it is not the shortest
  bench of any block; its parts ran through `settle`, `decide` and `trim`.
- Mismatch at the crossings, except the trim search at x3c above: the plan asks one nominal run a bench.
- Other leaves than the core extracted: only the core is drawn.
