* A test case of the project's netlist reader (iselda.model.cc_node): a flat iselda_core as Magic extracts it,
* cut to the devices of the compensation path.
.subckt iselda_core INP FB OUT T3 T2 T1 T0 T3B T2B T1B T0B TS TSB CAL CALB VBP VBN VDDA VSS
X35 xbuf_cca CALB trp VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X43 xbuf_cca xbuf_ccb VSS rppd l=14u w=1u b=0
X70 xbuf_ccb OUT cap_cmim l=26u w=26u
C1 OUT VSS 0.1f
.ends
