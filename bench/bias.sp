ISELDA bias: the bias mirror's branch currents against the bench current IBIAS, at DC
* iselda_bias alone, fed as in the macro: IBIAS 10 uA with a 10 Mohm output resistance from its own supply at
* the VDDA level (as bench/fixture.inc), so that the VDDA source carries the bias's branches alone. Each output
* is used as in the macro: VBP by one tail-sized PMOS current source (sg13_hv_pmos 35 um / 1 um, ng=5, the
* core's M5) into 1 V, VBN by one trim unit sink (sg13_hv_nmos 1 um / 12 um) into 1 V; both from their own
* sources, not from VDDA.
* Devices are found by their nets, so the bench runs on the extracted layout too: a branch current is read
* from a copy of the branch's device in the bench, of the same size, held at the same terminal voltages by
* controlled sources (at a corner without mismatch that is the device's own current). The copies of the three
* VDDA branches (MP1, MP2, MP3) are checked against the VDDA source's current, which is measured.
* Prints (currents in uA):
*   ibias_ua    the bench current into IBIAS (the NMOS diode MN1's current)
*   i_vbp_ua    the VBP branch: MN2's drain current (into the PMOS diode MP1)
*   i_ga_ua     the gate-level branch: MP2 through RDV into the level diode MN3
*   i_rs_ua     the replica tail MP3 (the replica pair MRA + MRB)
*   i_vbn_ua    the VBN diode MND (16 unit fingers): I_B - I_A less nothing (the load's gate takes no current)
*   i_unit_ua   the trim unit on VBN (the load's own current, measured)
*   i_load_ua   the tail-sized PMOS on VBP (the load's own current, measured)
*   vbp_ratio   i_vbp_ua / ibias_ua (row vbp_ratio, 0.95 .. 1.05)
*   ga_ratio, rs_ratio   the other two VBP branches over IBIAS
*   branch_ua   the VDDA source's current: the sum of the bias's branches, IBIAS excluded (row branch_ua,
*               <= 40 uA, the power budget)
*   copy_err_pct  (i_vbp + i_ga + i_rs) from the copies against branch_ua, in % (a check of the method)
.param vdd=3.3

vdda vdda 0 {vdd}
* the bench current: 10 uA || 10 Mohm from its own supply at the VDDA level, through an ammeter
vibs ibsup 0 {vdd}
ib ibsup ibx 10u
rib ibsup ibx 10meg
vmib ibx ibias 0

xdut ibias vbp vbn vdda 0 iselda_bias

* loads as in the macro, each from its own source
vlsup lsup 0 {vdd}
vlp lpd 0 1
vmlp lpx lpd 0
xlp lpx vbp lsup lsup sg13_hv_pmos w=35u l=1u ng=5
vln lnd 0 1
vmln lnd lnx 0
xln lnx vbn 0 0 sg13_hv_nmos w=1u l=12u ng=1

* copies of the branch devices, at their originals' terminal voltages (controlled sources) from their own source
vcsup csup 0 {vdd}
* MN2 (VBP branch): d VBP, g IBIAS, s VSS
egn2 gn2 0 ibias 0 1
edn2 dn2x 0 vbp 0 1
vmn2 dn2x dn2 0
xcn2 dn2 gn2 0 0 sg13_hv_nmos w=16u l=4u ng=2
* MP1 (the VBP diode): d = g = VBP, s = b = VDDA
egp1 gp1 0 vbp 0 1
vmp1 dp1 dp1x 0
edp1 dp1x 0 vbp 0 1
xcp1 dp1 gp1 csup csup sg13_hv_pmos w=7u l=1u ng=1
* MP2 (gate-level branch): d GA, g VBP
vmp2 dp2 dp2x 0
edp2 dp2x 0 xdut.ga 0 1
xcp2 dp2 gp1 csup csup sg13_hv_pmos w=7u l=1u ng=1
* MP3 (replica tail): d RS, g VBP
vmp3 dp3 dp3x 0
edp3 dp3x 0 xdut.rs 0 1
xcp3 dp3 gp1 csup csup sg13_hv_pmos w=7u l=1u ng=1
* MND (VBN diode): d = g = VBN, s VSS
egnd gnd_ 0 vbn 0 1
ednd dndx 0 vbn 0 1
vmnd dndx dnd 0
xcnd dnd gnd_ 0 0 sg13_hv_nmos w=16u l=12u ng=16

.control
set num_threads=1
op
let ibias_ua = i(vmib)*1e6
let i_vbp_ua = i(vmn2)*1e6
let i_ga_ua = i(vmp2)*1e6
let i_rs_ua = i(vmp3)*1e6
let i_mp1_ua = i(vmp1)*1e6
let i_vbn_ua = i(vmnd)*1e6
let i_unit_ua = i(vmln)*1e6
let i_load_ua = i(vmlp)*1e6
let branch_ua = -i(vdda)*1e6
let vbp_ratio = i_vbp_ua/ibias_ua
let ga_ratio = i_ga_ua/ibias_ua
let rs_ratio = i_rs_ua/ibias_ua
let copy_err_pct = 100*((i_mp1_ua + i_ga_ua + i_rs_ua)/branch_ua - 1)
let v_ibias = v(ibias)
let v_vbp = v(vbp)
let v_vbn = v(vbn)
let v_ga = v(xdut.ga)
let v_gb = v(xdut.gb)
let v_rs = v(xdut.rs)
echo "nodes (V): IBIAS $&v_ibias VBP $&v_vbp VBN $&v_vbn GA $&v_ga GB $&v_gb RS $&v_rs"
echo "MP1 copy $&i_mp1_ua uA (VBP diode; equals i_vbp_ua, the load's gate takes no current)"
print ibias_ua
print i_vbp_ua
print i_ga_ua
print i_rs_ua
print i_vbn_ua
print i_unit_ua
print i_load_ua
print vbp_ratio
print ga_ratio
print rs_ratio
print branch_ua
print copy_err_pct
.endc
.end
