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

Every figure below is from the leaf schematics with estimated wire loads (kit `cparasitic`) and kit
devices, run before the core was drawn (its extracted figures: "Drawn core" below). The five locked corners are tt 3.3 V 27 C; ss_cold 3.0 V -40 C;
ss_hot 3.0 V 105 C; ff_cold 3.6 V -40 C; ff_hot 3.6 V 105 C (VDDL 1.08 V at the slow corners, 1.32 V at the
fast ones). CI runs every bench again in `signoff run`; its table is build/signoff/iselda/spec/table.md.

All figures below: `signoff run signoff/iselda.toml -j 8` on 2026-12-25, on the sources of the commit that
added this table, leaf schematics with wire loads; 'five corners' = tt, ss_cold, ss_hot, ff_cold, ff_hot;
'30 seeds' = mismatch seeds 1-30 at each of those corners. The spread is least .. greatest over the runs.

| row | limit | worst | spread | runs |
|---|---|---|---|---|
| settle_rise (0 to 255, 2.5 mV) | <= 100 ns | 54.3 ns (ss_hot) | 35.8 .. 54.3 ns | `settle`, five corners, nominal |
| settle_fall (255 to 0, 2.5 mV) | <= 100 ns | 52.5 ns (ss_hot) | 32.3 .. 52.5 ns | `settle`, five corners, nominal |
| ugf | >= 25 MHz | 35.6 MHz (ss_hot) | 35.6 .. 65.4 MHz (ss corners) | `loop`, ss_cold and ss_hot |
| pm | >= 55 deg | 70.6 deg (ff_cold) | 70.6 .. 85.0 deg | `loop`, five corners, codes 0/128/255 |
| offset (after the DC search) | +-2 mV | 0.72 mV (ff_hot, seed 13) | -0.38 .. 0.72 mV | `trim`, five corners, 30 seeds |
| dnl | <= 0.5 LSB | 0.315 LSB (ss_hot, seed 1) | 0.037 .. 0.315 LSB | `dnl`, five corners, 30 seeds |
| trim_step | <= 1.2 mV | 0.97 mV (ss_hot) | 0.79 .. 0.97 mV | `trimstep`, five corners, nominal |
| idd | <= 500 uA | 354.6 uA | - | `idd`, tt |
| load_triode | >= 0 mV | 184 mV (ss_cold) | 184 .. 387 mV | `headroom`, five corners |
| input_range | >= 0 mV | 184 mV (ss_cold) | 184 .. 988 mV | `headroom`, five corners |
| function_tt | <= 1 LSB | 0.109 LSB (seed 3) | 0.024 .. 0.109 LSB | `full`, tt, 4 seeds |
| function | <= 1 LSB | 0.206 LSB (ss_hot, seed 2) | 0.024 .. 0.206 LSB | `full`, five corners, 4 seeds |
| offset_full | +-2 mV | 0.62 mV (ss_hot, seed 1) | -0.38 .. 0.62 mV | `full`, five corners, 4 seeds |
| logic_reset | 0 | 0 | - | `logic` (Icarus) |
| model_settle, logic_bench, flow_* | | not measured | - | not built yet (signoff/pending) |
| settle_*_70 (stretch) | <= 70 ns | 54.3 ns | - | as settle |
| offset_1mv (stretch) | +-1 mV | 0.72 mV | - | as offset |
| offset_pretrim_sigma (reported) | - | 1.67 mV | 1.56 .. 1.67 mV | `trim`, sigma of 30 seeds a corner |

The project's own rows (design review findings and cases C1..C3):

| row | limit | worst | runs |
|---|---|---|---|
| decide_time (R1) | <= 2000 ns | 286 ns (ss_cold) | `decide`, five corners |
| full_unknowns (R9) | 0 | 0 | `full`, five corners, 4 seeds |
| dnl_systematic (R10) | <= 0.1 LSB | 0.081 LSB (ff_hot) | `dnl`, five corners, nominal |
| shifter_flips (C2) | 1 | 1 | `shifter`, five corners x VDDA 3.0/3.6 V x VDDL 1.08/1.32 V |
| shifter_worst_pair (C2) | 1 | 1 | `shifter`, ss_cold, VDDA 3.6 V, 10 seeds |
| shift_drive_rise / _fall (R6) | <= 8 ns | 2.73 ns (ss_hot, 3.0 V, 1.08 V) | `shifter`, as shifter_flips, after the shifter change below (1.98 ns before) |
| rtl_bench | 0 | 0 | `logic` (Icarus, behavioural comparator) |
| trim_drift (C3) | +-2 mV | 0.99 mV (ss_cold, seed 5) | `trim`, five corners, 30 seeds |
| rtl_search_match (R2, F4) | 0 | 0 (codes -1 and 2) | `rtlmatch`, tt and ss_cold, seeds 1-2, after the shifter change (`signoff sim ... rtlmatch --corner tt --samples 2`, and ss_cold) |
| function_nominal | <= 1 LSB | see doc/runs/corners.md | `full`, no mismatch; CI at tt, `make corners` at the five corners |

