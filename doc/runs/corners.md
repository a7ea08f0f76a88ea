# `make corners`

Run on 2026-12-25 with `make corners`: bench `full` (bench/full.sp, the whole circuit with iselda_cal in d_cosim). iselda_core: extracted in 5 of 5 runs (each run's cells.spice); values.csv's netlist column: schematic (the other leaves are schematics). Figures from build/signoff/corners/spec/values.csv; seed 'nominal' is the corner without mismatch.

| corner | seed | code_err_lsb | offset_mv | trim_code | done_us | unknowns |
|---|---|---|---|---|---|---|
| tt | nominal | 0.04564 | 0.210054 | 0 | 23.1264 | 0 |
| ss_cold | nominal | 0.06118 | 0.246469 | 0 | 23.1265 | 0 |
| ss_hot | nominal | 0.08646 | 0.51624 | 0 | 23.1264 | 0 |
| ff_cold | nominal | 0.01866 | -0.0522921 | 0 | 23.1264 | 0 |
| ff_hot | nominal | 0.1543 | 0.151977 | 0 | 23.1264 | 0 |

Runs with a figure missing (a failed run, kept in the table): 0 of 5.

signoff's own judgement of the rows (spec/table.md of the run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit with its logic, no mismatch: reset, calibration, codes 0, 255, 0, 128; largest settled error | at most 1 | 0.1543 | LSB | ff_hot | 0.01866 | 0.1543 | met on the schematic |
