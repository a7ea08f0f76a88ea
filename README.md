# ISELDA

ISELDA is an 8-bit voltage-output DAC macro for the analog subsystem of a general-purpose microcontroller,
on IHP SG13G2: an R-2R ladder of rppd units and a two-stage Miller buffer (sg13_hv devices, 3.0 to 3.6 V)
that trims its own input offset at power-up. A successive-approximation search over a signed 5-bit current
trim DAC, run by the calibration logic (SystemVerilog, 1.08 to 1.32 V), uses the open-loop buffer as its
comparator. With references of 0.30 and 1.58 V one LSB is 5 mV and the output spans 0.300 to 1.575 V,
into 2 pF in parallel with 20 kohm, over -40 to 105 C.

```
 logic (VDDL)                          analog (VDDA, sg13_hv)
 CLK, RST_N, CODE[7:0]                  VREFH 1.58 V  VREFL 0.30 V                     IBIAS 10 uA
 [iselda_cal] --D[7:0]---> 8x[lsup] --> [iselda_ladder: drivers and NMOS switches     [iselda_bias: NMOS diode,
   sync(cmp), SAR on        (1.2->3.3 V)  by weight, R-2R of rppd] --VLAD--+           gm1 replica -> VBN]
   trim, rounding   --CAL--> 1x[lsup] --CAL,CALB--------------+             |           VBP |  VBN |
                    --TRIM[4:0]--> 5x[lsup] --T,TB--> [iselda_trimdac: 4b + sign + half unit] |     |
   ^                                                   | TRP/TRN             v                v     |
   +-- CMP <-- [iselda_lsdn: hv inverter gated by CAL,  +----> [iselda_buf: PMOS pair, NMOS mirror,  |
                down-shift to VDDL] <------ OUT -------------- CS NMOS, Cc+Rz+S_CC, S_FB, S_CAL] --+--> VOUT
```

Normal mode (CAL = 0): unity-gain follower of the ladder, Miller-compensated. Calibration (CAL = 1, after
reset): code 128, Cc and the feedback opened, both inputs on the ladder; the logic decides the trim's sign,
then its magnitude MSB first, 8 clocks of 2 MHz a decision, and the trim DAC's half unit makes the search
round. Then CAL falls, and the ladder follows CODE through a combinational mux (no clock in the code path).

## Results

Every figure below is from one run: CI (`.ci/run`, which runs `make test`: pytest, then `signoff run` on
signoff/core.toml and signoff/iselda.toml) on a clean clone of commit 0c133db with an empty HOME, on
2026-12-25, 8 cores, 19.2 minutes in all (the iselda spec check 1114 s). The drawn core iselda_core (the
buffer with its trim DAC, layout/core.py) is simulated extracted (Magic, capacitance only) in every bench
that holds it; the other leaves (ladder, shifters, bias) are their schematics with estimated wire loads
(kit `cparasitic`) and kit devices, which is why signoff marks each row "met on the schematic". The five
locked corners are tt 3.3 V 27 C; ss_cold 3.0 V -40 C; ss_hot 3.0 V 105 C; ff_cold 3.6 V -40 C; ff_hot 3.6 V
105 C (VDDL 1.08 V at the slow corners, 1.32 V at the fast ones); '30 seeds' = mismatch seeds 1-30 at each
of those corners, '4 seeds' = seeds 1-4. Verdicts: core SIGNOFF PASS; iselda SIGNOFF OPEN, 28 of 33 spec
items passed and the five others are rows of `signoff/pending` (the model, the logic's bench around it and
the flow, not built yet). Only SIGNOFF PASS is signed off.

