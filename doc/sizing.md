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
