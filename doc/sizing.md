# ISELDA buffer core: sizing

The buffer (`iselda_buf`), its trim DAC (`iselda_trimdac`) and the bias (`iselda_bias`) are sized by gm/ID
from the kit's own curves. `make tables` (tools/tables.py) sweeps sg13_hv_nmos and sg13_hv_pmos at
|Vds| = 1.0 V, W = 10 um, L = 0.45 (nmos) or 0.40 (pmos), 1, 2 and 4 um, for tt at -40, 27 and 105 C and
for ss and ff at -40 and 105 C, and writes `build/tables/<device>_<process>_<temp>.csv` (columns L_um, vgs,
id_A, id_w_A_per_um, gm_S, gm_id, gds_S, gm_gds) and the plots below (tt; 27 C solid, -40 C dashed,
105 C dotted).

![nmos](plots/gmid_nmos.png)
![pmos](plots/gmid_pmos.png)

Method (the two design notes cited in the specification): the phase-margin relation
PM = 90 - atan(GBW/p2) + atan(GBW/z_LHP), GBW = gm1/(2 pi Cc), p2 = gm2 Cc/(C1 C2 + Cc (C1 + C2)),
second-stage current from p2 then +25 %, gm/ID chosen per role, then W = ID/(ID/W) from the table.

## Table points

| device | role | table point (device, L, gm/ID at tt) | ID/W | current | size |
|---|---|---|---|---|---|
| M1, M2 | input pair | pmos, L 1, gm/ID 11 | 0.34 uA/um | 25 uA | 72/1 um (72 um2 > 20): eight single 9/1 um instances each |
| M3, M4 | mirror load (TRN, TRP) | nmos, L 2, gm/ID 8 | 1.22 uA/um | 25 uA | 20/2 um, M4 20.14/2 um (40 um2 > 30): two single 10/2 (10.07/2) um instances each |
| M6 | second stage | nmos, L 0.45, gm/ID 12 | 2.9 uA/um | 215 uA (code 128) | 72/0.45 um |
| M5 | tail | pmos, L 1, gm/ID 6 | 1.43 uA/um | 50 uA | 5 fingers of 7/1 um |
| M7 | second-stage source | pmos, L 1, gm/ID 6 | 1.43 uA/um | 250 uA | 25 fingers of 7/1 um |
| XMP1 (bias) | VBP diode | pmos, L 1, gm/ID 6 | 1.43 uA/um | 10 uA | 7/1 um |
| XMN1, XMN2 (bias) | IBIAS diode and its mirror | nmos, L 4, gm/ID 8 | 0.59 uA/um | 10 uA | 16/4 um |
| XMRA, XMRB (bias) | gm1 replica | pmos, L 1, gm/ID 11 (pair's density) | 0.35 uA/um | 5 uA | 14.4/1 um |
| trim units | unit sink | nmos, L 4 at gm/ID 7 scaled by L to 12 um | 0.25 uA/um | 0.25 uA | 1/12 um, one instance a unit |

Why these points:
- gm1: GBW >= 30 MHz at ss_hot with Cc at wcs needs gm1 >= 207 uS; the tail's 50 uA (slew 50 V/us into
  1 pF, budget 60 uA) at gm/ID 11 gives 275-280 uS at tt and 230 uS at ss_hot. L = 1 um for matching and
  gm/gds ~ 700; sigma of the pair's difference 4.5 mV um x sqrt(2)/sqrt(72 um2) = 0.75 mV.
