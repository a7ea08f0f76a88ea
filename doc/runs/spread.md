# Pre-trim offset spread

Command: `make spread SPREAD_SEEDS=200 SPREAD_SCREEN=30`, 2026-12-26, commit 1eba5b5. Bench trim (iselda/trimsearch.py) through signoff, figure pretrim_mv: the closed-loop offset VOUT - VLAD at code 128, CAL = 0, trim 0, before the search; one die a run, the kit's mismatch drawn with the run's seed. Core view: extracted in 400 runs (each run's cells.spice). Written by iselda/spread.py.

## Screen: the corner of the largest spread (build/signoff/spread/screen/spec/trim)

Seeds 1-30 at each corner (core: extracted in 150 runs). A seed's offset moves little between corners (its correlation with tt below), so the ratio of two corners' sigmas over the same seeds is known far closer than either sigma alone.

| corner | sigma (mV) | sigma / sigma at tt | correlation with tt |
|---|---|---|---|
| ff_cold | 1.031 | 0.977 | 0.9997 |
| ff_hot | 1.071 | 1.015 | 0.9995 |
| ss_cold | 1.027 | 0.973 | 0.9995 |
| ss_hot | 1.067 | 1.011 | 0.9995 |
| tt | 1.055 | 1.000 | 1.0000 |

Largest: ff_hot.

## The spread

Sample sigma (n - 1); its 95 % interval from the chi-square distribution with n - 1 degrees of freedom.

| corner | dice | seeds | mean (mV) | sigma (mV) | sigma, 95 % interval (mV) | core | runs |
|---|---|---|---|---|---|---|---|
| tt | 200 | 1-200 | +0.333 | 1.328 | 1.209 .. 1.473 | extracted 200 | build/signoff/spread/tt/spec/trim |
| ff_hot | 200 | 1-200 | +0.277 | 1.356 | 1.235 .. 1.503 | extracted 200 | build/signoff/spread/wide/spec/trim |

The largest upper end of the intervals (ff_hot), for the trim-range budget (doc/sizing.md) and make calibration:

sigma_upper_mv = 1.503
