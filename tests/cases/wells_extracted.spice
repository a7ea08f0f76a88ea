* wells_cell, a hand-written extraction for tests/test_wells.py: one PMOS in the VDDA well (4 um x 1 um),
* one in an unlabelled well on x1_tail (2 um2 as 1 um x 1 um with m=2), one on x1_other (6 um2) that no drawn
* well holds, an NMOS, a resistor and wiring capacitors
.subckt wells_cell A B OUT VDDA VSS
X0 OUT A VDDA VDDA sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X1 x1_d B x1_tail x1_tail sg13_hv_pmos w=1u
+ l=1u m=2
X2 x1_d A x1_other x1_other sg13_lv_pmos w=6u l=1u
X3 x1_d x1_d VSS VSS sg13_hv_nmos w=2u l=1u
X4 OUT x1_d VSS rppd l=4u w=1u b=0
Cw0 OUT VSS 1.5e-15
Cw1 x1_tail A 2e-16
.ends wells_cell
