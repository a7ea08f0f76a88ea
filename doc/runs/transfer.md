# The 256-code transfer of the real-number model at each corner

Command: `make transfer`, 2026-12-26, commit bd7d60b. Each corner's model takes the parameters of that corner's block runs (`make model`). After its calibration the model steps through codes 0..255, 1 us a code, then full scale down and up; settling is to +-2.5 mV of the value at the end of the hold, from the code change at the model's input.

| corner | trim | largest error from ideal (LSB) | DNL (LSB) | INL (LSB) | longest one-code settling (ns) | full-scale rise (ns) | full-scale fall (ns) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.042 | 0.0000 | 0.0000 | 4.7 (into 1) | 43.9 | 38.9 |
| ss_cold | 0 | 0.049 | 0.0000 | 0.0000 | 4.5 (into 1) | 51.2 | 46.8 |
| ss_hot | 0 | 0.103 | 0.0000 | 0.0000 | 6.2 (into 1) | 55.3 | 52.3 |
| ff_cold | 0 | 0.011 | 0.0005 | 0.0005 | 3.8 (into 1) | 33.0 | 31.9 |
| ff_hot | 0 | 0.030 | 0.0000 | 0.0000 | 5.4 (into 1) | 40.5 | 38.6 |

Plot: doc/plots/model_transfer.png (the settled error from the ideal level by code at each corner: the residual offset after calibration; the model's ladder is ideal, so its DNL and INL are zero but for the 2 uV within which the model's output comes to rest).
