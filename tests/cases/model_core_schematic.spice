* A test case of the project's netlist reader (iselda.model.cc_node): iselda_core as the schematic netlists
* it, iselda_buf cut to the devices of the compensation path.
.subckt iselda_buf INP FB OUT TRP TRN VBP CAL CALB VDDA VSS
XMCC CCA CALB TRP VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XRZ CCA CCB VSS rppd w=1u l=14u m=1 b=0
XCC CCB OUT cap_cmim w=26u l=26u m=1
.ends
.subckt iselda_core INP FB OUT T3 T2 T1 T0 T3B T2B T1B T0B TS TSB CAL CALB VBP VBN VDDA VSS
xbuf INP FB OUT TRP TRN VBP CAL CALB VDDA VSS iselda_buf
xtrim T3 T2 T1 T0 T3B T2B T1B T0B TS TSB CAL CALB TRP TRN VBN VBP VDDA VSS iselda_trimdac
.ends
