* iselda_lsup: up-shifter from the logic supply VDDL (1.08-1.32 V) to VDDA (3.0-3.6 V).
* OUT is IN at VDDA level, OUTB its complement. An lv inverter makes INB at VDDL; two hv NMOS pull-downs,
* gated by IN and INB, flip a cross-coupled hv PMOS latch (nodes N = IN, NB = INB at VDDA level); two hv
* inverters buffer the latch so that the load on OUT/OUTB never fights the latch.
* Worst supply pair: slow, -40 C, VDDA 3.6 V with VDDL 1.08 V: the pull-down has
* only VDDL on its gate while the latch PMOS gets stronger with VDDA, so the PMOS is long and narrow.
* pins: IN=in OUT=out OUTB=out
.subckt iselda_lsup IN OUT OUTB VDDL VDDA VSS
* lv input inverter, 2x minimum: drives only the two pull-down gates (~2 fF); thin oxide, sees VDDL only
XMN1 INB IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* lv input inverter PMOS, 2x the NMOS width for equal edges at VDDL
XMP1 INB IN VDDL VDDL sg13_lv_pmos w=1.48u l=0.13u ng=1
* hv pull-down of NB, gate at VDDL only: wide (4 um x 2 fingers) to win over the latch PMOS at ss, -40 C, VDDL 1.08 V, VDDA 3.6 V (bench shifter: still flips at VDDL 0.9 V there)
XMN2 NB IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
* hv pull-down of N, the pair of XMN2: same size so that both edges take the same time
XMN3 N INB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
* latch PMOS pulling N up: narrow and long so that an NMOS with 1.08 V on its gate wins by a wide margin
XMP2 N NB VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
* latch PMOS pulling NB up, the pair of XMP2
XMP3 NB N VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
* output buffer NMOS, OUT = not NB: sized to drive a ladder driver's first stage and its wire (~20 fF) in under 1 ns at ss (bench shifter: 0.5 ns rise, 1.5 ns fall at ss, 105 C)
XMN4 OUT NB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* output buffer PMOS, 2x the NMOS for equal edges
XMP4 OUT NB VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
* output buffer NMOS, OUTB = not N
XMN5 OUTB N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* output buffer PMOS, OUTB
XMP5 OUTB N VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
* wire load of OUT, the run from the shifter row to the ladder's drivers, estimated 10 fF
XCW1 OUT VSS cparasitic C=10f
* wire load of OUTB, the same run
XCW2 OUTB VSS cparasitic C=10f
.ends
