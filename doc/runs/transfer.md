# The 256-code transfer of the real-number model at each corner

Command: `make transfer`, 2026-12-25, commit 9780528. Each corner's model takes the parameters of that corner's block runs (`make model`). After its calibration the model steps through codes 0..255, 1 us a code, then full scale down and up; settling is to +-2.5 mV of the value at the end of the hold, from the code change at the model's input.

| corner | trim | largest error from ideal (LSB) | DNL (LSB) | INL (LSB) | longest one-code settling (ns) | full-scale rise (ns) | full-scale fall (ns) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.042 | 0.0000 | 0.0000 | 2.8 (into 1) | 44.8 | 38.7 |
| ss_cold | 0 | 0.049 | 0.0000 | 0.0000 | 2.7 (into 1) | 46.9 | 39.8 |
| ss_hot | 1 | 0.090 | 0.0000 | 0.0000 | 3.7 (into 1) | 53.3 | 47.3 |
| ff_cold | 0 | 0.010 | 0.0000 | 0.0000 | 2.1 (into 1) | 37.9 | 31.9 |
| ff_hot | 0 | 0.030 | 0.0000 | 0.0000 | 2.9 (into 1) | 42.9 | 37.9 |

Plot: doc/plots/model_transfer.png (the settled error from the ideal level by code at each corner: the residual offset after calibration; the model's ladder is ideal, so its DNL and INL are zero by construction).