| row | limit | worst | spread | runs |
|---|---|---|---|---|
| settle_rise (0 to 255, 2.5 mV) | <= 100 ns | 54.9 ns (ss_hot) | 35.8 .. 54.9 ns | `settle`, five corners, nominal |
| settle_fall (255 to 0, 2.5 mV) | <= 100 ns | 51.0 ns (ss_hot) | 30.5 .. 51.0 ns | `settle`, five corners, nominal |
| ugf | >= 25 MHz | 33.6 MHz (ss_hot) | 33.6 .. 58.9 MHz | `loop`, ss_cold and ss_hot |
| pm | >= 55 deg | 64.8 deg (ff_cold) | 64.8 .. 78.5 deg | `loop`, five corners, least of codes 0/128/255 |
| offset (after the DC search) | +-2 mV | 0.71 mV (ff_hot, seed 26) | -0.33 .. 0.71 mV | `trim`, five corners, 30 seeds |
| dnl | <= 0.5 LSB | 0.327 LSB (ff_hot, seed 23) | 0.036 .. 0.327 LSB | `dnl`, five corners, 30 seeds |
| trim_step | <= 1.2 mV | 0.969 mV (ss_hot) | 0.795 .. 0.969 mV | `trimstep`, five corners, nominal |
| idd | <= 500 uA | 361.4 uA | - | `idd`, tt |
| load_triode | >= 0 mV | 184 mV (ss_cold) | 184 .. 387 mV | `headroom`, five corners |
| input_range | >= 0 mV | 184 mV (ss_cold) | 184 .. 988 mV | `headroom`, five corners |
| function_tt | <= 1 LSB | 0.145 LSB (seed 4) | 0.035 .. 0.145 LSB | `full`, tt, 4 seeds |
| function | <= 1 LSB | 0.175 LSB (ss_hot, seed 3) | 0.033 .. 0.175 LSB | `full`, five corners, 4 seeds |
| offset_full | +-2 mV | 0.58 mV (ff_hot, seed 1) | -0.29 .. 0.58 mV | `full`, five corners, 4 seeds |
| logic_reset | 0 | 0 | - | `logic` (Icarus) |
| model_settle, logic_bench, flow_* | | not measured | - | not built yet (signoff/pending) |
| settle_*_70 (stretch) | <= 70 ns | 54.9 ns | - | as settle |
| offset_1mv (stretch) | +-1 mV | 0.71 mV | - | as offset |
| offset_pretrim_sigma (reported) | - | 1.07 mV | 1.03 .. 1.07 mV | `trim`, sigma of 30 seeds a corner |
| pm on the core alone (core.toml) | >= 55 deg | 64.8 deg (ff_cold) | 64.8 .. 78.5 deg | `loop`, five corners, signoff/core.toml |

The project's own rows (design review findings R1..R11, F1..F7 and cases C1..C3):

| row | limit | worst | runs |
|---|---|---|---|
| decide_time (R1, F2) | <= 2000 ns | 828 ns (ff_cold) | `decide`, five corners: sign and magnitude changes from the opposite rail |
| decide_against (F2) | <= 2000 ns | 280 ns (ff_cold) | `decide`, five corners: a kick against the decision, CMP back on the decided side |
| decide_wrong (F2) | 0 | 0 | `decide`, five corners |
| stage2_triode (F3) | >= 0 mV | 28.5 mV (ss_hot) | `headroom`, five corners |
| rtl_search_match (R2, F4) | 0 | 0 | `rtlmatch`, tt and ss_cold, seeds 1-2 |
| full_unknowns (R9) | 0 | 0 | `full`, five corners, 4 seeds |
| function_nominal | <= 1 LSB | 0.046 LSB | `full`, tt, nominal |
| dnl_systematic (R10) | <= 0.1 LSB | 0.081 LSB (ff_hot) | `dnl`, five corners, nominal |
| shifter_flips (C2) | 1 | 1 | `shifter`, five corners x VDDA 3.0/3.6 V x VDDL 1.08/1.32 V |
| shifter_worst_pair (C2) | 1 | 1 | `shifter`, ss_cold, VDDA 3.6 V, 10 seeds |
| shift_drive_rise / _fall (R6) | <= 8 ns | 2.73 ns (ss_hot, 3.0 V, 1.08 V) | `shifter`, as shifter_flips |
| rtl_bench | 0 | 0 | `logic` (Icarus, behavioural comparator) |
| trim_drift (C3) | +-2 mV | 0.87 mV (ss_cold, seed 12) | `trim`, five corners, 30 seeds |

The core's configuration (signoff/core.toml, same CI run): DRC no violation, LVS 48 devices and 19 ports
matched, area 14,770 um2, extraction done, pm met at five corners, both planted faults caught (the trim row's
substrate ties left out, counted by `make rules` as LU.b violations; S_CC's gate on CAL, which reads -61 to
-58 deg and fails pm).

Runs outside CI, on the same circuit with the extracted core (2026-12-25):
- `make mc SEEDS=30` (`full` with its logic, five corners, nominal and seeds 1-30, doc/runs/mc.md): 155 runs,
  every row met: largest settled error 0.235 LSB (ss_hot, seed 23), offset after the logic's calibration
  -0.35 .. 0.68 mV, unknowns 0; `make corners` (doc/runs/corners.md): 0.019 .. 0.154 LSB.
