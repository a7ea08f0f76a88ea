v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iselda_lsup: up-shifter from the logic supply VDDL (1.08-1.32 V) to VDDA (3.0-3.6 V)} -200 -700 0 0 0.5 0.5 {}
T {OUT is IN at VDDA level, OUTB its complement. Two lv inverters in a row make INB and INBB = IN at VDDL; two hv NMOS pull-downs,
gated by INBB and INB, flip a cross-coupled hv PMOS latch (nodes N = IN, NB = INB at VDDA level); two hv inverters buffer the latch so
that the load on OUT/OUTB never fights it. Both pull-downs take their gates from the lv inverters: the pin sees one lv gate pair, and both
edges switch at the first inverter's threshold, near VDDL/2 (a pull-down gated by the pin itself needed the hv NMOS's higher threshold on
a rising edge). Two weak hv NMOS keepers (MK2, MK3) make the latch a pair of cross-coupled inverters: every state leaves N and NB each
driven by a conducting device, none held by leakage alone (doc/failures.md, 21: at -40 C that left the DC sweep's Newton steps diverging).
Worst supply pair: slow, -40 C, VDDA 3.6 V with VDDL 1.08 V: the pull-down has only VDDL on its gate while the latch PMOS gets stronger
with VDDA, so the PMOS is long and narrow. Beside each device: the reason for its size.} -200 -640 0 0 0.2 0.2 {}
C {ipin.sym} -120 -80 0 0 {name=p1 lab=IN}
C {opin.sym} 1920 -100 0 0 {name=p2 lab=OUT}
C {opin.sym} 2600 -100 0 0 {name=p3 lab=OUTB}
C {opin.sym} 600 -480 0 0 {name=p7 lab=N}
C {opin.sym} 1000 -480 0 0 {name=p8 lab=NB}
T {latch nodes out to the ladder's hold nodes (N is OUTB
inverted, NB is OUT inverted): design review G10} 560 -560 0 0 0.2 0.2 {}
C {iopin.sym} -200 -400 0 1 {name=p4 lab=VDDL}
C {iopin.sym} 2760 -400 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -200 300 0 1 {name=p6 lab=VSS}
N -200 -400 400 -400 {lab=VDDL}
N 440 -400 2760 -400 {lab=VDDA}
N -200 300 2760 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 -80 40 -80 {lab=IN}
N 40 -250 40 100 {lab=IN}
N 40 100 80 100 {lab=IN}
N 120 -220 120 70 {lab=INB}
N 120 130 120 300 {lab=VSS}
N 120 100 150 100 {lab=VSS}
N 150 100 150 300 {lab=VSS}
T {lv input inverter, 2x minimum:
the pin's whole load (~3 fF);
drives MN3's gate (~8 fF) and
the second inverter (~3 fF);
thin oxide, sees VDDL only} -200 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MP1 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 40 -250 80 -250 {lab=IN}
N 120 -400 120 -280 {lab=VDDL}
N 120 -250 150 -250 {lab=VDDL}
N 150 -250 150 -400 {lab=VDDL}
T {lv input inverter PMOS,
2x the NMOS width for
equal edges at VDDL} -200 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 150 0 0 {name=MN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 150 960 150 {lab=INBB}
C {lab_pin.sym} 920 150 0 0 {name=l1 lab=INBB}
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
N 120 0 320 0 {lab=INB}
N 320 0 520 0 {lab=INB}
C {lab_wire.sym} 220 0 0 0 {name=l3 lab=INB}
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
wide margin} 440 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -250 0 0 {name=MP3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 -400 1000 -280 {lab=VDDA}
N 1000 -250 1030 -250 {lab=VDDA}
N 1030 -250 1030 -400 {lab=VDDA}
N 960 -250 900 -250 {lab=N}
N 900 -250 900 -170 {lab=N}
N 900 -170 600 -170 {lab=N}
T {latch PMOS pulling NB up,
the pair of MP2} 700 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 150 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1000 -20 1340 -20 {lab=NB}
N 1340 -250 1340 150 {lab=NB}
N 1340 150 1380 150 {lab=NB}
N 1420 -220 1420 120 {lab=OUT}
N 1420 180 1420 300 {lab=VSS}
N 1420 150 1450 150 {lab=VSS}
N 1450 150 1450 300 {lab=VSS}
N 1420 -100 1920 -100 {lab=OUT}
T {output buffer NMOS, OUT = not NB: sized
to drive a ladder driver's first stage and
its wire (~20 fF) in under 1 ns at ss
(bench shifter: input to B7 0.7 ns rising,
2.1 ns falling at ss, 105 C, 3.0 V,
VDDL 1.08 V)} 1490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1340 -250 1380 -250 {lab=NB}
N 1420 -400 1420 -280 {lab=VDDA}
N 1420 -250 1450 -250 {lab=VDDA}
N 1450 -250 1450 -400 {lab=VDDA}
T {output buffer PMOS,
2x the NMOS for equal edges} 1500 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 150 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2080 -20 2140 -20 {lab=N}
C {lab_pin.sym} 2080 -20 0 0 {name=l5 lab=N}
N 2140 -250 2140 150 {lab=N}
N 2140 150 2180 150 {lab=N}
N 2220 -220 2220 120 {lab=OUTB}
N 2220 180 2220 300 {lab=VSS}
N 2220 150 2250 150 {lab=VSS}
N 2250 150 2250 300 {lab=VSS}
N 2220 -100 2600 -100 {lab=OUTB}
T {output buffer NMOS,
OUTB = not N} 2290 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -250 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2140 -250 2180 -250 {lab=N}
N 2220 -400 2220 -280 {lab=VDDA}
N 2220 -250 2250 -250 {lab=VDDA}
N 2250 -250 2250 -400 {lab=VDDA}
T {output buffer PMOS, OUTB} 2300 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 100 0 0 {name=MN1B l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 0 320 100 {lab=INB}
N 360 -220 360 70 {lab=INBB}
C {lab_wire.sym} 360 -60 3 0 {name=l6 lab=INBB}
N 360 130 360 300 {lab=VSS}
N 360 100 390 100 {lab=VSS}
N 390 100 390 300 {lab=VSS}
T {lv second inverter, 2x minimum:
INBB = IN at VDDL, full swing,
for MN2's gate (~8 fF); switches
with INB, so both pull-downs turn
at the first inverter's threshold} 280 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -250 0 0 {name=MP1B l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -250 320 0 {lab=INB}
N 360 -400 360 -280 {lab=VDDL}
N 360 -250 390 -250 {lab=VDDL}
N 390 -250 390 -400 {lab=VDDL}
T {lv second inverter PMOS,
2x the NMOS width} 280 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MK2 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 150 780 150 {lab=NB}
C {lab_pin.sym} 740 150 0 0 {name=l7 lab=NB}
N 820 40 820 120 {lab=N}
C {lab_wire.sym} 820 80 3 0 {name=l8 lab=N}
N 820 180 820 300 {lab=VSS}
N 820 150 850 150 {lab=VSS}
N 850 150 850 300 {lab=VSS}
T {keeper of N, hv NMOS at the kit's narrowest,
0.3 um / 5 um: holds N low while NB is high,
also once INB has cut MN3 off; half of MP2's
current (28 uA against 59 uA at 1.8 V, ss,
-40 C, 3.6 V) and off once MN2 has pulled NB
low, so it does not stop the flip; 5 um rather
than 10 um halves its gate on NB (~7 fF): 1.81
against 2.17 ns of delay at ss, -40 C, 3.6 V,
VDDL 1.08 V (bench shifter)} 660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 150 0 0 {name=MK3 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 150 1160 150 {lab=N}
C {lab_pin.sym} 1120 150 0 0 {name=l9 lab=N}
N 1200 40 1200 120 {lab=NB}
C {lab_wire.sym} 1200 80 3 0 {name=l10 lab=NB}
N 1200 180 1200 300 {lab=VSS}
N 1200 150 1230 150 {lab=VSS}
N 1230 150 1230 300 {lab=VSS}
T {keeper of NB,
the pair of MK2} 1100 320 0 0 0.2 0.2 {}
