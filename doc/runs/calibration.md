# Calibration of 1000 offsets on the real-number model

Command: `make calibration`, 2026-12-25, commit e4a239e. Model parameters: build/signoff/calibration/model/spec/model/tt/params.svh (STEP 0.8749 mV). Offsets drawn with numpy's default generator, seed 2026, from a normal distribution of the measured pre-trim offset: mean 0.010 mV, sigma 1.055 mV over 30 transistor samples (build/signoff/calibration/trim/spec/trim).

| figure | value |
|---|---|
| drawn offsets, least and largest | -3.945 .. 3.426 mV |
| residual after calibration, mean and sigma | -0.0089 mV, 0.2487 mV |
| residual, least and largest | -0.4368 .. 0.4355 mV |
| beyond +-1 mV (stretch row) | 0 |
| beyond +-2 mV (offset row) | 0 |
| latched code not the rounded one | 0 |
| clocks to done, largest | 42 |

Histogram: doc/plots/cal_residual.png. The residual is the model's closed-loop output less the ladder level, 2 us after done at code 128.
