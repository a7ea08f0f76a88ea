* iselda_trimdac: signed 5-bit current trim DAC of ISELDA in the first-stage load of iselda_buf.
* Sign-magnitude: NMOS unit sinks on VBN (1, 2, 4, 8 units, one instance a unit, each a copy of one
* finger of iselda_bias's VBN diode, 0.25 uA at tt, made to track gm1); bit k steers its units to the sum node SUM when Tk=1 or dumps them
* into the dump node DMP when TkB=1 (the units always conduct, so VBN sees a constant load). DMP is held
* near the sum node's voltage (at M6's Vgs, TRP's trip level) by a VBP finger into an NMOS diode, so
* a unit's drain node barely moves when its bit switches and the change kicks neither TRP nor TRN (a dump at
* VDDA swung that node by about 1.5 V and kicked TRP from 0.16 to 1.52 V within 1 ns: doc/failures.md 22). TS=1 steers SUM to TRP
* (raises OUT), TSB=1 to TRN (lowers OUT). While CAL=1 a half unit (two unit devices in series) goes to
* the side opposite the sum, against the correction, so that the SAR search rounds; CALB=1 dumps it.
* step = I_unit/gm1 = 0.88 mV at tt, 0.80-0.97 mV over the corners (bench trimstep).
* pins: T3=in T2=in T1=in T0=in T3B=in T2B=in T1B=in T0B=in TS=in TSB=in CAL=in CALB=in VBN=in VBP=in
.subckt iselda_trimdac T3 T2 T1 T0 T3B T2B T1B T0B TS TSB CAL CALB TRP TRN VBN VBP VDDA VSS
* Unit sinks: bit k has 2^k units, each its own instance (copies made with m share one mismatch draw).
* Each unit is 1 um x 12 um, one finger of the bias diode (0.25 uA at tt); 12 um2 at gm/ID ~7 (nmos L=4
* table point scaled by L) gives sigma(I) = 7 x 7 mV um/sqrt(12 um2) = 1.4 %.
XMU0_0 N0 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU1_0 N1 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU1_1 N1 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU2_0 N2 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU2_1 N2 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU2_2 N2 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU2_3 N2 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU3_0 N3 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU3_1 N3 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU3_2 N3 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU3_3 N3 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU3_4 N3 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU3_5 N3 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU3_6 N3 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
XMU3_7 N3 VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
* Bit switches, one to SUM and one to DMP a bit: 1 um x 0.45 um, gate at VDDA, source near 0.8 V: up to 8 units
* (at most 2 uA) drop < 10 mV, and the units only need saturation (0.7 V across them against Vdsat 0.2 V);
* least width, so least junction on SUM. The dump switch takes the bit's units to DMP while the bit is 0
* (keeps them in saturation, their drain node near SUM's voltage).
* bit 0: to SUM when T0=1, to DMP when T0B=1
XMS0 SUM T0 N0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD0 DMP T0B N0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
* bit 1: to SUM when T1=1, to DMP when T1B=1
XMS1 SUM T1 N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD1 DMP T1B N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
* bit 2: to SUM when T2=1, to DMP when T2B=1
XMS2 SUM T2 N2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD2 DMP T2B N2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
* bit 3: to SUM when T3=1, to DMP when T3B=1
XMS3 SUM T3 N3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMD3 DMP T3B N3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
* sign switch: SUM to TRP when TS=1; 1 um: 3.75 uA at most drops < 20 mV, and the least junction on SUM keeps the charge that a
* sign change carries between TRN and TRP (0.04-0.18 V apart in comparator mode) small: 4 um switches doubled SUM's capacitance
XMSP TRP TS SUM VSS sg13_hv_nmos w=1u l=0.45u ng=1
* sign switch: SUM to TRN when TSB=1
XMSN TRN TSB SUM VSS sg13_hv_nmos w=1u l=0.45u ng=1
* half unit, lower device: two unit devices in series give half the unit current (same finger as the unit)
XMH1 NHM VBN VSS VSS sg13_hv_nmos w=1u l=12u ng=1
* half unit, upper device: the second unit device of the series pair
XMH2 NH VBN NHM VSS sg13_hv_nmos w=1u l=12u ng=1
* half unit on while CAL=1: to the side node H
XMHC H CAL NH VSS sg13_hv_nmos w=1u l=0.45u ng=1
* half unit dumped into DMP while CALB=1
XMHD DMP CALB NH VSS sg13_hv_nmos w=1u l=0.45u ng=1
* half unit against the correction: to TRN when the sum goes to TRP (TS=1)
XMHN TRN TS H VSS sg13_hv_nmos w=1u l=0.45u ng=1
* half unit against the correction: to TRP when the sum goes to TRN (TSB=1)
XMHP TRP TSB H VSS sg13_hv_nmos w=1u l=0.45u ng=1
* dump source: one finger of the VBP source (10 uA, as every PMOS source on VBP), more than the 4 uA at most
* that the dumped units draw (15.5 units at 0.25-0.3 uA), so the diode below always conducts
XMDP DMP VBP VDDA VDDA sg13_hv_pmos w=7u l=1u ng=1
* dump level: NMOS diode at the second-stage NMOS's length and density (3 um x 0.45 um at 6-10 uA, about
* 3 uA/um as M6 of iselda_buf), so DMP sits at M6's Vgs, TRP's trip level in comparator mode, at every corner;
* a unit's drain node then moves by tens of mV when its bit switches (a 6 um x 4 um diode at 0.9 V made the
* down decision at ff_cold 23 ns, kick-driven; this one 70 ns, `decide`)
XMDN DMP DMP VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
.ends
