* iselda_ana: the whole analog macro (SPICE level above the leaf schematics).
* Hand-written. Leaf cells come from build/<cell>.spice (netlisted from xschem/); the buffer core from
* spice/iselda_core.spice. Benches include those files before this one.
*
* Logic-side pins (D7..D0, CAL, TRIM4..TRIM0) are VDDL-level and pass through one iselda_lsup each;
* CMP returns the comparator decision at VDDL level through iselda_lsdn, enabled only while CAL=1.
* FB is tied to OUT at the pin (the unity-gain follower of normal mode).
* Wire loads between blocks are the kit's cparasitic, estimated from the floor plan until the macro is
* assembled (each leaf is drawn, and its own wires come from its extraction): the ladder beside the core
* (VLAD about 100 um of Metal2, 10 fF), the shifters in a row above the ladder and the core (each output
* about 60 um to its driver or switch, 10 fF; the data shifters' latch nodes to the ladder likewise), VBP
* and VBN from the bias to the core (10 fF each), CMP to the logic (10 fF), VOUT to the pin (about 150 um of
* Metal3 with a pad-side via stack, 20 fF).
.subckt iselda_ana VDDA VDDL VSS VREFH VREFL IBIAS D7 D6 D5 D4 D3 D2 D1 D0 CAL TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 CMP VOUT
* data bits to VDDA level; each shifter's latch nodes N and NB (XBB_k, XB_k: the inverses of B_kB and B_k) drive
* the ladder's hold nodes (design review G10); the other shifters' latch nodes are left unloaded
xls7 D7 B7 B7B XBB7 XB7 VDDL VDDA VSS iselda_lsup
xls6 D6 B6 B6B XBB6 XB6 VDDL VDDA VSS iselda_lsup
xls5 D5 B5 B5B XBB5 XB5 VDDL VDDA VSS iselda_lsup
xls4 D4 B4 B4B XBB4 XB4 VDDL VDDA VSS iselda_lsup
xls3 D3 B3 B3B XBB3 XB3 VDDL VDDA VSS iselda_lsup
xls2 D2 B2 B2B XBB2 XB2 VDDL VDDA VSS iselda_lsup
xls1 D1 B1 B1B XBB1 XB1 VDDL VDDA VSS iselda_lsup
xls0 D0 B0 B0B XBB0 XB0 VDDL VDDA VSS iselda_lsup
* calibration mode and trim code to VDDA level (TRIM4 is the sign)
xlscal CAL CALH CALHB CALN CALNB VDDL VDDA VSS iselda_lsup
xlst4 TRIM4 TS TSB TSN TSNB VDDL VDDA VSS iselda_lsup
xlst3 TRIM3 T3 T3B T3N T3NB VDDL VDDA VSS iselda_lsup
xlst2 TRIM2 T2 T2B T2N T2NB VDDL VDDA VSS iselda_lsup
xlst1 TRIM1 T1 T1B T1N T1NB VDDL VDDA VSS iselda_lsup
xlst0 TRIM0 T0 T0B T0N T0NB VDDL VDDA VSS iselda_lsup
* R-2R ladder with its switch drivers
xlad VREFH VREFL B7 B6 B5 B4 B3 B2 B1 B0 B7B B6B B5B B4B B3B B2B B1B B0B XB7 XB6 XB5 XB4 XB3 XB2 XB1 XB0
+ XBB7 XBB6 XBB5 XBB4 XBB3 XBB2 XBB1 XBB0 VLAD VDDA VSS iselda_ladder
* bias mirror from the bench current
xbias IBIAS VBP VBN VDDA VSS iselda_bias
* buffer core: buffer and trim DAC; FB tied to OUT
xcore VLAD VOUT VOUT T3 T2 T1 T0 T3B T2B T1B T0B TS TSB CALH CALHB VBP VBN VDDA VSS iselda_core
* comparator decision back to the logic
xlsdn VOUT CALH CMP VDDA VDDL VSS iselda_lsdn
* estimated wire loads (see above)
xcwlad VLAD VSS cparasitic C=10f
xcwout VOUT VSS cparasitic C=20f
xcwvbp VBP VSS cparasitic C=10f
xcwvbn VBN VSS cparasitic C=10f
xcwcmp CMP VSS cparasitic C=10f
xcwb7 B7 VSS cparasitic C=10f
xcwb6 B6 VSS cparasitic C=10f
xcwb5 B5 VSS cparasitic C=10f
xcwb4 B4 VSS cparasitic C=10f
xcwb3 B3 VSS cparasitic C=10f
xcwb2 B2 VSS cparasitic C=10f
xcwb1 B1 VSS cparasitic C=10f
xcwb0 B0 VSS cparasitic C=10f
xcwb7b B7B VSS cparasitic C=10f
xcwb6b B6B VSS cparasitic C=10f
xcwb5b B5B VSS cparasitic C=10f
xcwb4b B4B VSS cparasitic C=10f
xcwb3b B3B VSS cparasitic C=10f
xcwb2b B2B VSS cparasitic C=10f
xcwb1b B1B VSS cparasitic C=10f
xcwb0b B0B VSS cparasitic C=10f
xcwxb7 XB7 VSS cparasitic C=10f
xcwxb6 XB6 VSS cparasitic C=10f
xcwxb5 XB5 VSS cparasitic C=10f
xcwxb4 XB4 VSS cparasitic C=10f
xcwxb3 XB3 VSS cparasitic C=10f
xcwxb2 XB2 VSS cparasitic C=10f
xcwxb1 XB1 VSS cparasitic C=10f
xcwxb0 XB0 VSS cparasitic C=10f
xcwxbb7 XBB7 VSS cparasitic C=10f
xcwxbb6 XBB6 VSS cparasitic C=10f
xcwxbb5 XBB5 VSS cparasitic C=10f
xcwxbb4 XBB4 VSS cparasitic C=10f
xcwxbb3 XBB3 VSS cparasitic C=10f
xcwxbb2 XBB2 VSS cparasitic C=10f
xcwxbb1 XBB1 VSS cparasitic C=10f
xcwxbb0 XBB0 VSS cparasitic C=10f
xcwcalh CALH VSS cparasitic C=10f
xcwcalhb CALHB VSS cparasitic C=10f
xcwts TS VSS cparasitic C=10f
xcwtsb TSB VSS cparasitic C=10f
xcwt3 T3 VSS cparasitic C=10f
xcwt3b T3B VSS cparasitic C=10f
xcwt2 T2 VSS cparasitic C=10f
xcwt2b T2B VSS cparasitic C=10f
xcwt1 T1 VSS cparasitic C=10f
xcwt1b T1B VSS cparasitic C=10f
xcwt0 T0 VSS cparasitic C=10f
xcwt0b T0B VSS cparasitic C=10f
.ends iselda_ana
