# Crossings

Before the corners count as closed, each block's shortest bench runs once, outside CI, at the crossings of
process, passives, supply and temperature that the specification's ranges allow beyond the five locked
corners: slow and cold at the high supply, fast and hot at the low supplies, and slow MOS against fast
passives and fast MOS against slow passives. This page records those runs.

**What was simulated.** Every figure here is from the leaf schematics with estimated wire loads (kit
`cparasitic`, which follows the cap corner) and kit devices. The core (iselda_buf with iselda_trimdac) is not
drawn yet, so nothing is extracted: the rows that the specification holds on the extracted buffer (settle,
ugf, pm) are met on the schematic only. Every run is nominal (no mismatch draw) unless it says otherwise.
The circuits are those of commit c8f8e9a (this branch changes no circuit).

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

All runs on 2026-12-25, two cores (`-j 2`), one ngspice thread a run. `make crossings` reruns them (outside
CI); for each crossing X in x1 x2 x3 x4 x3c x4h it runs

    signoff sim crossings/crossings.toml shifter trimstep loop headroom decide settle trim dnl idd \
        --corner X --samples 0 -j 2 --out build/signoff/crossings/X

and keeps the printout in build/signoff/crossings/X.log. The wall times were 2.6 min (x1), 7.9 min (x2, x3
and x4 together) and 11.9 min (x3c and x4h together; the `dnl` sweep at x3c, slow and cold at VDDL 1.08 V,
took most of it, as doc/failures.md 21 describes for ss_cold).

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
| shifter | delay_rise_ns | shift_drive_rise | <= 8 ns | 1.316 (1.456) met | 1.508 (1.508) met | 1.951 (1.951) met | 1.437 (1.437) met | 0.861 (1.068) met | 1.230 (1.528) met |
| shifter | delay_fall_ns | shift_drive_fall | <= 8 ns | 1.315 (1.450) met | 1.525 (1.525) met | 1.960 (1.960) met | 1.433 (1.433) met | 0.886 (1.087) met | 1.253 (1.542) met |
| trimstep | step_mv | trim_step | <= 1.2 mV | 0.949 met | 0.808 met | 0.802 met | 0.774 met | 0.954 met | 0.992 met |
| trimstep | minstep_mv | (monotonic) | > 0 mV | 0.944 met | 0.803 met | 0.800 met | 0.771 met | 0.947 met | 0.986 met |
| trimstep | range_mv | (reported) | - | 14.19 | 12.08 | 12.01 | 11.58 | 14.25 | 14.83 |
| loop | ugf_mhz | ugf | >= 25 MHz | 68.1 met | 38.4 met | 36.8 met | 59.1 met | 72.2 met | 38.1 met |
| loop | pm_deg | pm | >= 55 deg | 78.4 met | 72.9 met | 73.8 met | 71.8 met | 75.8 met | 84.6 met |
| headroom | load_margin_mv | load_triode | >= 0 mV | 487 met | 264 met | 270 met | 184 met | 353 met | 264 met |
| headroom | pair_margin_mv | input_range | >= 0 mV | 780 met | 393 met | 270 met | 184 met | 904 met | 988 met |
| headroom | stage2_margin_mv | stage2_triode | >= 0 mV | 43.7 met | 36.2 met | 28.5 met | 45.4 met | 50.3 met | 34.0 met |
| decide | decide_ns | decide_time | <= 2000 ns | 233 met | 339 met | 761 met | 267 met | 411 met | 392 met |
| decide | against_ns | decide_against | <= 2000 ns | 0 met | 53 met | 0 met | 0 met | 114 met | 91 met |
| decide | decide_wrong | decide_wrong | = 0 | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met |
| settle | rise_ns | settle_rise (stretch 70) | <= 100 ns | 49.6 met | 37.1 met | 39.0 met | 37.5 met | 48.1 met | 51.8 met |
| settle | fall_ns | settle_fall (stretch 70) | <= 100 ns | 45.8 met | 36.5 met | 38.3 met | 34.4 met | 44.0 met | 49.7 met |
| settle | drive_ns | (reported) | - | 0.74 | 0.50 | 0.76 | 0.71 | 0.31 | 0.37 |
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

## The five locked corners, same benches, same sources

For comparison, the same benches at the five locked corners on the same sources (dnl not run here; its
nominal figures stand in the README), nominal:

    signoff sim signoff/iselda.toml shifter trimstep loop headroom decide settle trim idd \
        --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out build/signoff/crossings/locked

(2026-12-25, 10.5 min). At tt the shifter ran only at its four swept supply pairs.

