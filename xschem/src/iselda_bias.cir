* iselda_bias: bias of ISELDA, fed from the bench current IBIAS (10 uA, sunk from VDDA into IBIAS).
* VBP: gate of a PMOS diode carrying 10 uA (a mirror of IBIAS), reused by the buffer's tail (x5 fingers,
*      50 uA), its second-stage source (x25 fingers, 250 uA) and the two branches below (x1 finger each).
* VBN: gate of the trim DAC's unit sinks, set so that the unit current tracks the input pair's gm1: a
*      replica pair (MRA, MRB) at the buffer pair's current density, its gates DV apart, gives
*      I_B - I_A = gm_r DV, with gm_r = gm1/5 (a fifth of a pair half, same density). That difference
*      feeds an NMOS diode of 16 unit fingers, so I_unit = gm1 DV/80 and the input-referred trim step
*      I_unit/gm1 = DV/80 stays put over temperature: DV = 10 uA x rppd = 72 mV gives 0.9 mV at tt.
*      (A unit current fixed by IBIAS gave a step 1.37x larger hot than cold: a trim found at -40 C left
*      -2.9 mV at 105 C for an 8 mV offset; this bias leaves -0.45 mV. doc/sizing.md.)
*      Nothing here is self-biased: every branch hangs from IBIAS through VBP, so no start-up circuit.
* Bias branches: 10 + 10 + 10 uA (budget 40 uA); the VBN diode carries the 4 uA difference.
* pins: IBIAS=in VBP=out VBN=out
.subckt iselda_bias IBIAS VBP VBN VDDA VSS
* NMOS diode on IBIAS: nmos L=4 at gm/ID 8 (0.59 uA/um) at 10 uA, W 16 um; long L keeps VBP's mirror (Vds 2.3 V against 0.9 V) within a few %
XMN1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=16u l=4u ng=2
* NMOS mirror of the diode, same size: 10 uA into the PMOS diode
XMN2 VBP IBIAS VSS VSS sg13_hv_nmos w=16u l=4u ng=2
* PMOS diode, 7 um x 1 um: table pmos L=1, gm/ID 6 at tt (1.43 uA/um); the unit finger of every PMOS source on VBP
XMP1 VBP VBP VDDA VDDA sg13_hv_pmos w=7u l=1u ng=1
* gate-level branch: one finger of the VBP source, 10 uA through RDV and the level diode
XMP2 GA VBP VDDA VDDA sg13_hv_pmos w=7u l=1u ng=1
* RDV: rppd 1 um x 26 um, 7.2 kohm: DV = 72 mV, step DV/80 = 0.9 mV (runs: 8 fingers with 13 um gave 0.91 mV at tt but 2.5 % sigma of the step from the replica's dVt; 16 fingers halve it)
XRDV GA GB VSS rppd w=1u l=26u b=0
* level diode: nmos L=4 at gm/ID ~5 (1.6 uA/um) at 10 uA, W 6 um: GB ~0.98 V, near the pair's input at code 128
XMN3 GB GB VSS VSS sg13_hv_nmos w=6u l=4u ng=1
* replica tail: one finger of the VBP source, 10 uA (the buffer's tail is 5 such fingers)
XMP3 RS VBP VDDA VDDA sg13_hv_pmos w=7u l=1u ng=1
* replica half on GA (72 mV higher, less current): pmos L=1 at the pair's density 0.35 uA/um (gm/ID 11), W 72/5 um
XMRA DA GA RS RS sg13_hv_pmos w=14.4u l=1u ng=2
* replica half on GB: same as XMRA (a separate instance)
XMRB VBN GB RS RS sg13_hv_pmos w=14.4u l=1u ng=2
* mirror diode on the GA half: nmos L=8 at gm/ID ~5 (about 0.8 uA/um) at 3 uA, W 6 um; 48 um2 at low gm/ID keeps its error on the 4 uA difference near 1 %
XMNA DA DA VSS VSS sg13_hv_nmos w=6u l=8u ng=1
* mirror output: takes I_A from VBN, so the VBN diode gets I_B - I_A = gm_r DV (4 uA at tt)
XMNB VBN DA VSS VSS sg13_hv_nmos w=6u l=8u ng=1
* VBN diode: 16 fingers of 1 um x 12 um, each a copy of the trim DAC's unit sink, so I_unit = (I_B - I_A)/16
XMND VBN VBN VSS VSS sg13_hv_nmos w=16u l=12u ng=16
* wire load of VBP (runs to the tail and the second-stage source), estimated 10 fF
XCP1 VBP VSS cparasitic C=10f
* wire load of VBN (runs to the trim DAC), estimated 10 fF
XCP2 VBN VSS cparasitic C=10f
.ends
