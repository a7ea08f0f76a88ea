* iselda_lsup: up-shifter from the logic supply VDDL (1.08-1.32 V) to VDDA (3.0-3.6 V).
* OUT is IN at VDDA level, OUTB its complement. Two lv inverters in a row make INB and INBB = IN at VDDL;
* two hv NMOS pull-downs, gated by INBB and INB, flip a cross-coupled hv PMOS latch (nodes N = IN,
* NB = INB at VDDA level); two hv inverters buffer the latch so that the load on OUT/OUTB never fights it.
* Both pull-downs take their gates from the lv inverters: the pin sees one lv gate pair, and both edges
* switch at the first inverter's threshold, near VDDL/2, so rising and falling inputs switch it at nearly one level
* (a pull-down gated by the pin itself needed the hv NMOS's higher threshold on a rising edge).
* Two weak hv NMOS keepers (N to VSS gated by NB, NB to VSS gated by N) make the latch a pair of
* cross-coupled inverters: every state leaves N and NB each driven by a conducting device, none held by
* leakage alone (doc/failures.md, 21: at -40 C that left the DC sweep's Newton steps diverging).
* Worst supply pair: slow, -40 C, VDDA 3.6 V with VDDL 1.08 V: the pull-down has
* only VDDL on its gate while the latch PMOS gets stronger with VDDA, so the PMOS is long and narrow.
* pins: IN=in OUT=out OUTB=out
.subckt iselda_lsup IN OUT OUTB VDDL VDDA VSS
* lv input inverter, 2x minimum: the pin's whole load (~3 fF); drives XMN3's gate (~8 fF) and the second inverter (~3 fF); thin oxide, sees VDDL only
XMN1 INB IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* lv input inverter PMOS, 2x the NMOS width for equal edges at VDDL
XMP1 INB IN VDDL VDDL sg13_lv_pmos w=1.48u l=0.13u ng=1
* lv second inverter, 2x minimum: INBB = IN at VDDL, full swing, for XMN2's gate (~8 fF); switches with INB, so both pull-downs turn at the first inverter's threshold
XMN1B INBB INB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* lv second inverter PMOS, 2x the NMOS width for equal edges at VDDL
XMP1B INBB INB VDDL VDDL sg13_lv_pmos w=1.48u l=0.13u ng=1
* hv pull-down of NB, gate at VDDL only: wide (4 um x 2 fingers) to win over the latch PMOS at ss, -40 C, VDDL 1.08 V, VDDA 3.6 V (bench shifter: still flips at VDDL 0.9 V there)
XMN2 NB INBB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
* hv pull-down of N, the pair of XMN2: same size so that both edges take the same time
XMN3 N INB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
* latch PMOS pulling N up: narrow and long so that an NMOS with 1.08 V on its gate wins by a wide margin
XMP2 N NB VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
* latch PMOS pulling NB up, the pair of XMP2
XMP3 NB N VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1
* keeper of N, hv NMOS at the kit's narrowest, 0.3 um / 5 um: holds N low while NB is high, also once INB has cut XMN3 off; half of XMP2's current (28 uA against 59 uA at 1.8 V, ss, -40 C, 3.6 V) and off once XMN2 has pulled NB low, so it does not stop the flip; 5 um rather than 10 um halves its gate on NB (~7 fF): 1.81 against 2.17 ns of delay at ss, -40 C, 3.6 V, VDDL 1.08 V (bench shifter)
XMK2 N NB VSS VSS sg13_hv_nmos w=0.3u l=5u ng=1
* keeper of NB, the pair of XMK2
XMK3 NB N VSS VSS sg13_hv_nmos w=0.3u l=5u ng=1
* output buffer NMOS, OUT = not NB: sized to drive a ladder driver's first stage and its wire (~20 fF) in under 1 ns at ss (bench shifter: input to B7 0.7 ns rising, 2.1 ns falling at ss, 105 C, 3.0 V, VDDL 1.08 V)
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
