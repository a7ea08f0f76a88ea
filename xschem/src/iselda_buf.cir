* iselda_buf: two-stage Miller buffer of ISELDA.
* PMOS pair (M1 on INP, M2 on INN) into an NMOS mirror (M3 diode on the INN side, node TRN; M4 on the INP
* side, node TRP = first-stage output); CS NMOS second stage M6 with PMOS source M7 (VBP); tail M5 (VBP).
* Cc in series with Rz and S_CC from TRP to OUT. S_FB (FB to INN) and S_CC closed when CAL=0; S_CAL
* (INP to INN) and S_CR (the Cc branch to VSS) closed when CAL=1, when the uncompensated open-loop buffer
* is the comparator.
* Trim: sinking current from TRP raises OUT (a positive input offset), from TRN lowers it.
* Sizes from the gm/ID tables of tools/tables.py (doc/sizing.md): GBW = gm1/(2 pi Cc) = 44 MHz at tt,
* 33 MHz at ss_hot with Cc at wcs.
* pins: INP=in FB=in OUT=out CAL=in CALB=in VBP=in
.subckt iselda_buf INP FB OUT TRP TRN VBP CAL CALB VDDA VSS
* tail, 5 fingers of the bias PMOS diode (7 um x 1 um, pmos L=1 gm/ID 6 at tt): 50 uA, slew 50 V/us into 1 pF
XM5 TAIL VBP VDDA VDDA sg13_hv_pmos w=35u l=1u ng=5
* input pair half on INP: pmos L=1 gm/ID 11 at tt (0.34 uA/um) at 25 uA, so W 72 um; gm1 ~275 uS; 72 um2 > 20 um2 for matching
XM1 TRP INP TAIL TAIL sg13_hv_pmos w=72u l=1u ng=8
* input pair half on INN: same as M1 (a separate instance, its own mismatch draw)
XM2 TRN INN TAIL TAIL sg13_hv_pmos w=72u l=1u ng=8
* mirror diode: nmos L=2 gm/ID 8 at tt (1.22 uA/um) at 25 uA, W 20 um; 40 um2 > 30 um2, low gm/ID keeps its offset share at 0.73 of its dVt
XM3 TRN TRN VSS VSS sg13_hv_nmos w=20u l=2u ng=2
* mirror output: as M3 (separate instance), 0.7 % wider: its Vds (Vgs6, 0.72 V) sits 0.1 V below M3's, and 20.14 um brings the comparator-mode trip (half unit off) to 0 mV at tt (20 um: -0.63 mV)
XM4 TRP TRN VSS VSS sg13_hv_nmos w=20.14u l=2u ng=2
* second stage: nmos L=0.45 gm/ID 12 at tt (2.9 uA/um) at ~215 uA (code 128), W 72 um: gm2 2.6 mS (2.3 at the top code) puts p2 ~2.8x GBW with Cc 1 pF, CL 2.2 pF
XM6 OUT TRP VSS VSS sg13_hv_nmos w=72u l=0.45u ng=8
* second-stage source, 25 fingers of the bias PMOS diode: 250 uA; p2 = 2.5x GBW at tt wants gm2 2 mS (165 uA in M6 at gm/ID 12), +25 % for parasitics, + the 47 uA of the load at code 128
XM7 OUT VBP VDDA VDDA sg13_hv_pmos w=175u l=1u ng=25
* S_CC: NMOS on the TRP side (0.6-0.9 V) with gate at CALB (VDDA): Vgs > 2 V, Ron 0.12-0.30 kohm over the corners, in series with Rz
XMCC CCA CALB TRP VSS sg13_hv_nmos w=10u l=0.45u ng=1
* S_CR: ties the open Cc branch to VSS while CAL=1 (Cc then loads OUT only); left floating, OUT falling 3 V drove the branch below VSS and turned S_CC on through its source, and a decision from the top rail took > 6 us
XMCR CCA CAL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* Rz: rppd 1 um x 14 um, 3.7 kohm (3.3-4.1 over the corners); Rz + Ron >> 1/gm2 (< 0.53 kohm) puts the zero in the left half plane near GBW; 14 um from loop runs at 5/8/11/14 um (PM at ff_cold 55/62/68/71 deg)
XRZ CCA CCB VSS rppd w=1u l=14u b=0
* Cc: cmim 26 um x 26 um, ~1.0 pF (GBW = gm1/(2 pi Cc))
XCC CCB OUT cap_cmim w=26u l=26u
* S_FB, NMOS half of the transmission gate from FB to INN (passes the low end of 0.3-1.575 V); Ron x C(INN) pole > 1 GHz
XMFN INN CALB FB VSS sg13_hv_nmos w=4u l=0.45u ng=1
* S_FB, PMOS half (passes the top end of the range)
XMFP INN CAL FB VDDA sg13_hv_pmos w=8u l=0.4u ng=1
* S_CAL, NMOS half of the transmission gate from INP to INN, closed when CAL=1 (input at 0.94 V, code 128)
XMCN INN CAL INP VSS sg13_hv_nmos w=4u l=0.45u ng=1
* S_CAL, PMOS half
XMCP INN CALB INP VDDA sg13_hv_pmos w=8u l=0.4u ng=1
.ends
