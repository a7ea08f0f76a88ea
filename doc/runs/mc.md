# `make mc SEEDS=2 CORNER=ss_hot`

Run on 2026-12-25 with `make mc SEEDS=2 CORNER=ss_hot`: bench `full` (bench/full.sp, the whole circuit with iselda_cal in d_cosim), core and leaves: schematic. Figures from build/signoff/mc/spec/values.csv; seed 'nominal' is the corner without mismatch.

| corner | seed | code_err_lsb | offset_mv | trim_code | done_us | unknowns |
|---|---|---|---|---|---|---|
| ss_hot | nominal | 0.08646 | 0.51624 | 0 | 23.1264 | 0 |
| ss_hot | 1 | 0.05572 | 0.215863 | -1 | 23.1264 | 0 |
| ss_hot | 2 | 0.20522 | -0.0999552 | 2 | 23.1264 | 0 |

Runs with a figure missing (a failed run, kept in the table): 0 of 3.

signoff's own judgement of the rows (spec/table.md of the run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit with its logic: reset, calibration, codes 0, 255, 0, 128; largest settled error from the ideal level | at most 1 | 0.20522 | LSB | ss_hot sample 2 | 0.05572 | 0.20522 | met on the schematic |
| Whole circuit with its logic at every corner: reset, calibration, codes 0, 255, 0, 128; largest settled error | at most 1 | 0.20522 | LSB | ss_hot sample 2 | 0.05572 | 0.20522 | met on the schematic |
| Offset at code 128 after the calibration logic has run, whole circuit in transient | at least -2, at most 2 | 0.21586 | mV | ss_hot sample 1 | -0.099955 | 0.21586 | met on the schematic |
| Design review R9: unknown values seen on cmp and trim in the whole-circuit run | at most 0 | 0 |  | ss_hot sample 1 | 0 | 0 | met on the schematic |
| Whole circuit with its logic, no mismatch: reset, calibration, codes 0, 255, 0, 128; largest settled error | at most 1 | 0.08646 | LSB | ss_hot | 0.08646 | 0.08646 | met on the schematic |
