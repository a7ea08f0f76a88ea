v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iselda_buf: two-stage Miller buffer of ISELDA} -560 -720 0 0 0.5 0.5 {}
T {PMOS pair (M1 on INP, M2 on INN) into an NMOS mirror (M3 diode on the INN side, node TRN; M4 on the INP side,
node TRP = first-stage output); common-source NMOS second stage M6 with PMOS source M7 (VBP); tail M5 (VBP).
Cc in series with Rz and S_CC from TRP to OUT. CAL=0: S_FB (FB to INN) and S_CC closed, a Miller-compensated follower.
CAL=1: S_CAL (INP to INN) and S_CR (the Cc branch to VSS) closed, the uncompensated open-loop buffer is the comparator.
Trim (iselda_trimdac on TRP/TRN): sinking current from TRP raises OUT (a positive input offset), from TRN lowers it.
Sizes from the gm/ID tables of tools/tables.py (doc/sizing.md): GBW = gm1/(2 pi Cc) = 44 MHz at tt, 33 MHz at ss_hot
with Cc at wcs. Beside each device: the reason for its size.} -560 -660 0 0 0.2 0.2 {}
C {ipin.sym} -320 -150 0 0 {name=p1 lab=INP}
C {ipin.sym} -320 290 0 0 {name=p2 lab=FB}
C {opin.sym} 1700 -200 0 0 {name=p3 lab=OUT}
C {iopin.sym} 580 90 0 0 {name=p4 lab=TRP}
C {iopin.sym} 40 60 0 1 {name=p5 lab=TRN}
C {ipin.sym} 200 -330 0 0 {name=p6 lab=VBP}
C {ipin.sym} -460 -510 0 0 {name=p7 lab=CAL}
C {ipin.sym} -460 -480 0 0 {name=p8 lab=CALB}
C {iopin.sym} -720 -420 0 1 {name=p9 lab=VDDA}
C {iopin.sym} -720 540 0 1 {name=p10 lab=VSS}
N -720 -420 2100 -420 {lab=VDDA}
N -720 540 2100 540 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -330 0 0 {name=M5 l=1u w=35u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 300 -420 300 -360 {lab=VDDA}
N 300 -330 330 -330 {lab=VDDA}
N 330 -330 330 -420 {lab=VDDA}
N 200 -330 260 -330 {lab=VBP}
N 300 -300 300 -250 {lab=TAIL}
N 120 -250 480 -250 {lab=TAIL}
C {lab_wire.sym} 220 -250 0 0 {name=l1 lab=TAIL}
T {tail: 5 fingers of the bias PMOS diode
(7u x 1u, pmos L=1 gm/ID 6 at tt): 50 uA,
slew 50 V/us into 1 pF} 400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -180 0 1 {name=M1[7:0] l=1u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 480 -250 480 -210 {lab=TAIL}
N 480 -180 450 -180 {lab=TAIL}
N 450 -180 450 -250 {lab=TAIL}
N 520 -180 560 -180 {lab=INP}
C {lab_pin.sym} 560 -180 0 1 {name=l2 lab=INP}
T {input pair half on INP: pmos L=1 gm/ID 11 at tt
(0.34 uA/um) at 25 uA, so W 72u; gm1 ~275 uS;
72 um2 > 20 um2 for matching. Eight single 9u
fingers M1[7:0], the instances the layout draws:
the kit draws L and W errors once an instance} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -180 0 0 {name=M2[7:0] l=1u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -250 120 -210 {lab=TAIL}
N 120 -180 150 -180 {lab=TAIL}
N 150 -180 150 -250 {lab=TAIL}
N -170 -180 80 -180 {lab=INN}
C {lab_wire.sym} 0 -180 0 0 {name=l3 lab=INN}
T {input pair half on INN: as M1, eight
single 9u fingers M2[7:0] (own draws)} -120 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 220 0 1 {name=M3[1:0] l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 -150 120 190 {lab=TRN}
N 120 140 200 140 {lab=TRN}
N 200 140 200 220 {lab=TRN}
N 160 220 440 220 {lab=TRN}
N 120 250 120 540 {lab=VSS}
N 120 220 100 220 {lab=VSS}
N 100 220 100 540 {lab=VSS}
N 40 60 120 60 {lab=TRN}
T {mirror diode: nmos L=2 gm/ID 8 at tt
(1.22 uA/um) at 25 uA, W 20u; 40 um2 > 30 um2;
low gm/ID keeps its offset share
at 0.73 of its dVt; two single 10u
fingers M3[1:0], as drawn (D A B B A D)} -120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 220 0 0 {name=M4[1:0] l=2u w=10.07u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 -150 480 190 {lab=TRP}
N 480 250 480 540 {lab=VSS}
N 480 220 510 220 {lab=VSS}
N 510 220 510 540 {lab=VSS}
N 480 90 580 90 {lab=TRP}
T {mirror output: as M3 (its own instances), 0.7 % wider:
its Vds (Vgs6, 0.72 V) sits 0.1 V below M3's, and
20.14u brings the comparator-mode trip (half unit off)
to 0 mV at tt (20u: -0.63 mV); two single 10.07u
fingers M4[1:0], as drawn} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 140 0 0 {name=M6 l=0.45u w=72u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 140 1560 140 {lab=TRP}
N 1600 170 1600 540 {lab=VSS}
N 1600 140 1630 140 {lab=VSS}
N 1630 140 1630 540 {lab=VSS}
N 1600 -300 1600 110 {lab=OUT}
N 1600 -200 1700 -200 {lab=OUT}
T {second stage: nmos L=0.45 gm/ID 12
at tt (2.9 uA/um) at ~215 uA (code 128),
W 72u: gm2 2.6 mS (2.3 at the top code)
puts p2 ~2.8x GBW with Cc 1 pF, CL 2.2 pF} 1700 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -330 0 0 {name=M7 l=1u w=175u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1600 -420 1600 -360 {lab=VDDA}
N 1600 -330 1630 -330 {lab=VDDA}
N 1630 -330 1630 -420 {lab=VDDA}
N 1520 -330 1560 -330 {lab=VBP}
C {lab_pin.sym} 1520 -330 0 0 {name=l4 lab=VBP}
T {second-stage source, 25 fingers of the
bias PMOS diode: 250 uA; p2 = 2.5x GBW
at tt wants gm2 2 mS (165 uA in M6 at
gm/ID 12), +25 % for parasitics, + the
47 uA of the load at code 128} 1700 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -60 1 0 {name=MCC l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 -40 610 -40 {lab=TRP}
N 640 -80 640 -100 {lab=CALB}
C {lab_pin.sym} 640 -100 0 0 {name=l5 lab=CALB}
N 640 -40 640 -10 {lab=VSS}
C {lab_pin.sym} 640 -10 0 0 {name=l6 lab=VSS}
T {S_CC: NMOS on the TRP side (0.6-0.9 V), gate
at CALB (VDDA): Vgs > 2 V, Ron 0.12-0.30 kohm
over the corners, in series with Rz} 560 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 20 0 0 {name=MCR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 -40 800 -10 {lab=CCA}
N 740 20 760 20 {lab=CAL}
C {lab_pin.sym} 740 20 0 0 {name=l7 lab=CAL}
N 800 50 800 80 {lab=VSS}
N 800 20 820 20 {lab=VSS}
N 820 20 820 80 {lab=VSS}
N 800 80 820 80 {lab=VSS}
C {lab_pin.sym} 800 80 0 0 {name=l8 lab=VSS}
T {S_CR: ties the open Cc branch to
VSS while CAL=1 (Cc then loads OUT
only); left floating, OUT falling 3 V
drove the branch below VSS and turned
S_CC on through its source: a decision
from the top rail took > 6 us} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 -40 3 1 {name=RZ w=1u l=14u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 670 -40 1150 -40 {lab=CCA}
C {lab_wire.sym} 720 -40 0 0 {name=l9 lab=CCA}
T {Rz: rppd 1u x 14u, 3.7 kohm (3.3-4.1 over
the corners); Rz + Ron >> 1/gm2 (< 0.53 kohm)
puts the zero in the left half plane near GBW;
14u from loop runs at 5/8/11/14u
(pm at ff_cold 55/62/68/71 deg)} 960 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 -40 3 1 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 1210 -40 1410 -40 {lab=CCB}
C {lab_wire.sym} 1300 -40 0 0 {name=l10 lab=CCB}
N 1470 -40 1600 -40 {lab=OUT}
T {Cc: cmim 26u x 26u, ~1.0 pF
(GBW = gm1/(2 pi Cc))} 1250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 170 1 1 {name=MFN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -200 190 -200 210 {lab=CALB}
C {lab_pin.sym} -200 210 3 0 {name=l11 lab=CALB}
N -200 150 -200 130 {lab=VSS}
N -200 130 -250 130 {lab=VSS}
C {lab_pin.sym} -250 130 0 0 {name=l12 lab=VSS}
T {S_FB, NMOS half of the transmission gate
from FB to INN (passes the low end of
0.3-1.575 V); Ron x C(INN) pole > 1 GHz} -720 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 410 3 1 {name=MFP l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -200 430 -200 450 {lab=VDDA}
N -200 450 -250 450 {lab=VDDA}
C {lab_pin.sym} -250 450 0 0 {name=l13 lab=VDDA}
N -200 390 -200 370 {lab=CAL}
C {lab_pin.sym} -200 370 1 0 {name=l14 lab=CAL}
N -230 150 -230 430 {lab=FB}
N -170 150 -170 430 {lab=INN}
N -320 290 -230 290 {lab=FB}
T {S_FB, PMOS half
(passes the top end of the range)} -720 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -290 1 1 {name=MCN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -200 -270 -200 -250 {lab=CAL}
C {lab_pin.sym} -200 -250 3 0 {name=l15 lab=CAL}
N -200 -310 -200 -330 {lab=VSS}
N -200 -330 -250 -330 {lab=VSS}
C {lab_pin.sym} -250 -330 0 0 {name=l16 lab=VSS}
T {S_CAL, NMOS half of the transmission
gate from INP to INN, closed when CAL=1
(input at 0.94 V, code 128)} -720 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -50 3 1 {name=MCP l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -200 -30 -200 -10 {lab=VDDA}
N -200 -10 -250 -10 {lab=VDDA}
C {lab_pin.sym} -250 -10 0 0 {name=l17 lab=VDDA}
N -200 -70 -200 -90 {lab=CALB}
C {lab_pin.sym} -200 -90 1 0 {name=l18 lab=CALB}
N -230 -310 -230 -30 {lab=INP}
N -170 -310 -170 -30 {lab=INN}
N -320 -150 -230 -150 {lab=INP}
N -170 -30 -170 150 {lab=INN}
T {S_CAL, PMOS half} -720 -60 0 0 0.2 0.2 {}