- `make crossings` (doc/crossings.md): each block's shortest bench at six crossings beyond the locked corners;
  every row held; the crossings set the longest decision (1164 ns, slow MOS with fast passives at 105 C),
  the narrowest trim range (11.58 mV) and the largest trim step (0.992 mV).

### Drawn core

`layout/core.py` draws iselda_core (iselda_buf with iselda_trimdac) with the kit's PCells
(doc/plots/core_layout.png): the input pair as single 9 um fingers in two rows, ABBA ABBA over BAAB BAAB,
with a dummy at each end, in the tail's own n-well; the mirror M3/M4 as single fingers D A B B A D; the trim
units in one row, bit 0 in the centre and bits 1, 2, 3 on both sides, the half unit's two devices and a
dummy at each end, under one poly gate bar; M5 and M7 (and the dump node's PMOS) from 7 um x 1 um fingers;
Rz (rppd) and Cc (cmim) beside the output; a tie ring around each row; straight wires (Metal1 up to a row's
Metal2 buses, Metal3 trunks a net, Metal4 to Cc). `signoff/core.toml` checks it; `layout/rules.py` is the
project's own count of LU.b and the wide-metal spacing rules (`make rules`, tests/test_rules.py; every count 0
on the core). In `signoff/iselda.toml` the core is listed with its layout key in place of its two leaves.

The leaf schematics of the buffer, the bias and the two shifters are drawn by hand in xschem as their
circuits; the ladder's and the trim DAC's, being regular arrays, are typed out by tools/spice2sch.py from
xschem/src (the ladder's subcircuit itself by tools/ladder_gen.py).

## Use

```
make typ CODES=0,255,0,128    # whole circuit with its logic at typical: per-code output, trim code, offset
make corners                  # that run at the five corners, no mismatch: table in doc/runs/corners.md
make mc SEEDS=30              # and over mismatch seeds 1-30 (CORNER=tt,ss_hot to choose corners, JOBS=2)
make test                     # pytest, then signoff run on each configuration in signoff/
make crossings                # each block's shortest bench at the crossings (crossings/crossings.toml), outside CI
```

Other targets: `make layout`, `make lvs`, `make pex`, `make rules` (the drawn core: GDS, DRC and LVS,
extraction, own rule counts), `make netlist` (schematics to build/), `make logic` (the calibration logic for d_cosim and
its Icarus bench with the reset test), `make tables` (gm/ID tables, doc/plots/gmid_*.png).

The project needs the sign-off tool `signoff` (installed on the machine, with ngspice 45, xschem, Icarus
and the IHP SG13G2 kit under PDK_ROOT). The last line of `signoff run` is the verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending`, each with its
reason; it is not a sign-off.

## Layout of the repository

| path | what |
|---|---|
| xschem/*.sch | the leaf cells as xschem schematics, netlisted by `make netlist`: iselda_buf, iselda_bias, iselda_lsup and iselda_lsdn drawn by hand (the .sch is the source), with the reason for each size beside the device; iselda_ladder and iselda_trimdac, the two regular arrays, typed out by tools/spice2sch.py from xschem/src |
| xschem/src/*.cir | the subcircuits of the two regular arrays, with the reason for each size (iselda_ladder.cir is typed out by tools/ladder_gen.py, iselda_trimdac.cir is written by hand) |
| spice/ | the SPICE levels: iselda_core (buffer + trim DAC), iselda_ana (the whole macro) |
| rtl/iselda_cal.sv | calibration logic |
| bench/ | ngspice benches (settle, loop, trimstep, headroom, idd, dnl, full, decide, shifter) |
| iselda/ | measurement code: linearity (DNL/INL), trimsearch (trim bench), rtlmatch (the logic against the DC search on one die), fullpost (unknowns), typ, runtable (tables of make corners / make mc) |
| tests/ | pytest tests, the logic's Icarus bench (tests/logic), test inputs (tests/cases), planted faults (tests/faults) |
| layout/ | core.py (the drawn core, KLayout with the kit's PCells), rules.py (own LU.b and wide-metal spacing counts) |
| signoff/ | sign-off configurations (iselda.toml, core.toml for the drawn core), the locked limits, the pending list |
| crossings/ | the crossing corners (a configuration outside signoff/, so CI does not run it), run by `make crossings` |
| doc/ | sizing, review table (R1..R11, F1..F7), design review cases, crossings, failures, plots; runs/ holds the tables of make corners and make mc |