Crossings (doc/crossings.md): each block's shortest bench ran once, nominal, outside CI, at six corners
beyond the locked five (slow and cold at 3.6 V; fast and hot at 3.0 V and 1.08 V; slow MOS with fast passives
and fast MOS with slow passives, each at both temperature ends), schematic, on 2026-12-25 (`make crossings`).
Every row held there; the crossings set the narrowest trim range (11.58 mV, slow MOS with fast passives at
-40 C), the largest trim step (0.992 mV, fast MOS with slow passives at 105 C) and the longest decision
(761 ns, slow MOS with fast passives at 105 C).

After that run the level shifter changed (xschem/iselda_lsup.sch: both pull-downs from lv inverters, and
two keepers; doc/failures.md, 21): it adds devices, so every mismatch seed now draws another die, and the
mismatch figures above predate it; the shifter rows were run again (all met), settling at ss_hot reads
54.5 / 52.6 ns (`settle`, nominal), and the DNL sweep at ss_cold fell from 396 s to 20 s nominal
(`signoff sim signoff/iselda.toml dnl --corner ss_cold`, schematic).

That run's spec check took 30.6 minutes on 8 cores. Its verdict was SIGNOFF FAIL for one reason only: the
pending list then held a row (`iselda:spec:*/schematic`) under which nothing failed; that row is removed, and
every other failed item is a row of `signoff/pending` (the model, the logic's bench around it and the flow are
not built yet).

Not built yet, and listed in `signoff/pending` with the reason: the whole sign-off on the extracted core
(the core is drawn now, below; the table above is from the leaf schematics), the real-number model and its
agreement row, the logic's bench around that model, the logic's OpenROAD flow, and three of the four
planted faults.

### Drawn core

`layout/core.py` draws iselda_core (iselda_buf with iselda_trimdac) with the kit's PCells
(doc/plots/core_layout.png): the input pair as single 9 um fingers in two rows, ABBA ABBA over BAAB BAAB,
with a dummy at each end, in the tail's own n-well; the mirror M3/M4 as single fingers D A B B A D; the trim
units in one row, bit 0 in the centre and bits 1, 2, 3 on both sides, the half unit's two devices and a
dummy at each end, under one poly gate bar; M5 and M7 (and the dump node's PMOS) from 7 um x 1 um fingers;
Rz (rppd) and Cc (cmim) beside the output; a tie ring around each row; straight wires (Metal1 up to a row's
Metal2 buses, Metal3 trunks a net, Metal4 to Cc). `signoff/core.toml` checks it; `layout/rules.py` is the
project's own count of LU.b and the wide-metal spacing rules (`make rules`, tests/test_rules.py).

From `signoff run signoff/core.toml -j 2` on 2026-12-25 (extracted core, C only, five corners, nominal):
DRC no violation, LVS 48 devices and 19 ports match, area 15,121 um2 (116.9 x 129.3 um), wiring 794 fF;
the layout fault is caught.

| corner | ugf (MHz) | pm (deg), least of codes 0/128/255 |
|---|---|---|
| tt | 46.1 | 72.2 |
| ss_cold | 58.7 | 72.4 |
| ss_hot | 33.6 | 78.4 |
| ff_cold | 57.7 | 64.7 |
| ff_hot | 36.5 | 66.7 |

`make rules` on the same GDS: every count 0. In `signoff/iselda.toml` the core is listed with its layout key
in place of its two leaves, so every bench that holds the buffer runs it extracted. Run that way so far, each
alone at tt (`signoff sim signoff/iselda.toml BENCH --corner tt -j 2`; the other leaves schematic):

| bench | figures at tt, extracted core |
|---|---|
| loop | ugf 46.1 MHz, pm 72.2 deg (least of codes 0/128/255) |
| trimstep | step 0.877 mV, least step 0.873 mV, range 13.1 mV |
| settle | rise 44.0 ns, fall 39.4 ns |
| trim (30 seeds) | offset -0.26 .. 0.60 mV, pretrim sigma 1.52 mV, drift -0.17 .. 0.78 mV |
| idd | 361.4 uA |
| decide | 426 ns (magnitude change up; sign change up 398 ns), kick cases 0 ns, no wrong level |
| headroom | load 387 mV, pair 577 mV, second stage 42.6 mV |

Not run on the extracted core yet: the other corners of these benches, dnl and full.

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
| tests/ | pytest tests, the logic's Icarus bench (tests/logic), test inputs (tests/cases) |
| layout/ | core.py (the drawn core, KLayout with the kit's PCells), rules.py (own LU.b and wide-metal spacing counts) |
| signoff/ | sign-off configurations (iselda.toml, core.toml for the drawn core), the locked limits, the pending list |
| crossings/ | the crossing corners (a configuration outside signoff/, so CI does not run it), run by `make crossings` |
| doc/ | sizing, review table (R1..R11), design review cases, crossings, failures, plots; runs/ holds the tables of make corners and make mc |
