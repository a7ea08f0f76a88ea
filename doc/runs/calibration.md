# Calibration of 1000 offsets a corner on the real-number model

Command: `make calibration SIGMA_MV=1.055`, 2026-12-26, commit f64ee33. At each corner, offsets drawn with numpy's default generator, seed 2026, from a normal distribution with the mean of that corner's pre-trim offsets (bench trim, extracted core) and sigma 1.055 mV (SIGMA_MV), calibrated by iselda_cal on the model with the parameters of bench model's nominal run at the corner; beside them the transistor samples' offset after the trim bench's search (offset_mv).

| corner | model residual: mean / least / largest (mV) | trim bench offset_mv: mean / least / largest (mV) (samples) | model - trim bench (mV) | within 0.1 mV |
|---|---|---|---|---|
| tt | +0.153 / -0.274 / +0.601 | +0.202 / -0.272 / +0.579 (30) | -0.048 / -0.002 / +0.022 | yes |
| ff_hot | +0.305 / -0.118 / +0.701 | +0.325 / -0.089 / +0.709 (30) | -0.019 / -0.030 / -0.008 | yes |

- tt: pre-trim mean 0.010 mV over 30 samples (their sigma 1.055 mV); model STEP 0.8749 mV, OFFSET 0.2101 mV, TRIP 0.0463 mV (the comparator trips -0.1638 mV from the follower's offset); drawn offsets -3.944 .. 3.424 mV; residual sigma 0.2585 mV; beyond +-1 mV 0, beyond +-2 mV 0; latched code not the rounded one 0; clocks to done, largest 42
- ff_hot: pre-trim mean -0.050 mV over 30 samples (their sigma 1.071 mV); model STEP 0.8195 mV, OFFSET 0.1520 mV, TRIP -0.1393 mV (the comparator trips -0.2914 mV from the follower's offset); drawn offsets -4.004 .. 3.364 mV; residual sigma 0.2382 mV; beyond +-1 mV 0, beyond +-2 mV 0; latched code not the rounded one 0; clocks to done, largest 42

Histograms: doc/plots/cal_residual.png. The model's residual is its closed-loop output less the ladder level, 2 us after done at code 128.
