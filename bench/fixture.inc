* Bench fixture of the whole-circuit benches: supplies, references, bias current and the output load.
* Included by bench/*.sp; everything here is the bench's, outside the IP.
* Supplies at the corner's levels (vdd is VDDA, vddl is VDDL).
VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
* References 1.58 V and 0.30 V, each through 1 ohm.
VRH vrh_src 0 1.58
RRH vrh_src vrefh 1
VRL vrl_src 0 0.3
RRL vrl_src vrefl 1
* Bench bias current 10 uA with a 10 Mohm output resistance, from its own supply at the VDDA level so
* that the VDDA source carries only the macro's current.
VIBS ibsup 0 {vdd}
IB ibsup ibias 10u
RIB ibsup ibias 10meg
* Output load: 2 pF in parallel with 20 kohm to VSS.
CL vout 0 2p
RL vout 0 20k
* A logic-side input: the bench source through 50 ohm into a kit buffer powered from VDDL, whose output
* edge is the one the macro sees.
.subckt logic_in SRC PIN VDDL VSS
RS SRC a 50
XB PIN a VDDL VSS sg13g2_buf_1
.ends logic_in
* A code bit on its way from the logic input to the macro's pin, as iselda_cal has it once done is high:
* the bench source through 50 ohm into a kit buffer (the input's driver), then the kit 2:1 mux that
* selects code over the mid-scale code (rtl/iselda_cal.sv: dac = done ? code : 128), held at done = 1.
* The mux's own delay is in the settling time; the routed wire between them is not (no layout yet).
.subckt logic_code SRC PIN VDDL VSS
RS SRC a 50
XB b a VDDL VSS sg13g2_buf_1
XM PIN VSS b VDDL VDDL VSS sg13g2_mux2_1
.ends logic_code
