* iselda_ana: the whole analog macro (SPICE level above the leaf schematics).
* Hand-written. Leaf cells come from build/<cell>.spice (netlisted from xschem/); the buffer core from
* spice/iselda_core.spice. Benches include those files before this one.
*
* Logic-side pins (D7..D0, CAL, TRIM4..TRIM0) are VDDL-level and pass through one iselda_lsup each;
* CMP returns the comparator decision at VDDL level through iselda_lsdn, enabled only while CAL=1.
* FB is tied to OUT at the pin (the unity-gain follower of normal mode).
* Wire loads between blocks are the kit's cparasitic, estimated from the floor plan: the ladder beside the
* core (VLAD about 100 um of Metal2, 10 fF), the shifters in a row above the ladder (each B/BB about 60 um,
* counted inside the ladder's driver input), VOUT to the pin (about 150 um of Metal3 with a pad-side via
* stack, 20 fF).
.subckt iselda_ana VDDA VDDL VSS VREFH VREFL IBIAS D7 D6 D5 D4 D3 D2 D1 D0 CAL TRIM4 TRIM3 TRIM2 TRIM1
+ TRIM0 CMP VOUT
* data bits to VDDA level
xls7 D7 B7 B7B VDDL VDDA VSS iselda_lsup
xls6 D6 B6 B6B VDDL VDDA VSS iselda_lsup
xls5 D5 B5 B5B VDDL VDDA VSS iselda_lsup
xls4 D4 B4 B4B VDDL VDDA VSS iselda_lsup
xls3 D3 B3 B3B VDDL VDDA VSS iselda_lsup
xls2 D2 B2 B2B VDDL VDDA VSS iselda_lsup
xls1 D1 B1 B1B VDDL VDDA VSS iselda_lsup
xls0 D0 B0 B0B VDDL VDDA VSS iselda_lsup
* calibration mode and trim code to VDDA level (TRIM4 is the sign)
xlscal CAL CALH CALHB VDDL VDDA VSS iselda_lsup
xlst4 TRIM4 TS TSB VDDL VDDA VSS iselda_lsup
xlst3 TRIM3 T3 T3B VDDL VDDA VSS iselda_lsup
xlst2 TRIM2 T2 T2B VDDL VDDA VSS iselda_lsup
xlst1 TRIM1 T1 T1B VDDL VDDA VSS iselda_lsup
xlst0 TRIM0 T0 T0B VDDL VDDA VSS iselda_lsup
* R-2R ladder with its switch drivers
xlad VREFH VREFL B7 B6 B5 B4 B3 B2 B1 B0 B7B B6B B5B B4B B3B B2B B1B B0B VLAD VDDA VSS iselda_ladder
* bias mirror from the bench current
xbias IBIAS VBP VBN VDDA VSS iselda_bias
* buffer core: buffer and trim DAC; FB tied to OUT
xcore VLAD VOUT VOUT T3 T2 T1 T0 T3B T2B T1B T0B TS TSB CALH CALHB VBP VBN VDDA VSS iselda_core
* comparator decision back to the logic
xlsdn VOUT CALH CMP VDDA VDDL VSS iselda_lsdn
* estimated wire loads (see above)
xcwlad VLAD VSS cparasitic C=10f
xcwout VOUT VSS cparasitic C=20f
.ends iselda_ana