- Mirror load: gm/ID 8 (not equal to M6's 12) halves its offset share: gm3/gm1 x 7 mV um x sqrt(2)/sqrt(40)
  = 0.73 x 1.57 = 1.1 mV. Its Vgs (0.82 V) differs from M6's (0.72 V); with M3 = M4 = 20/2 um the Vds
  difference cost -0.45 mV of closed-loop offset and -0.63 mV at the comparator-mode trip (output at
  mid-supply, half unit off) at tt. M4 is drawn 0.7 % wider (20.14 um) so that the trip sits at 0 mV at
  tt: the calibration's half-unit overdrive is then symmetric (+-0.44 mV). The closed-loop offset at
  trim 0 is then -0.05 to +0.52 mV over the five corners; the difference between trip and closed loop
  (the finite open-loop gain with 20 kohm, about 0.2 mV at tt) is what calibration leaves.
  Estimated pre-trim sigma sqrt(0.75^2 + 1.1^2) = 1.33 mV. A first check gave 1.26 mV (mean -0.99 mV) over 20
  seeds at tt (`signoff sim ... trimstep --samples 20`, offset at trim 0 in each run's log, M4 = 20 um then);
  the trim step over those seeds was 0.87-1.05 mV. Measured over 200 dice, see the trim-range budget below.
- Pair and mirror as single-finger instances: the kit's mismatch library draws delvto and factuo with a
  sigma over sqrt(m l w) (w the total width, any ng) but the length and width errors (an absolute 3 nm) once
  an instance. One 8-finger instance therefore shares one length error that eight drawn fingers average, and
  a schematic written with ng = 8 draws more length mismatch than the drawn core. The schematic
  (xschem/iselda_buf.sch) writes M1 and M2 as eight single 9/1 um instances each (M1[7:0], M2[7:0]) and M3
  and M4 as two single fingers each (M3[1:0] 10/2 um, M4[1:0] 10.07/2 um), the devices that layout/core.py
  draws; `make lvs` (signoff/core.toml, DRC and LVS) matches 64 devices and 19 ports (48 before, with the
  multi-finger instances). M5, M6 and M7 stay multi-finger instances in the schematic (the extraction splits
  them into fingers): the tail's error is common to both halves and the second stage's is divided by the
  first stage's gain. Bench trim's pretrim_mv over seeds 1-30 at tt (commit 5f04f76, `signoff sim
  signoff/iselda.toml trim --corner tt --samples 30 -j 3`, with and without `--schematic`): 1.138 mV on the
  schematic, 1.055 mV on the extracted core; over seeds 1-200 at tt (schematic: the same command with
  `--samples 200`, commit 8f62b2c; extracted: doc/runs/spread.md) 1.488 mV (95 % interval 1.355-1.650 mV)
  against 1.328 mV (1.209-1.473 mV). The two views draw their devices in different orders, so a seed is not
  the same die in both, and the sigmas of two samples of 200 differ by up to 15 % by chance (95 %). A hand
  analysis of those 400 dice (each run's deck again with ngspice's `listing runnable`, which prints every
  instance's drawn w, l, delvto and factuo; not a bench of the project) fitted each die's pretrim_mv by least squares
  on the summed normalised draws of M1, M2, M3 and M4 (16 terms): residual 0.012 mV (extracted) and
  0.017 mV (schematic), the same sensitivities in both views to 2 % (delvto: 0.19 mV a finger-sigma in
  the pair, 0.57 mV in the mirror), and so one population sigma, 1.394 mV in both views (pair 0.56 mV a
  half, mirror 0.81 mV a half). Schematic and drawn core now carry the same mismatch.
- M6 and M7: with Cc = 1 pF, C2 ~ 2.1 pF and C1 ~ 0.2 pF, p2 = 2.5 x GBW (44 MHz at tt) needs
  gm2 = 2 pi 110 MHz x (C1 C2/Cc + C1 + C2) = 1.9 mS, 160 uA at gm/ID 12; +25 % for parasitics and the 47 uA
  of the 20 kohm load at code 128 give I2 = 250 uA (the 25-finger copy of the 10 uA VBP diode; 266 uA
  measured). M6 at L = 0.45 keeps C1 small (gate 32 um2); gm2 = 2.3-2.7 mS at tt over the codes.
- Tail and M7 share VBP and L, so they run at the diode's density: their Vdsat (0.23 V, vdss at tt) fits
  the headroom at ss_cold, 3.0 V, top code: VDDA - VIN = 1.425 V against |Vgs1| + Vdsat5 + 0.1 = 1.25 V.
- Cc = cmim 26 x 26 um: 1.02 pF typ, 1.12 pF wcs, 0.92 pF bcs (measured).
- Rz: Rz + Ron(S_CC) >> 1/gm2 (<= 0.53 kohm) puts the zero in the left half plane near GBW. The length of
  the rppd came from `loop` runs:

  | Rz (rppd 1 um x L) | PM ff_cold (least of codes) | UGF ss_hot |
  |---|---|---|
  | 5 um, 1.35 kohm | 55.0 deg | 26.6 MHz |
  | 8 um | 62.4 deg | 28.1 MHz |
  | 11 um | 68.1 deg | 30.6 MHz |
  | 14 um, 3.7 kohm (chosen) | 70.9 deg | 35.0 MHz |

  Ron(S_CC) = 0.12-0.30 kohm over the corners (1/gds of the switch at the operating point).
- Trim step = I_unit/gm1. The unit current is made to track gm1 (below), step = DV/80 with DV = 72 mV.

## Trim unit current that tracks gm1

Design review case C3: a trim latched cold and used hot. With the unit current a fixed copy
of IBIAS (the first cut: the units were fingers of the IBIAS diode), the step went with 1/gm1: 0.81 mV at
ss_cold, 1.11 mV at ss_hot, 0.77 mV at ff_cold. Closed loop at code 128, tt models, trim found at one
temperature (least |offset| over the 31 codes) and measured at the other (hand runs of the trimstep deck
with `.temp` changed):

| case | fixed unit: found -40 C, at 105 C | tracking unit: found -40 C, at 105 C |
|---|---|---|
| deliberate 8 mV input offset, tt | -0.26 -> -3.17 mV (code -10) | -0.17 -> -0.45 mV (code -9) |
| deliberate 8 mV input offset, ss | | -0.02 -> -0.27 mV (code -9) |
| mismatch seed 19, tt | +0.17 -> -0.42 mV (code -3, 2.7 mV offset) | -0.02 -> -0.05 mV (code +2, -1.8 mV offset) |

(The seed draws differ between the two columns because the bias netlist changed.)

The bias now sets VBN from a replica of the input pair at the pair's current density (one tail finger,
10 uA, 14.4/1 um halves) whose gates are DV = 10 uA x 7.2 kohm (rppd) apart; I_B - I_A = gm_r DV with
gm_r = gm1/5 feeds an NMOS diode of 16 unit fingers. Step = I_unit/gm1 = DV/80: 0.88 mV at tt, 0.93/0.97 mV
at ss_cold/ss_hot, 0.80/0.82 mV at ff_cold/ff_hot. Every branch hangs from IBIAS through VBP: nothing is
self-biased. The replica's own mismatch moves the step: 12 seeds at ss_hot gave step 0.96-1.14 mV, range
sigma 2.5 % (with 8 diode fingers and DV = 36 mV it was 3.9 % and the step reached 1.20 mV).

## Headroom estimate used by bench/headroom.sp

The bench finds devices by their nets: Vdsat = (Vgs - Vth) + 3 Ut (Ut at 105 C), Vth from a same-size
device in the bench. Compared with the kit's vdss (schematic, code 128): tt M3 0.22 vs estimate 0.33 V,
pair 0.15 vs 0.20 V; ss_hot pair 0.18 vs 0.20 V, M3 0.25 vs 0.36 V; ff_cold M3 0.19 vs 0.32 V. With 2 Ut the
pair estimate at ss_hot (0.17 V) was below vdss (0.18 V), so 3 Ut is used.

## Results (schematic with wire loads, benches through signoff)

| corner | loop ugf_mhz | loop pm_deg | trimstep step_mv | range_mv | headroom load_margin_mv | pair_margin_mv |
|---|---|---|---|---|---|---|
| tt | 49.8 | 78.7 | 0.88 | 13.1 | 387 | 577 |
| ss_cold | 65.4 | 78.0 | 0.93 | 13.9 | 184 | 184 |
| ss_hot | 35.6 | 85.0 | 0.97 | 14.5 | 270 | 270 |
| ff_cold | 62.7 | 70.6 | 0.79 | 11.9 | 353 | 904 |
| ff_hot | 38.5 | 72.9 | 0.82 | 12.3 | 264 | 988 |

ugf and pm are the least over codes 0, 128 and 255 (0.3, 0.94, 1.575 V); the UGF sits above gm1/(2 pi Cc)
because the left-half-plane zero lifts the loop gain near crossover. For the range against the pre-trim
spread, see the trim-range budget below.

## Trim-range budget

The trim DAC's reach each way (trimstep's range_mv: half the span from code -15 to +15) must cover 4.5 sigma
of pre-trim offset plus 1 mV of systematic offset at the narrowest corner, with sigma taken at the upper end
of its 95 % interval.

Pre-trim sigma (`make spread` on commit 1eba5b5, 2026-12-26, doc/runs/spread.md; bench trim's pretrim_mv,
the closed-loop offset at code 128, trim 0, extracted core):
- screen, seeds 1-30 at the five corners: sigma 1.027 (ss_cold) to 1.071 mV (ff_hot), each corner's offsets
  correlating 0.9995 or more with tt's; ff_hot is the corner of the largest spread (ss_hot, 1.067 mV, is
  within 0.4 % of it: the two hot corners are not told apart by 30 seeds, and both lie 1-1.5 % above tt).
  Seeds 1-30 are a low sample: seeds 31-200 at tt read 1.365 mV.
