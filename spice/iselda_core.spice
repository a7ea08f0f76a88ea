* iselda_core: the drawn core of ISELDA, the buffer with its trim DAC in the first-stage load.
* TRP/TRN are the buffer's mirror-load nodes; the trim DAC sinks its signed current there.
* Hand-written. Its leaves (iselda_buf, iselda_trimdac) come from `make netlist` (build/<cell>.spice); benches
* include them before this file (bench/core.inc, bench/macro.inc).

.subckt iselda_core INP FB OUT T3 T2 T1 T0 T3B T2B T1B T0B TS TSB CAL CALB VBP VBN VDDA VSS
xbuf INP FB OUT TRP TRN VBP CAL CALB VDDA VSS iselda_buf
xtrim T3 T2 T1 T0 T3B T2B T1B T0B TS TSB CAL CALB TRP TRN VBN VBP VDDA VSS iselda_trimdac
.ends