| bench | figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| shifter | delay_rise_ns (worst pair) | <= 8 ns | 1.442 | 1.456 | 1.976 | 1.054 | 1.508 |
| shifter | delay_fall_ns (worst pair) | <= 8 ns | 1.453 | 1.450 | 1.981 | 1.074 | 1.525 |
| trimstep | step_mv | <= 1.2 mV | 0.877 | 0.931 | 0.969 | 0.795 | 0.822 |
| trimstep | range_mv | - | 13.12 | 13.92 | 14.50 | 11.88 | 12.29 |
| loop | ugf_mhz | >= 25 MHz | 50.3 | 66.2 | 35.8 | 63.3 | 38.7 |
| loop | pm_deg | >= 55 deg | 78.9 | 78.1 | 85.3 | 70.8 | 73.3 |
| headroom | load_margin_mv | >= 0 mV | 387 | 184 | 270 | 353 | 264 |
| headroom | pair_margin_mv | >= 0 mV | 577 | 184 | 270 | 904 | 988 |
| headroom | stage2_margin_mv | >= 0 mV | 42.6 | 45.4 | 28.5 | 50.3 | 34.0 |
| decide | decide_ns | <= 2000 ns | 265 | 234 | 498 | 507 | 446 |
| decide | against_ns | <= 2000 ns | 0 | 0 | 0 | 216 | 146 |
| settle | rise_ns | <= 100 ns | 44.1 | 50.4 | 54.4 | 35.8 | 36.9 |
| settle | fall_ns | <= 100 ns | 41.1 | 46.5 | 52.7 | 32.5 | 35.8 |
| trim | offset_mv | +-2 mV | 0.210 | 0.246 | 0.516 | -0.052 | 0.152 |
| idd | idda_ua | <= 500 uA (tt) | 361 | 357 | 357 | 367 | 366 |

Every figure met its limit there too; decide_wrong was 0 and flips 1 at every corner.

## Findings

- **No block stopped working and no row was missed at any crossing.** Nothing was mended, so no crossing
  became a project row of signoff/iselda.toml, and nothing was listed in signoff/pending; no design failure
  was met (doc/failures.md unchanged).
- **Where a crossing is worse than every locked corner** (all still within their limits):
  - the trim range: 11.58 mV at x3c (least locked: 11.88 mV, ff_cold). The step is DV/80 with DV across an
    rppd, so fast resistors shrink it, and the slow MOS at -40 C shrinks it further. The range must cover
    4.5 sigma of pre-trim offset plus 1 mV systematic, 8.5 mV with the 1.67 mV sigma of the locked corners;
    see the mismatch run below.
  - the trim step: 0.992 mV at x4h (largest locked: 0.969 mV, ss_hot), against 1.2 mV: slow resistors widen
    DV.
  - the decision time: 761 ns at x3 (largest locked: 507 ns, ff_cold), against 2000 ns. It is the decision
    down by a magnitude change (mag_dn_ns), which took 498 ns at ss_hot: the same MOS, temperature and
    supplies with slow passives. The half unit's overdrive is a current set by DV across an rppd, about 17 %
    smaller with fast resistors (trim step 0.802 against 0.969 mV); that is the likely reason, not checked
    by a separate run.
- **Where a crossing equals a locked corner:** the DC margins (load_triode, input_range, stage2_triode) do not
  depend on the passives, so x3 repeats ss_hot (stage2_triode 28.5 mV, the least of all runs), x3c repeats
  ss_cold (184 mV), x4 repeats ff_cold and x4h ff_hot.
- **Within the locked spread:** UGF least 36.8 MHz (x3) against 35.8 MHz (ss_hot); phase margin least
  71.8 deg (x3c) against 70.8 deg (ff_cold); settling longest 51.8 ns (x4h) against 54.4 ns (ss_hot); shifter
  delay longest 1.96 ns (x3) against 1.98 ns (ss_hot).
- **The nominal trim search ends at code 0 at every crossing**: the systematic offset (-0.05 to 0.52 mV) is
  below half a step, so the nominal run shows that the comparator path decides and the loop closes, not
  that the range covers a real offset. The mismatch run below does that at the narrowest range.

## Trim range at x3c with mismatch

The trim range is narrowest at x3c, so the calibration search also ran there over the 30 fixed mismatch
seeds of the offset row (one run outside the plan's nominal set, outside CI):

    signoff sim crossings/crossings.toml trim --corner x3c --samples 30 -j 2 --out build/signoff/crossings/x3c_trim30

(2026-12-25, 2.5 min.) Over the 30 seeds: pre-trim offset -3.19 .. 3.12 mV (sigma 1.56 mV); the search
latched trim codes -5 .. +4, so the largest code used a third of the 15 steps of the 11.58 mV range; offset
after the search -0.27 .. 0.45 mV (row offset, +-2 mV: met; stretch offset_1mv, +-1 mV: met); offset with
that code at 105 C -0.20 .. 0.77 mV (row trim_drift, +-2 mV: met). The tool judged these rows here
(`--samples 30`).

## What was not run

- `full` (the whole circuit with its logic in d_cosim, 4 seeds) at the crossings: it is not the shortest
  bench of any block; its parts ran through `settle`, `decide` and `trim`.
- Mismatch at the crossings, except the trim search at x3c above: the plan asks one nominal run a bench.
- Extracted runs: the core is not drawn yet.
