# ISELDA

ISELDA is an 8-bit voltage-output DAC macro for the analog subsystem of a general-purpose microcontroller, on
IHP SG13G2. An R-2R ladder of rppd units, switched by hv NMOS devices sized by bit weight, sets a level between
two references (0.30 and 1.58 V: one LSB is 5 mV, the output spans 0.300 to 1.575 V); a two-stage Miller
buffer of sg13_hv devices (VDDA 3.0 to 3.6 V) drives it into 2 pF in parallel with 20 kohm and settles a
full-scale step to half an LSB within 60 ns at the slowest corner. At power-up the buffer trims its own
offset: its feedback and compensation open, it compares the mid-scale ladder level with itself, and the
calibration logic (SystemVerilog, VDDL 1.08 to 1.32 V) runs a successive-approximation search over a signed
5-bit current trim DAC in its first-stage load, 32 clocks after reset; then the ladder follows CODE through a
combinational path. Over -40 to 105 C, mismatch included, the offset after calibration stays within
-0.39 .. 0.69 mV and the DNL within 0.33 LSB. On nominal dice, with the code driven as in bench glitch, the
major-carry glitch stays within 11 mV; mismatched dice and other code drivers give larger glitches. The datasheet
is doc/datasheet.md.

```
            CLK RST_N CODE[7:0]              VREFH VREFL        IBIAS 10 uA
                 |                             |     |              |
   VDDL   +------v-------+  D[7:0] +------+  +-v-----v------+   +---v----+
          |  iselda_cal  |-------->| 14x  |->| R-2R ladder  |   |  bias  |
          |  SAR on the  |  CAL    | lsup |  | rppd, hv NMOS|   | mirror |
   DONE <-|  trim, mux   |-------->| 1.2 V|  | switches     |   +-+----+-+
          |  for CODE    | TRIM4:0 | to   |  +------+-------+  VBP|  VBN|
          +------^-------+-------->| VDDA |         | VLAD        |     |
                 |                 +--+---+   +-----v-------------v-----v--+
                 |                    |       | buffer: PMOS pair, NMOS    |
                 |                    +------>| mirror, CS NMOS, Cc + Rz;  |---+---> VOUT
                 |          CAL, T3..T0, TS   | switches open Cc and the   |   |     2 pF || 20 kohm
                 |                            | feedback in calibration;   |<--+ FB
                 |                            | trim DAC in the mirror load|
                 |                            +-------------+--------------+
                 |   CMP   +--------------------+           | OUT
                 +---------| lsdn: hv inverter, |<----------+
                           | gated by CAL, to   |
                           | VDDL               |      VDDA 3.0-3.6 V (sg13_hv)
                           +--------------------+
```

## Results

Every figure below is from one run: CI (`.ci/run`: `make test`, that is pytest, then `signoff run` on each
configuration of signoff/: bias, core, iselda, ladder, lsdn, lsup; then `make typ CODES=0,255,0,128`) on a clean
clone of commit b29ac24 with an empty HOME, on 2026-12-26, on this machine's 8 cores: 36.7 minutes in all
(2,201 s: `make test` 35 min 0 s, `make typ` 1 min 41 s) and 14,815 CPU seconds (user and system). That is
over the 60 minutes and 5,600 CPU seconds that design review H5 asks and over the 11,364 CPU seconds of the
cost issue's run (32e2a12, on two cores; the two core counts are not the same measure): `signoff/pending`,
ci_time (doc/runs/ci_cost.md, doc/attempts/ci_time.md). The commits after b29ac24 change the docs and the
pending list. Every leaf is drawn (layout/CELL.py) and every bench of
signoff/iselda.toml simulates each leaf's extraction (Magic, capacitance only; the core's with its n-wells'
junctions to the substrate, `make pex`, layout/wells.py: design review H3); the wires between the leaves are
the estimates of spice/iselda_ana.spice (the macro is not assembled). signoff names no cell of the project as
simulated from its schematic; the kit's logic cells of the benches' code path (sg13g2_buf_1, sg13g2_mux2_1)
are, which is why its notes still say "met on the schematic". The five locked corners are tt 3.3 V 27 C;
ss_cold 3.0 V -40 C; ss_hot 3.0 V 105 C; ff_cold 3.6 V -40 C; ff_hot 3.6 V 105 C (VDDL 1.08 V at the slow
corners, 1.32 V at the fast ones); '30 seeds' = mismatch seeds 1-30 at each of those corners, '4 seeds' =
seeds 1-4.

