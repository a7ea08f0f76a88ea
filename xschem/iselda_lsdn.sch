v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iselda_lsdn: returns the comparator decision (the buffer's OUT in calibration) to the logic at VDDL} -200 -680 0 0 0.5 0.5 {}
T {X = not IN: an hv inverter whose NMOS foot is gated by EN (VDDA-level CAL); with EN=0 the foot is open, so a buffer output
anywhere in 0.3-1.575 V draws no crowbar current, and a PMOS holds X at VDDA.
Y = not X at VDDL: an hv inverter on the logic supply (its thick oxide takes X's 3.6 V on its gate).
OUT = Y through two lv inverters at VDDL for clean logic edges: OUT is IN's level (high when the buffer's output is high),
and 0 while EN=0. Beside each device: the reason for its size.} -200 -620 0 0 0.2 0.2 {}
C {ipin.sym} 40 -200 0 0 {name=p1 lab=IN}
C {ipin.sym} 40 100 0 0 {name=p2 lab=EN}
C {opin.sym} 2060 -160 0 0 {name=p3 lab=OUT}
C {iopin.sym} -200 -400 0 1 {name=p4 lab=VDDA}
C {iopin.sym} 2200 -400 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -200 300 0 1 {name=p6 lab=VSS}
N -200 -400 500 -400 {lab=VDDA}
N 640 -400 2200 -400 {lab=VDDL}
N -200 300 2200 300 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 40 -200 140 -200 {lab=IN}
N 140 -300 140 -100 {lab=IN}
N 140 -100 180 -100 {lab=IN}
N 220 -270 220 -130 {lab=X}
N 220 -70 220 50 {lab=NF}
C {lab_wire.sym} 220 -10 3 0 {name=l1 lab=NF}
N 220 -100 250 -100 {lab=VSS}
N 250 -100 250 300 {lab=VSS}
T {input inverter NMOS, 1u / 0.45u: small
load on the buffer output (~3 fF); the
comparator swings rail to rail} 300 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 140 -300 180 -300 {lab=IN}
N 220 -400 220 -330 {lab=VDDA}
N 220 -300 250 -300 {lab=VDDA}
N 250 -300 250 -400 {lab=VDDA}
T {input inverter PMOS, 2u / 0.45u:
trip point near mid-supply with
the NMOS and its foot in series} -180 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 80 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 40 100 100 100 {lab=EN}
N 100 100 100 80 {lab=EN}
N 100 80 180 80 {lab=EN}
N 220 110 220 300 {lab=VSS}
N 220 80 250 80 {lab=VSS}
T {foot gated by EN, 2u / 0.45u: twice
the input NMOS so the stack keeps
its trip point; open in normal mode
(no crowbar)} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -300 0 0 {name=MP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 300 -300 320 -300 {lab=EN}
C {lab_pin.sym} 300 -300 0 0 {name=l2 lab=EN}
N 360 -400 360 -330 {lab=VDDA}
N 360 -300 390 -300 {lab=VDDA}
N 390 -300 390 -400 {lab=VDDA}
N 360 -270 360 -220 {lab=X}
N 220 -220 360 -220 {lab=X}
T {hold PMOS, 0.5u / 0.45u minimum:
keeps X at VDDA while EN=0
(defined level, no floating
gate on Y)} 460 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -60 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 -160 700 -160 {lab=X}
C {lab_wire.sym} 560 -160 0 0 {name=l3 lab=X}
N 700 -260 700 -60 {lab=X}
N 700 -60 740 -60 {lab=X}
N 780 -230 780 -90 {lab=Y}
N 780 -30 780 300 {lab=VSS}
N 780 -60 810 -60 {lab=VSS}
N 810 -60 810 300 {lab=VSS}
T {down-shift NMOS on VDDL,
1u / 0.45u: its gate sees
VDDA, strong} 860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -260 0 0 {name=MP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 700 -260 740 -260 {lab=X}
N 780 -400 780 -290 {lab=VDDL}
N 780 -260 810 -260 {lab=VDDL}
N 810 -260 810 -400 {lab=VDDL}
T {down-shift PMOS on VDDL,
4u / 0.45u: only VDDL (1.08 V
at ss) as gate drive, so 4x
the NMOS} 880 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -60 0 0 {name=MN4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 -160 1100 -160 {lab=Y}
C {lab_wire.sym} 960 -160 0 0 {name=l4 lab=Y}
N 1100 -260 1100 -60 {lab=Y}
N 1100 -60 1140 -60 {lab=Y}
N 1180 -230 1180 -90 {lab=Z}
N 1180 -30 1180 300 {lab=VSS}
N 1180 -60 1210 -60 {lab=VSS}
N 1210 -60 1210 300 {lab=VSS}
T {lv inverter at VDDL,
2x minimum: squares
Y's slow edge} 1260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -260 0 0 {name=MP4 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 -260 1140 -260 {lab=Y}
N 1180 -400 1180 -290 {lab=VDDL}
N 1180 -260 1210 -260 {lab=VDDL}
N 1210 -260 1210 -400 {lab=VDDL}
T {lv inverter PMOS,
2x the NMOS for
equal edges} 1280 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -60 0 0 {name=MN5 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 -160 1500 -160 {lab=Z}
C {lab_wire.sym} 1360 -160 0 0 {name=l5 lab=Z}
N 1500 -260 1500 -60 {lab=Z}
N 1500 -60 1540 -60 {lab=Z}
N 1580 -230 1580 -90 {lab=OUT}
N 1580 -30 1580 300 {lab=VSS}
N 1580 -60 1610 -60 {lab=VSS}
N 1610 -60 1610 300 {lab=VSS}
N 1580 -160 2060 -160 {lab=OUT}
T {lv output inverter, 2x minimum:
drives the logic's synchroniser
input (a flip-flop D, ~2 fF,
and its wire)} 1660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -260 0 0 {name=MP5 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1500 -260 1540 -260 {lab=Z}
N 1580 -400 1580 -290 {lab=VDDL}
N 1580 -260 1610 -260 {lab=VDDL}
N 1610 -260 1610 -400 {lab=VDDL}
T {lv output inverter PMOS,
2x the NMOS} 1680 -380 0 0 0.2 0.2 {}
