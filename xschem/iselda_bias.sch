v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iselda_bias: bias of ISELDA, fed from the bench current IBIAS (10 uA, sunk from VDDA into IBIAS)} -360 -760 0 0 0.5 0.5 {}
T {VBP: gate of a PMOS diode carrying 10 uA (a mirror of IBIAS), reused by the buffer's tail (x5 fingers, 50 uA), its second-stage
source (x25 fingers, 250 uA) and the two branches here (x1 finger each).
VBN: gate of the trim DAC's unit sinks, set so that the unit current tracks the input pair's gm1: a replica pair (MRA, MRB) at the
buffer pair's current density, its gates DV apart, gives I_B - I_A = gm_r DV, with gm_r = gm1/5 (a fifth of a pair half, same
density). That difference feeds an NMOS diode of 16 unit fingers, so I_unit = gm1 DV/80 and the input-referred trim step
I_unit/gm1 = DV/80 stays put over temperature: DV = 10 uA x rppd = 72 mV gives 0.9 mV at tt. (A unit current fixed by IBIAS gave
a step 1.37x larger hot than cold: a trim found at -40 C left -2.9 mV at 105 C for an 8 mV offset; this bias leaves -0.45 mV.
doc/sizing.md.) Nothing here is self-biased: every branch hangs from IBIAS through VBP, so no start-up circuit.
Bias branches: 10 + 10 + 10 uA (budget 40 uA); the VBN diode carries the 4 uA difference. Beside each device: the reason for its size.} -360 -700 0 0 0.2 0.2 {}
C {ipin.sym} 20 150 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 300 -150 0 1 {name=p2 lab=VBP}
C {opin.sym} 2060 100 0 0 {name=p3 lab=VBN}
C {iopin.sym} -360 -400 0 1 {name=p4 lab=VDDA}
C {iopin.sym} -360 400 0 1 {name=p5 lab=VSS}
N -360 -400 2120 -400 {lab=VDDA}
N -360 400 2120 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 300 0 1 {name=MN1[1:0] l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 150 120 150 {lab=IBIAS}
N 120 150 120 270 {lab=IBIAS}
N 120 220 220 220 {lab=IBIAS}
N 220 220 220 300 {lab=IBIAS}
N 160 300 340 300 {lab=IBIAS}
N 120 330 120 400 {lab=VSS}
N 120 300 100 300 {lab=VSS}
N 100 300 100 400 {lab=VSS}
T {NMOS diode on IBIAS: nmos L=4 at gm/ID 8
(0.59 uA/um) at 10 uA, W 16u as two 8u
instances (the layout's two fingers, D A B B A D); long L keeps
VBP's mirror (Vds 2.3 V against 0.9 V)
within a few %} -340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 300 0 0 {name=MN2[1:0] l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 380 -270 380 270 {lab=VBP}
N 380 330 380 400 {lab=VSS}
N 380 300 410 300 {lab=VSS}
N 410 300 410 400 {lab=VSS}
N 300 -150 380 -150 {lab=VBP}
T {NMOS mirror of the diode,
same size (two 8u instances): 10 uA into
the PMOS diode} 150 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 1 {name=MP1 l=1u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 -400 380 -330 {lab=VDDA}
N 380 -300 350 -300 {lab=VDDA}
N 350 -300 350 -400 {lab=VDDA}
N 380 -250 420 -250 {lab=VBP}
N 420 -250 420 -300 {lab=VBP}
N 420 -300 800 -300 {lab=VBP}
T {PMOS diode, 7u x 1u: pmos L=1, gm/ID 6
at tt (1.43 uA/um); the unit finger of
every PMOS source on VBP} -340 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -300 0 0 {name=MP2 l=1u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 840 -400 840 -330 {lab=VDDA}
N 840 -300 870 -300 {lab=VDDA}
N 870 -300 870 -400 {lab=VDDA}
N 840 -270 840 150 {lab=GA}
C {lab_wire.sym} 840 -40 3 0 {name=l1 lab=GA}
T {gate-level branch: one finger of
the VBP source, 10 uA through
RDV and the level diode} 460 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 870 150 3 1 {name=RDV w=1u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {RDV: rppd 1u x 26u, 7.2 kohm: DV = 72 mV,
step DV/80 = 0.9 mV (runs: 8 fingers with
13u gave 0.91 mV at tt but 2.5 % sigma of
the step from the replica's dVt;
16 fingers halve it)} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 260 0 0 {name=MN3 l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 900 150 980 150 {lab=GB}
N 980 150 980 230 {lab=GB}
N 980 190 920 190 {lab=GB}
N 920 190 920 260 {lab=GB}
N 920 260 940 260 {lab=GB}
C {lab_wire.sym} 950 150 0 0 {name=l2 lab=GB}
N 980 290 980 400 {lab=VSS}
N 980 260 1010 260 {lab=VSS}
N 1010 260 1010 400 {lab=VSS}
T {level diode: nmos L=4
at gm/ID ~5 (1.6 uA/um)
at 10 uA, W 6u: GB ~0.98 V,
near the pair's input
at code 128} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -300 0 0 {name=MP3 l=1u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1470 -400 1470 -330 {lab=VDDA}
N 1470 -300 1500 -300 {lab=VDDA}
N 1500 -300 1500 -400 {lab=VDDA}
N 1390 -300 1430 -300 {lab=VBP}
C {lab_pin.sym} 1390 -300 0 0 {name=l3 lab=VBP}
N 1470 -270 1470 -250 {lab=RS}
N 1270 -250 1670 -250 {lab=RS}
C {lab_wire.sym} 1380 -250 0 0 {name=l4 lab=RS}
T {replica tail: one finger of the VBP source,
10 uA (the buffer's tail is 5 such fingers)} 1560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -180 0 0 {name=MRA[1:0] l=1u w=7.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1270 -250 1270 -210 {lab=RS}
N 1270 -180 1300 -180 {lab=RS}
N 1300 -180 1300 -250 {lab=RS}
N 840 -180 1230 -180 {lab=GA}
T {replica half on GA (72 mV higher,
less current): pmos L=1 at the pair's
density 0.35 uA/um (gm/ID 11), W 72/5 um
as two 7.2u instances (D A B B A D)} 900 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1690 -180 0 1 {name=MRB[1:0] l=1u w=7.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1670 -250 1670 -210 {lab=RS}
N 1670 -180 1640 -180 {lab=RS}
N 1640 -180 1640 -250 {lab=RS}
N 1710 -180 1750 -180 {lab=GB}
C {lab_pin.sym} 1750 -180 0 1 {name=l5 lab=GB}
T {replica half on GB: same as MRA
(its own instance)} 1810 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1290 250 0 1 {name=MNA[1:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1270 -150 1270 220 {lab=DA}
N 1270 160 1350 160 {lab=DA}
N 1350 160 1350 250 {lab=DA}
N 1310 250 1630 250 {lab=DA}
C {lab_wire.sym} 1270 40 3 0 {name=l6 lab=DA}
N 1270 280 1270 400 {lab=VSS}
N 1270 250 1250 250 {lab=VSS}
N 1250 250 1250 400 {lab=VSS}
T {mirror diode on the GA half: nmos L=8 at
gm/ID ~5 (about 0.8 uA/um) at 3 uA, W 6u as
two 3u instances (A B over B A with MNB);
48 um2 at low gm/ID keeps its error on
the 4 uA difference near 1 %} 1300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 250 0 0 {name=MNB[1:0] l=8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1670 -150 1670 220 {lab=VBN}
N 1670 280 1670 400 {lab=VSS}
N 1670 250 1700 250 {lab=VSS}
N 1700 250 1700 400 {lab=VSS}
T {mirror output: takes I_A from VBN,
so the VBN diode gets
I_B - I_A = gm_r DV (4 uA at tt)} 1320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1870 250 0 0 {name=MND[15:0] l=12u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1670 100 1890 100 {lab=VBN}
N 1890 100 1890 220 {lab=VBN}
N 1890 160 1830 160 {lab=VBN}
N 1830 160 1830 250 {lab=VBN}
N 1830 250 1850 250 {lab=VBN}
N 1890 280 1890 400 {lab=VSS}
N 1890 250 1920 250 {lab=VSS}
N 1920 250 1920 400 {lab=VSS}
N 1890 100 2060 100 {lab=VBN}
T {VBN diode: 16 instances of 1u x 12u,
each a copy of the trim DAC's unit
sink, so I_unit = (I_B - I_A)/16} 1720 -10 0 0 0.2 0.2 {}
N 380 40 460 40 {lab=VBP}