**Verdicts.** Every configuration **SIGNOFF PASS**: iselda 35 of 35 spec items and three planted faults
caught; core (DRC, LVS, extraction, pm at five corners, three planted faults caught); ladder, lsup, lsdn and
bias (DRC, LVS, extraction, their own rows at five corners). pytest 323 passed. `make typ`: green (largest
settled error 0.046 LSB, offset 0.21 mV at code 128, done 18.13 us, unknowns 0). `signoff/pending` holds two
project rows and no row of the specification: core_nw_b1_kit_deck ('tool:': the kit's DRC deck does not check
NW.b1 between the pair's well and the VDDA well; `make rules` stands in, nw_b1 = 0 on every drawn cell) and
ci_time.

| row | limit | worst | spread | runs |
|---|---|---|---|---|
| settle_rise (0 to 255, 2.5 mV) | <= 100 ns | 59.1 ns (ss_hot) | 36.6 .. 59.1 ns | `settle`, five corners, nominal |
| settle_fall (255 to 0, 2.5 mV) | <= 100 ns | 52.0 ns (ss_hot) | 29.9 .. 52.0 ns | `settle`, five corners, nominal |
| ugf | >= 25 MHz | 33.7 MHz (ss_hot) | 33.7 .. 59.0 MHz | `loop`, ss_cold and ss_hot |
| pm | >= 55 deg | 65.3 deg (ff_cold) | 65.3 .. 78.5 deg | `loop`, five corners, least of codes 0/128/255 |
| offset (after the DC search) | +-2 mV | 0.69 mV (ff_hot, seed 4) | -0.39 .. 0.69 mV | `trim`, five corners, 30 seeds |
| dnl | <= 0.5 LSB | 0.330 LSB (ss_hot, seed 15) | 0.037 .. 0.330 LSB | `dnl`, five corners, 30 seeds |
| trim_step | <= 1.2 mV | 0.970 mV (ss_hot) | 0.795 .. 0.970 mV | `trimstep`, five corners, nominal |
| idd | <= 500 uA | 361.4 uA | - | `idd`, tt |
| load_triode | >= 0 mV | 184 mV (ss_cold) | 184 .. 387 mV | `headroom`, five corners |
| input_range | >= 0 mV | 184 mV (ss_cold) | 184 .. 988 mV | `headroom`, five corners |
| function_tt | <= 1 LSB | 0.101 LSB (seed 4) | 0.026 .. 0.101 LSB | `full`, tt, 4 seeds |
| function | <= 1 LSB | 0.177 LSB (ff_hot, seed 1) | 0.026 .. 0.177 LSB | `full`, five corners, 4 seeds |
| offset_full | +-2 mV | 0.57 mV (ss_hot, seed 1) | -0.19 .. 0.57 mV | `full`, five corners, 4 seeds |
| model_settle | <= 15 % | 13.11 % (ff_hot) | 5.31 .. 13.11 % | `model`, five corners, nominal |
| logic_bench | 0 | 0 | - | `logic`: iselda_cal around the model (typical parameters of the extracted leaves) |
| logic_reset | 0 | 0 | - | `logic` (Icarus reset test) |
| flow_violations | 0 | 0 | - | `flow`: stock OpenROAD flow, slow and fast Liberty |
| flow_setup | >= 0 ns | 11.338 ns | - | `flow`, 5 % derate |
| flow_hold | >= 0 ns | 0.117 ns | - | `flow`, 5 % derate |
| settle_rise_70 (stretch) | <= 70 ns | 59.1 ns | - | as settle |
| offset_1mv (stretch) | +-1 mV | 0.69 mV | - | as offset |
| offset_pretrim_sigma (reported) | - | 1.51 mV | 1.42 .. 1.51 mV | `trim`, sigma of 30 seeds a corner |
| pm on the core alone (core.toml) | >= 55 deg | 64.8 deg (ff_cold) | 64.8 .. 78.5 deg | `loop`, five corners, signoff/core.toml |

The project's own rows (design review findings R1..R11, F1..F7, G8, G10 and cases C1..C3), and each drawn leaf's
row in its own configuration:

| row | limit | worst | runs |
|---|---|---|---|
| glitch_peak (G10) | <= 20 mV | 10.7 mV (ss_hot) | `glitch`, five corners, nominal, 127 -> 128 -> 127 (9.4 .. 10.7 mV) |
| glitch_impulse (G10) | <= 0.1 nV s | 0.094 nV s (ss_hot) | `glitch`, five corners, nominal (0.057 .. 0.094 nV s) |
| decide_time (R1, F2) | <= 2000 ns | 834 ns (ff_cold) | `decide`, five corners: sign and magnitude changes from the opposite rail |
| decide_against (F2) | <= 2000 ns | 330 ns (ff_cold) | `decide`, five corners: a kick against the decision, CMP back on the decided side |
| decide_wrong (F2) | 0 | 0 | `decide`, five corners |
| stage2_triode (F3) | >= 0 mV | 28.5 mV (ss_hot) | `headroom`, five corners |
| rtl_search_match (R2, F4) | 0 | 0 | `rtlmatch`, tt and ss_cold, seeds 1-2 |
| full_unknowns (R9) | 0 | 0 | `full`, five corners, 4 seeds |
| function_nominal | <= 1 LSB | 0.046 LSB | `full`, tt, nominal |
| dnl_systematic (R10) | <= 0.1 LSB | 0.081 LSB (ff_hot) | `dnl`, five corners, nominal |
| shifter_flips (C2) | 1 | 1 | `shifter`, five corners x VDDA 3.0/3.6 V x VDDL 1.08/1.32 V |
| shifter_worst_pair (C2) | 1 | 1 | `shifter`, ss_cold, VDDA 3.6 V, 10 seeds |
| shift_drive_rise (R6) | <= 8 ns | 4.58 ns (ss_hot, 3.0 V, 1.08 V) | `shifter`, as shifter_flips (1.83 .. 4.58 ns) |
| shift_drive_fall (R6) | <= 8 ns | 4.42 ns (ss_hot, 3.0 V, 1.08 V) | `shifter`, as shifter_flips (1.74 .. 4.42 ns) |
| trim_drift (C3) | +-2 mV | 0.91 mV (ss_cold, seed 11) | `trim`, five corners, 30 seeds |
| trim_step_seeds (G8) | <= 1.2 mV | 1.158 mV (ss_hot, seed 19) | `trimstep`, ss_hot, 30 seeds (0.960 .. 1.158 mV) |
| ladder_dnl (ladder.toml) | <= 0.1 LSB | 0.061 LSB (ff_hot) | `ladder`: the drawn ladder alone, DC sweep, bit lines at VDDA level (0.035 .. 0.061 LSB) |
| lsup_delay (lsup.toml) | <= 6 ns | 3.97 ns (ss_hot, 3.0 V) | `lsup`: five corners, VDDA 3.0 and 3.6 V, VDDL 1.08 V (1.73 .. 3.97 ns) |
| lsdn_delay (lsdn.toml) | <= 20 ns | 0.88 ns (ss_cold) | `lsdn`: five corners (0.38 .. 0.88 ns) |
| vbp_ratio (bias.toml) | 0.95 .. 1.05 | 1.037 (ff_cold) | `bias`: VBP branch over IBIAS, five corners (1.019 .. 1.037) |
| branch_ua (bias.toml) | <= 40 uA | 32.2 uA (ff_cold) | `bias`: the bias's branch currents, five corners |

Planted faults, each a patch applied to a copy (tests/faults), all six caught: core: trim_row_no_ties (the
trim row's substrate ties left out: `make rules` exits 2 on LU.b), well_gap_narrowed (the VDDA well 0.8 um
from the pair's well: `make rules` exits 2 on nw_b1, where the kit's deck passes it) and scc_gate_on_cal
(S_CC's gate on CAL: pm -61.0 to -57.7 deg); iselda: trim_unit_length_halved (the trim units' length halved:
trim_step 1.65 .. 1.97 mV), keep_inverted (the magnitude's keep decision inverted: logic_bench reads 56
failures) and decide_window_short (a decision window of 3 clocks, CMP read 0.5 us after each trial, before
the slowest corner's comparator decides: logic_bench reads 36 failures).

The drawn cells' configurations (same CI run): DRC no violation in each; LVS matched: core 64 devices and 19
ports, ladder 107 devices and 37 ports, lsup 14 and 8, lsdn 10 and 6, bias 33 and 5 (parallel fingers merged,
shorted dummies dropped); extraction done (wiring: core 774.4 fF, ladder 1,717.6 fF, lsup 23.0 fF, lsdn 14.4 fF,
bias 240.4 fF); `make rules` (outside CI, on the same sources): every count 0 on every drawn cell, nw_b1
among them. The routed logic (`flow`, same run): setup slack 11.338 ns, hold 0.117 ns, no routing DRC, antenna
or electrical violation (doc/flow.md for its cells and area).

Runs outside CI:
- On this round's circuit (sources of bd7d60b, 2026-12-26): `make model` (five corners; the figures of CI
  above to the digits given), `make transfer` (doc/runs/transfer.md: the model's 256 codes at each corner's
  parameters, settled error 0.011 .. 0.103 LSB), `make calibration SIGMA_MV=1.503` (doc/runs/calibration.md:
  at tt and ff_hot, 1,000 offsets a corner calibrated on the model, residual mean and extremes within 0.09 mV
  of the trim bench's 30 seeds: tt +0.158 / -0.273 / +0.600 mV against +0.190 / -0.188 / +0.552 mV, ff_hot
  +0.304 / -0.119 / +0.701 against +0.320 / -0.083 / +0.701 mV), and `make datasheet` (doc/datasheet.md: the
  curves, and the noise (55.6 uV rms, 1 kHz .. 10 MHz) and PSRR (64 dB, set by the ladder) estimates at tt).
- Before this round (2026-12-25, the core before its VDDA row moved and with the schematic's multi-finger
  pair; not run again): `make mc SEEDS=30` (doc/runs/mc.md: 155 runs of `full`, every row met, largest
  settled error 0.235 LSB, offset after the logic's calibration -0.35 .. 0.68 mV, unknowns 0), `make corners`
  (doc/runs/corners.md) and `make crossings` (doc/crossings.md: every row held at six crossings; the longest
  decision 1164 ns, the narrowest trim range 11.58 mV, the largest trim step 0.992 mV).

### Drawn core

`layout/core.py` draws iselda_core (iselda_buf with iselda_trimdac) with the kit's PCells
(doc/plots/core_layout.png): the input pair as single 9 um fingers in two rows, ABBA ABBA over BAAB BAAB,
with a dummy at each end, in the tail's own n-well, 2.20 um of substrate from the VDDA n-well (NW.b1 asks
1.80 um between wells on different nets); the mirror M3/M4 as single fingers D A B B A D; the trim
units in one row, bit 0 in the centre and bits 1, 2, 3 on both sides, the half unit's two devices and a
dummy at each end, under one poly gate bar; M5 and M7 (and the dump node's PMOS) from 7 um x 1 um fingers;
Rz (rppd) and Cc (cmim) beside the output; a tie ring around each row; straight wires (Metal1 up to a row's
Metal2 buses, Metal3 trunks a net, Metal4 to Cc). `signoff/core.toml` checks it; `layout/rules.py` is the
project's own count of LU.b, the wide-metal spacing rules and NW.b1 between n-wells on different nets (each
well's net traced from its n+ taps up the metal stack to the labels, never through p+ active or a channel)
(`make rules`, tests/test_rules.py; every count 0 on the core). The kit's KLayout deck, as signoff runs it,
joins a PMOS's source and drain through its active, so it takes the pair's TAIL well and the VDDA well for
one net and does not check NW.b1 between them: that stands in `signoff/pending` as a 'tool:' row, with
`make rules` (and the core fault well_gap_narrowed) as the check that stands in. The schematic writes the
pair and the mirror as the same single-finger instances (M1[7:0], M2[7:0], M3[1:0], M4[1:0]), so schematic
and layout draw the same mismatch. In `signoff/iselda.toml` the core is listed with its layout key in place of its two leaves.

### Drawn leaves

Every leaf is drawn by its own short script with the kit's PCells (layout/draw.py holds the few shared helpers:
rectangle, via, PCell placement, tie ring, port label, picture), checked by its own configuration of kind
analog (DRC, LVS, extraction and one row on the block alone, at the five corners), and listed with its layout
key in `signoff/iselda.toml`, so every bench of the macro simulates each leaf's extraction (Magic, wiring
capacitance; the core's with its n-wells' junctions). `make layout`, `make lvs`, `make pex` and `make rules`
cover all five. The wires between the leaves are still the estimates of spice/iselda_ana.spice (the macro is
not assembled yet).

