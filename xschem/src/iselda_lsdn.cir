* iselda_lsdn: returns the comparator decision (the buffer's OUT in calibration) to the logic at VDDL.
* X = not IN: an hv inverter whose NMOS foot is gated by EN (VDDA-level CAL); with EN=0 the foot is open, so
*   a buffer output anywhere in 0.3-1.575 V draws no crowbar current, and a PMOS holds X at VDDA.
* Y = not X at VDDL: an hv inverter on the logic supply (its thick oxide takes X's 3.6 V on its gate).
* OUT = Y through two lv inverters at VDDL for clean logic edges: OUT is IN's level (high when the buffer's
*   output is high), and 0 while EN=0.
* pins: IN=in EN=in OUT=out
.subckt iselda_lsdn IN EN OUT VDDA VDDL VSS
* input inverter NMOS, 1 um / 0.45 um: small load on the buffer output (~3 fF), the comparator swings rail to rail
XMN1 X IN NF VSS sg13_hv_nmos w=1u l=0.45u ng=1
* input inverter PMOS, 2 um / 0.45 um: trip point near mid-supply with the NMOS and its foot in series
XMP1 X IN VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1
* foot gated by EN, 2 um / 0.45 um: twice the input NMOS so the stack keeps its trip point; open in normal mode (no crowbar)
XMN2 NF EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* hold PMOS, 0.5 um / 0.45 um minimum: keeps X at VDDA while EN=0 (defined level, no floating gate on Y)
XMP2 X EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1
* down-shift NMOS on VDDL, 1 um / 0.45 um: its gate sees VDDA, strong
XMN3 Y X VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* down-shift PMOS on VDDL, 4 um / 0.45 um: only VDDL (1.08 V at ss) as gate drive, so 4x the NMOS
XMP3 Y X VDDL VDDL sg13_hv_pmos w=4u l=0.45u ng=1
* lv inverter at VDDL, 2x minimum: squares Y's slow edge
XMN4 Z Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* lv inverter PMOS, 2x the NMOS for equal edges
XMP4 Z Y VDDL VDDL sg13_lv_pmos w=1.48u l=0.13u ng=1
* lv output inverter, 2x minimum: drives the logic's synchroniser input (a flip-flop D, ~2 fF, and its wire)
XMN5 OUT Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* lv output inverter PMOS, 2x the NMOS
XMP5 OUT Z VDDL VDDL sg13_lv_pmos w=1.48u l=0.13u ng=1
* wire load of OUT, the run to the logic, estimated 10 fF
XCW1 OUT VSS cparasitic C=10f
.ends
