v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iselda_lsup: up-shifter from the logic supply VDDL (1.08-1.32 V) to VDDA (3.0-3.6 V)} -200 -700 0 0 0.5 0.5 {}
T {OUT is IN at VDDA level, OUTB its complement. An lv inverter makes INB at VDDL; two hv NMOS pull-downs, gated by IN and INB,
flip a cross-coupled hv PMOS latch (nodes N = IN, NB = INB at VDDA level); two hv inverters buffer the latch so that the load
on OUT/OUTB never fights the latch. Worst supply pair: slow, -40 C, VDDA 3.6 V with VDDL 1.08 V: the pull-down has only VDDL
on its gate while the latch PMOS gets stronger with VDDA, so the PMOS is long and narrow. Beside each device: the reason for its size.} -200 -640 0 0 0.2 0.2 {}
C {ipin.sym} -120 -80 0 0 {name=p1 lab=IN}
C {opin.sym} 1720 -100 0 0 {name=p2 lab=OUT}
C {opin.sym} 2400 -100 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -200 -400 0 1 {name=p4 lab=VDDL}
C {iopin.sym} 2560 -400 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -200 300 0 1 {name=p6 lab=VSS}
N -200 -400 260 -400 {lab=VDDL}
N 380 -400 2560 -400 {lab=VDDA}
N -200 300 2560 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 -80 40 -80 {lab=IN}
N 40 -250 40 100 {lab=IN}
N 40 100 80 100 {lab=IN}
N 120 -220 120 70 {lab=INB}
N 120 130 120 300 {lab=VSS}
N 120 100 150 100 {lab=VSS}
N 150 100 150 300 {lab=VSS}
T {lv input inverter, 2x minimum:
drives only the two pull-down
gates (~2 fF); thin oxide,
sees VDDL only} -200 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MP1 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 40 -250 80 -250 {lab=IN}
N 120 -400 120 -280 {lab=VDDL}
N 120 -250 150 -250 {lab=VDDL}
N 150 -250 150 -400 {lab=VDDL}
T {lv input inverter PMOS,
2x the NMOS width for
equal edges at VDDL} -200 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 150 0 0 {name=MN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 150 960 150 {lab=IN}
C {lab_pin.sym} 920 150 0 0 {name=l1 lab=IN}
N 1000 -220 1000 120 {lab=NB}
C {lab_wire.sym} 1000 60 3 0 {name=l2 lab=NB}
N 1000 180 1000 300 {lab=VSS}
N 1000 150 1030 150 {lab=VSS}
N 1030 150 1030 300 {lab=VSS}
T {hv pull-down of NB, gate at VDDL
only: wide (4u x 2 fingers) to win
over the latch PMOS at ss, -40 C,
VDDL 1.08 V, VDDA 3.6 V (bench
shifter: still flips at VDDL 0.9 V
there)} 640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 150 0 0 {name=MN3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 0 520 0 {lab=INB}
C {lab_wire.sym} 300 0 0 0 {name=l3 lab=INB}
N 520 0 520 150 {lab=INB}
N 520 150 560 150 {lab=INB}
N 600 -220 600 120 {lab=N}
C {lab_wire.sym} 600 60 3 0 {name=l4 lab=N}
N 600 180 600 300 {lab=VSS}
N 600 150 630 150 {lab=VSS}
N 630 150 630 300 {lab=VSS}
T {hv pull-down of N, the pair of
MN2: same size so that both
edges take the same time} 200 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -250 0 1 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 -400 600 -280 {lab=VDDA}
N 600 -250 570 -250 {lab=VDDA}
N 570 -250 570 -400 {lab=VDDA}
N 640 -250 700 -250 {lab=NB}
N 700 -250 700 -120 {lab=NB}
N 700 -120 1000 -120 {lab=NB}
T {latch PMOS pulling N up: narrow
and long so that an NMOS with
1.08 V on its gate wins by a
wide margin} 200 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -250 0 0 {name=MP3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 -400 1000 -280 {lab=VDDA}
N 1000 -250 1030 -250 {lab=VDDA}
N 1030 -250 1030 -400 {lab=VDDA}
N 960 -250 900 -250 {lab=N}
N 900 -250 900 -170 {lab=N}
N 900 -170 600 -170 {lab=N}
T {latch PMOS pulling NB up,
the pair of MP2} 700 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1000 -20 1140 -20 {lab=NB}
N 1140 -250 1140 150 {lab=NB}
N 1140 150 1180 150 {lab=NB}
N 1220 -220 1220 120 {lab=OUT}
N 1220 180 1220 300 {lab=VSS}
N 1220 150 1250 150 {lab=VSS}
N 1250 150 1250 300 {lab=VSS}
N 1220 -100 1720 -100 {lab=OUT}
T {output buffer NMOS, OUT = not NB: sized
to drive a ladder driver's first stage and
its wire (~20 fF) in under 1 ns at ss
(bench shifter: 0.5 ns rise, 1.5 ns fall
at ss, 105 C)} 1290 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -250 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1140 -250 1180 -250 {lab=NB}
N 1220 -400 1220 -280 {lab=VDDA}
N 1220 -250 1250 -250 {lab=VDDA}
N 1250 -250 1250 -400 {lab=VDDA}
T {output buffer PMOS,
2x the NMOS for equal edges} 1300 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 150 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1880 -20 1940 -20 {lab=N}
C {lab_pin.sym} 1880 -20 0 0 {name=l5 lab=N}
N 1940 -250 1940 150 {lab=N}
N 1940 150 1980 150 {lab=N}
N 2020 -220 2020 120 {lab=OUTB}
N 2020 180 2020 300 {lab=VSS}
N 2020 150 2050 150 {lab=VSS}
N 2050 150 2050 300 {lab=VSS}
N 2020 -100 2400 -100 {lab=OUTB}
T {output buffer NMOS,
OUTB = not N} 2090 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -250 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1940 -250 1980 -250 {lab=N}
N 2020 -400 2020 -280 {lab=VDDA}
N 2020 -250 2050 -250 {lab=VDDA}
N 2050 -250 2050 -400 {lab=VDDA}
T {output buffer PMOS, OUTB} 2100 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
N 1700 -100 1700 -30 {lab=OUT}
N 1700 30 1700 300 {lab=VSS}
T {wire load of OUT, the run from
the shifter row to the ladder's
drivers, estimated 10 fF} 1440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2320 0 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
N 2320 -100 2320 -30 {lab=OUTB}
N 2320 30 2320 300 {lab=VSS}
T {wire load of OUTB,
the same run} 2340 60 0 0 0.2 0.2 {}