| block | script | size | area | its own row (signoff/NAME.toml) | picture |
|---|---|---|---|---|---|
| iselda_core (buffer, trim DAC) | layout/core.py | 116.9 x 127.8 um | 14,934 um2 | pm >= 55 deg (core.toml) | doc/plots/core_layout.png |
| iselda_ladder | layout/ladder.py | 152.7 x 223.7 um | 34,156 um2 | ladder_dnl <= 0.1 LSB (DC sweep of the ladder alone, bit lines at VDDA level) | doc/plots/ladder_layout.png |
| iselda_lsup (x14) | layout/lsup.py | 12.50 x 24.01 um (pitch 12.50 um) | 300 um2 | lsup_delay <= 6 ns (VDDA 3.0 and 3.6 V against VDDL 1.08 V) | doc/plots/lsup_layout.png |
| iselda_lsdn | layout/lsdn.py | 6.40 x 24.88 um | 159 um2 | lsdn_delay <= 20 ns | doc/plots/lsdn_layout.png |
| iselda_bias | layout/bias.py | 52.9 x 96.9 um | 5,120 um2 | vbp_ratio 0.95 .. 1.05, branch_ua <= 40 uA | doc/plots/bias_layout.png |

The ladder's 25 rppd units lie in one row with a dummy at each end, each 2R leg's two units symmetric about the
centre (a linear gradient along the array cancels in every leg), the MSB's leg beside the centre unit, so that
it and the rest of the ladder share one centroid (layout/ladder.py gives the order and its DNL under gradients);
its switches and drivers sit above the array, each bit's group by its legs. Its devices' sizes are read from the
ladder's netlist. The bias's matched devices are drawn in common centroid with dummies (D A B B A D; A B over B A)
and written in the schematic as the same instances. The up-shifter is a row cell (rails across at fixed heights,
IN at the bottom, OUT, OUTB and its latch nodes N, NB at the top).

