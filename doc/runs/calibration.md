# Calibration of 1000 offsets a corner on the real-number model

Command: `make calibration SIGMA_MV=1.503`, 2026-12-26, commit 7b550e0 with uncommitted changes. At each corner, offsets drawn with numpy's default generator, seed 2026, from a normal distribution with the mean of that corner's pre-trim offsets (bench trim, extracted core) and sigma 1.503 mV (SIGMA_MV), calibrated by iselda_cal on the model with the parameters of bench model's nominal run at the corner; beside them the transistor samples' offset after the trim bench's search (offset_mv).

| corner | model residual: mean / least / largest (mV) | trim bench offset_mv: mean / least / largest (mV) (samples) | model - trim bench (mV) | within 0.1 mV |
|---|---|---|---|---|
| tt | +0.158 / -0.273 / +0.600 | +0.190 / -0.188 / +0.552 (30) | -0.033 / -0.086 / +0.048 | yes |
| ff_hot | +0.304 / -0.119 / +0.701 | +0.320 / -0.083 / +0.701 (30) | -0.016 / -0.035 / -0.000 | yes |

- tt: pre-trim mean 0.062 mV over 30 samples (their sigma 1.379 mV); model STEP 0.8749 mV, OFFSET 0.2101 mV, TRIP 0.0463 mV (the comparator trips -0.1638 mV from the follower's offset); drawn offsets -5.571 .. 4.926 mV; residual sigma 0.2565 mV; beyond +-1 mV 0, beyond +-2 mV 0; latched code not the rounded one 0; clocks to done, largest 42
- ff_hot: pre-trim mean 0.010 mV over 30 samples (their sigma 1.398 mV); model STEP 0.8195 mV, OFFSET 0.1520 mV, TRIP -0.1393 mV (the comparator trips -0.2914 mV from the follower's offset); drawn offsets -5.622 .. 4.874 mV; residual sigma 0.2380 mV; beyond +-1 mV 0, beyond +-2 mV 0; latched code not the rounded one 0; clocks to done, largest 42

Histograms: doc/plots/cal_residual.png. The model's residual is its closed-loop output less the ladder level, 2 us after done at code 128.