- seeds 1-200 at tt: sigma 1.328 mV, 95 % interval 1.209-1.473 mV (mean +0.333 mV);
- seeds 1-200 at ff_hot: sigma 1.356 mV, 95 % interval 1.235-1.503 mV (mean +0.277 mV).

Upper end: sigma = 1.503 mV (the record's sigma_upper_mv). 4.5 x 1.503 + 1 = 7.76 mV. (The fit of the
pair's and mirror's draws above gives the population sigma at tt, 1.394 mV, inside both intervals.)

Range (commit a6dc668, the record's circuit; `signoff sim signoff/iselda.toml trimstep --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`, nominal): 13.12 (tt), 13.92 (ss_cold), 14.50 (ss_hot), 11.88
(ff_cold), 12.29 mV (ff_hot); narrowest at ff_cold. Over seeds 1-30 at ff_cold (`trimstep --corner ff_cold
--samples 30`: the bias replica's mismatch moves the step) 11.30-12.86 mV, sigma 0.39 mV.

Budget met: the least range over those seeds, 11.30 mV, exceeds 7.76 mV by 3.5 mV; it covers
(11.30 - 1)/1.503 = 6.9 upper-end sigmas. The narrowest crossing beyond the locked corners (x3c, nominal,
doc/crossings.md) reads 11.58 mV. The pre-trim sigma that the narrowest nominal range allows is
(11.88 - 1)/4.5 = 2.4 mV.

Hand runs outside signoff (tt unless said; not benches of the project):
- Analog supply current, core + bias at code 128 into 20 kohm, tt: 355 uA from VDDA without IBIAS (second
  stage 266 uA, tail 53 uA, bias branches 32 uA, trim 4 uA).
- Follower step 0.3 -> 1.575 -> 0.3 V at the input (2 ns edges, 10 kohm source, 2 pF || 20 kohm): within
  2.5 mV 40 ns (rise) and 38 ns (fall) after the input edge.
- Comparator mode (CAL=1, S_CC open), +-0.125 uA (half a unit) about the trip current at TRP, from the
  opposite rail: output crosses mid-supply 230-260 ns (up) and 180-220 ns (down) after the flip at tt,
  ss_hot, ss_cold and ff_cold (3.6 V); budget 2 us. The project's `decide` bench (whole macro, half unit
  flipped by TRIM4) gave decide_ns 263 (tt), 180 (ss_cold), 158 (ss_hot), 503 (ff_cold), 443 (ff_hot).
- S_CR (Cc branch to VSS while CAL=1): without it the open branch between S_CC and Rz floated; the first
  fall of OUT from the top rail drove it below VSS, S_CC conducted through its source and Cc came back
  into the loop: `decide` at tt saw the output ramp at 0.14 V/us and no decision in 6 us.

## N-well junctions (design review H3: an estimate on a copy of the extracted core)

The extraction (Magic, capacitance only) and the kit's MOS models leave out each n-well's junction to the
substrate. The core's two wells (build/gds/iselda_core.gds, NWell 31/0, each well's net traced by
layout/rules.py's well_nets): the pair's well on TAIL, 27.80 x 33.80 um, 939.64 um2 and 123.20 um of edge;
the VDDA well, 54.64 x 21.10 um, 1152.90 um2 and 151.48 um.

The kit has no plain n-well diode; two of its models hold an n-well-to-substrate junction:
- libs.tech/ngspice/models/diodes.lib, subcircuit ddnwpsub (the isolation box's n-tub to the substrate), at
  xd = 0: doutcaparea_mod cj = 70.13 aF/um2, mj = 0.3874, vj = 0.3357 V (area); cjsw = 471.3 aF/um,
  mjsw = 0.2843, php = 0.6372 V (edge); doutcapcorner_mod cjsw = 389.8 aF/um, mjsw = 0.3029, php = 0.51 V
  over pj = 14.4 um (corners).
- libs.tech/ngspice/models/sg13g2_esd.lib, dsub_2kv_mod (the ESD diodes' n-well to the substrate):
  cj = 99.77 aF/um2, vj = 0.4547 V, grading ngspice's default 0.5, no edge term.
The process specification (libs.doc/doc/SG13G2_os_process_spec.pdf) gives MOS junction and wiring
capacitances, no n-well figure.

Each well's capacitance from these figures (ngspice AC at 1 MHz on the diodes alone, a hand run):

| well | reverse bias | ddnwpsub figures, -40 / 27 / 105 C | dsub_2kv_mod, 27 C |
|---|---|---|---|
| TAIL | 1.3 V | 75.3 / 81.8 / 76.4 fF | 47.7 fF |
| TAIL | 2.6 V | 63.8 / 68.3 / 62.8 fF | 36.2 fF |
| VDDA | 3.0 V | 74.8 / 79.9 / 73.3 fF | 41.7 fF |
| VDDA | 3.6 V | 71.1 / 75.8 / 69.5 fF | 38.5 fF |

The larger (ddnwpsub) figures are added as diodes, substrate (VSS) to each well, on a copy of the extracted
core: build/h2/iselda_core_nw.spice (the smaller, dsub_2kv_mod, in build/h2/iselda_core_nwesd.spice);
build/h2/iselda_core_ext.spice is the unmodified copy of build/extracted/iselda_core.spice. Each runs
through a copy of signoff/iselda.toml whose iselda_core [[cell]] names the copy as its schematic
(build/h2/iselda_ext.toml, iselda_nw.toml, iselda_nwesd.toml): `signoff sim build/h2/iselda_ext.toml settle
--corner ss_hot,ff_cold -j 1 --out build/h2/h3_settle_ext`, the same with iselda_nw.toml (h3_settle_nw) and
iselda_nwesd.toml (h3_settle_nwesd, -j 2), and `loop` with iselda_ext.toml and iselda_nw.toml
(h3_loop_ext, h3_loop_nw), 2026-12-26. bench/settle.sp was the work tree's (a change of its time stepping
under way, not committed: code edges at 0.1 and 0.7 us); the runs without the wells read CI's figures to the
digits given, so the copy itself moves nothing.

| corner | rise_ns without / with (ESD figure) | fall_ns without / with (ESD figure) | ugf_mhz without / with | pm_deg without / with |
|---|---|---|---|---|
| ss_hot | 54.81 / 56.56 (55.83) | 51.02 / 49.45 (50.10) | 33.61 / 33.70 | 78.49 / 78.54 |
| ff_cold | 37.28 / 38.70 (38.06) | 30.62 / 28.87 (29.67) | 57.81 / 57.65 | 64.79 / 65.27 |

The wells slow the rise by 1.4-1.75 ns and speed the fall by 1.6-1.75 ns (0.8-1.0 ns with the ESD figure):
TAIL follows the input, so the well's charge is drawn from the tail current while the output rises and added
to it while it falls. The phase margin moves by less than 0.5 deg. The settling times move by more than the
1 ns that H3 allows, so the benches carry the wells (every row stays met: 56.56 ns against 70 ns).

### How the benches carry the wells

`make pex` writes build/pex/iselda_core.spice: signoff's extraction (build/extracted/iselda_core.spice, from
signoff/core.toml) with one capacitor from each n-well's net to VSS, added by layout/wells.py, which says in
its first lines that it is generated. The script measures each well on the GDS (NWell merged: area,
perimeter) and finds its net as layout/rules.py does (its n+ taps up the metal stack to the labels); the
pair's well has no label (TAIL is inside the core), so it takes the one PMOS bulk net of the extraction
whose gate area equals the well's (180 um2: the 16 pair fingers and 4 dummies, 9 um x 1 um). The
configuration's `[[cell]] iselda_core` in signoff/iselda.toml names the file (`extracted`), so every bench
that holds the core simulates it, and iselda/model.py's typical runs (make logic) take the same file.

Capacitors, not diodes: signoff takes into a netlist of the project's own only kit devices, resistors and
capacitors of a plain value. Tried on copies of the configurations (build/h4, 2026-12-26): the diodes above
(build/h2's netlist) fail its match ("Dnw_tail is no kit device, resistor or capacitor"), in `signoff run
build/h4/core.toml --only drc,lvs,pex` and in `signoff sim` alike; an instance of the kit's ddnwpsub
("ddnwpsub is not defined"), and capacitors given by a charge (`Q='...'`) or a capacitance expression
(`C='...'`) ("cannot read the value") fail too; fixed capacitors pass. Each is the junction's charge between
the two ends of the well's reverse bias range over that range, from the ddnwpsub figures above at 27 C (the
models' tnom): TAIL's range is its settled level at codes 0 and 255 at tt, 1.08 and 2.35 V (the TAIL node of
bench settle's deck with the wells, run by hand at each corner: tt 1.08 / 2.35, ss_cold 1.19 / 2.46, ss_hot
1.05 / 2.32, ff_cold 1.08 / 2.35, ff_hot 0.94 / 2.21 V; those ranges move the capacitor by -1.7 .. +2.3 %):
76.83 fF; VDDA's the corners' supplies, 3.0 .. 3.6 V: 77.76 fF. The VDDA well's capacitor changes nothing in
these benches, where VDDA is an ideal source; it is there for a bench that feeds VDDA through an impedance.

signoff/core.toml keeps Magic's extraction: it is the configuration that `make pex` extracts with, and with
the `extracted` key `signoff extract` writes the project's netlist in place of Magic's (tried:
`signoff extract build/h4/core.toml iselda_core --to build/h4/extracted` wrote the file with the wells'
capacitors and "extracted by the project"), so the wells would be added to their own output. Its pm row runs
without the wells (within 0.5 deg of the runs with them, above); the locked pm row of signoff/iselda.toml
runs with them.

Runs on the project's netlist (`signoff sim signoff/iselda.toml settle --corner ss_hot,ff_cold -j 2 --out
build/h4/settle`, the same for `loop` into build/h4/loop, and `settle` at the five corners into
build/h4/settle5, 2026-12-26), against the diode runs above:

| corner | rise_ns capacitors / diodes | fall_ns capacitors / diodes | ugf_mhz capacitors / diodes | pm_deg capacitors / diodes |
|---|---|---|---|---|
| ss_hot | 56.68 / 56.56 | 49.34 / 49.45 | 33.69 / 33.70 | 78.55 / 78.54 |
| ff_cold | 38.79 / 38.70 | 28.76 / 28.87 | 57.65 / 57.65 | 65.35 / 65.27 |

The capacitors move the settling times by 0.09-0.13 ns more than the diodes (rise slower, fall faster, as more
well charge would), the margin by 0.08 deg. The cause is temperature: the kit's junction gives less
capacitance at both ends of the range than at 27 C (at 1.3 V: 75.3 fF at -40 C and 76.4 fF at 105 C against
81.8 fF), and a fixed capacitor takes the 27 C figure. With TAIL's capacitor scaled to the corner's figure
(71.76 fF at ss_hot, 70.72 fF at ff_cold; build/h4/settle_temp_ss_hot and settle_temp_ff_cold, by hand on
copies) the runs read 56.56 / 49.46 ns and 38.67 / 28.89 ns, within 0.03 ns of the diodes: the fixed
capacitor's linearisation costs that much. At the slow corner the 27 C figure errs on the slow side for the
rise, the longest settling time.

Settling at the five corners with the wells (rise / fall; build/h4/settle5), against the same bench without them
(build/h2's unmodified copy: h3_settle_ext above, and build/h4/settle_nowells at tt, ss_cold and ff_hot, which
read CI's figures to the digits given): tt 46.02 / 38.16 ns (44.12 / 39.57), ss_cold 52.83 / 43.32 (51.14 /
44.99), ss_hot 56.68 / 49.34 (54.81 / 51.02), ff_cold 38.79 / 28.76 (37.28 / 30.62), ff_hot 35.13 / 32.60
(36.14 / 34.38). At ff_hot both edges settle sooner with the wells. Every row stays met (settle_rise_70:
56.68 ns against 70 ns).