**The major-carry glitch (design review G10).** bench/glitch.sp steps the whole macro 127 -> 128 -> 127 through the
logic's code path; a row each on the peak of |VOUT - final| (<= 20 mV, 4 LSB) and on the area of |VOUT - final|
over the first 100 ns (<= 0.1 nV s, the 1 LSB step's own delay and settling included). Before: 72 mV and 0.33 nV s
at tt. Three causes, three changes in the ladder (doc/failures.md 53-59, tools/ladder_gen.py):
- the up-shifter's rising edge is fast and its falling edge about 1 ns late, so each switch turned on 1 ns before
  its partner turned off: each gate is now driven through a hold node (a PMOS on one line, an NMOS on the
  shifter's latch node that is the other line's inverse, no feedback), which changes only when the late node
  arrives, so every bit of a code change switches at once;
- the lower bits' steps reach VLAD through more of the ladder's RC than the MSB's: a MIM (10 um side) on the
  MSB leg's middle node delays its step by an RC of the same resistors;
- a node rising through the VREFH switch crosses mid-swing after one falling: the drivers' last stages are
  skewed (1.15) and the MSB's is 9 um.
Bench glitch on every leaf drawn and extracted (CI of b29ac24): 9.4 .. 10.7 mV and 0.057 .. 0.094 nV s over the
five corners, the larger edge at each. These hold on nominal dice, with each code bit through sg13g2_buf_1 and the
logic's mux as in the bench; the peak is set by the skew between the code bits at D7..D0, and mismatched dice and
other code drivers give larger glitches.

The leaf schematics of the buffer, the bias and the two shifters are drawn by hand in xschem as their
circuits; the ladder's and the trim DAC's, being regular arrays, are typed out by tools/spice2sch.py from
xschem/src (the ladder's subcircuit itself by tools/ladder_gen.py).

## Use

```
make typ CODES=0,255,0,128    # whole circuit with its logic at typical: per-code output, trim code, offset;
                              # draws build/typ.png (VOUT and the ladder level, CAL, DONE, the trim code);
                              # fails over 1 LSB of settled error or on an unknown (CI runs it)
make logic                    # the calibration logic for d_cosim and its bench around the model (failures);
                              # the model's parameters from the extracted core at typical, its decision time
                              # the longest of the five corners'
make model                    # the real-number model's parameters and its settling against the transistors,
                              # five corners (build/signoff/model/spec/model/CORNER/params.svh)
make flow                     # iselda_cal through the kit's stock OpenROAD flow (build/flow; doc/flow.md)
make test                     # pytest, then signoff run on each configuration in signoff/ (what CI runs)
```

Outside CI, each recorded under doc/runs or doc/:

```
make corners                  # bench full at the five corners, no mismatch: doc/runs/corners.md
make mc SEEDS=30              # and over mismatch seeds 1-30 (CORNER=tt,ss_hot to choose corners, JOBS=2)
make calibration              # at tt and ff_hot: 1,000 offsets of the pre-trim sigma (the 200 dice' upper
                              # end) calibrated on the model, beside the trim bench's 30 seeds
make spread                   # the pre-trim sigma on 200 dice at tt and the corner of the largest spread
make transfer                 # the model's 256-code transfer at each corner (after make model)
make datasheet                # the datasheet's curves (doc/plots) from their runs (doc/datasheet.toml),
                              # with the noise and PSRR estimates at tt
make crossings                # each block's shortest bench at the crossings (crossings/crossings.toml)
```

Other targets: `make layout`, `make lvs`, `make pex`, `make rules` (every drawn cell: GDS, DRC and LVS,
extraction, the core's with its n-wells' junctions, own rule counts), `make cost` (core-seconds a bench of the last sign-off
run, which CI prints last), `make netlist` (schematics to build/), `make flow-plot` (doc/plots/flow_layout.png
from the last flow run), `make tables` (gm/ID tables, doc/plots/gmid_*.png). `make help` lists them all.

The project needs the sign-off tool `signoff` (installed on the machine, with ngspice 45, xschem, Icarus,
Yosys, KLayout, Magic, Netgen, OpenROAD with its flow scripts in FLOW_HOME, and the IHP SG13G2 kit under
PDK_ROOT), and python3 (3.11 or later, with venv): the first make target that runs the project's Python makes a
virtual environment in build/venv with the packages of requirements.txt, so on such a machine `make typ` and
`make test` need no other set-up. The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every item that failed stands in `signoff/pending`, each with its reason; it is not a sign-off.

## Layout of the repository

| path | what |
|---|---|
| xschem/*.sch | the leaf cells as xschem schematics, netlisted by `make netlist`: iselda_buf, iselda_bias, iselda_lsup and iselda_lsdn drawn by hand (the .sch is the source), with the reason for each size beside the device; iselda_ladder and iselda_trimdac, the two regular arrays, typed out by tools/spice2sch.py from xschem/src |
| xschem/src/*.cir | the subcircuits of the two regular arrays, with the reason for each size (iselda_ladder.cir is typed out by tools/ladder_gen.py, iselda_trimdac.cir is written by hand) |
| spice/ | the SPICE levels: iselda_core (buffer + trim DAC), iselda_ana (the whole macro) |
| rtl/iselda_cal.sv | calibration logic |
| model/ | iselda_rnm.sv, the real-number model of the analog macro, and its Icarus benches (settling, calibration, transfer) |
| flow/ | iselda_cal through the kit's stock OpenROAD flow: config.mk, the SDC, the flow's hooks, sta.tcl, plot.py (doc/flow.md) |
| bench/ | ngspice benches (settle, loop, trimstep, headroom, idd, dnl, full, decide, glitch, shifter; the drawn leaves' own: ladder, lsup, lsdn, bias; noise and psrr for the datasheet) |
| iselda/ | measurement code: linearity (DNL/INL), trimsearch (trim bench), rtlmatch (the logic against the DC search on one die), fullpost (unknowns), typ, runtable (tables of make corners / make mc), model (bench model and the model's parameters), flowcheck (bench flow), records (make calibration, make transfer), spread (make spread: the pre-trim sigma and its interval), plots (the datasheet's curves), cosim (the logic copied into a run folder for d_cosim), cicost (make cost: CI's core-seconds a bench) |
| tests/ | pytest tests, the logic's bench around the model (tests/logic), test inputs (tests/cases), planted faults (tests/faults) |
| layout/ | one script a drawn cell (core.py, ladder.py, lsup.py, lsdn.py, bias.py: KLayout with the kit's PCells) and draw.py (their shared drawing helpers), rules.py (own LU.b, wide-metal spacing and net-aware NW.b1 counts), wells.py (the n-wells' junctions added to the core's extraction: make pex) |
| signoff/ | sign-off configurations (iselda.toml; core.toml, ladder.toml, lsup.toml, lsdn.toml, bias.toml for the drawn cells, which include common/leaf.toml's corners), the locked limits, the pending list |
| crossings/ | the crossing corners (a configuration outside signoff/, so CI does not run it), run by `make crossings` |
| doc/ | datasheet, sizing, review table (R1..R11, F1..F7), design review cases, crossings, flow, failures, attempts (rows missed after three attempts: model_settle, met at the fourth; ci_time), plots; runs/ holds the records of make corners, make mc, make calibration and make transfer |
