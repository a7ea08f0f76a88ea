ISELDA headroom: saturation margins of the buffer's load devices and pair, closed loop at codes 0/128/255
* iselda_core as the follower of normal mode (FB tied to OUT, CAL=0, trim +0), biased by iselda_bias from a
* 10 uA || 10 Mohm bench current; input 0.3, 0.94, 1.575 V through 10 kohm; load 2 pF || 20 kohm.
* Devices are found by their nets, so the bench also runs on an extracted core: Vds and Vgs come from
* node voltages (VDDA, TAIL, TRP, TRN, OUT, VBP, INP, INN). Vdsat = (Vgs - Vth) + 3 Ut, with Ut = kT/q
* taken at 105 C (32.6 mV) at every corner so that the figure is never optimistic: a first-order
* saturation voltage from weak to strong inversion, at or above the kit's own vdss for these devices
* (compared on the schematic at tt, ss_hot and ff_cold: doc/sizing.md). Vth comes from four separate
* devices of the same size in the bench, each with Vsb = 0 like its original (pair and sources have
* bulk = source, the NMOS bulk is at VSS), |Vgs| = |Vds| = 1 V.
* Prints load_margin_mv: least Vds - Vdsat over the mirror load (M3, M4), the second-stage source (M7) and
* the tail (M5) at the three codes; pair_margin_mv: least Vds - Vdsat over the pair (M1, M2) and the tail
* at the top code (1.575 V); stage2_margin_mv: least Vds - Vdsat of the second-stage NMOS M6 (source VSS,
* gate TRP, drain OUT) over the three codes, least at code 0 where its Vds is 0.30 V (design review F3);
* and each device's margin at each code.
.param vdd=3.3 vddl=1.2 vin=0.94
.include core.inc

vdda vdda 0 {vdd}
vss vss 0 0
ib vdda ibias 10u
rib vdda ibias 10meg
xbias ibias vbp vbn vdda vss iselda_bias
vin vlad 0 {vin}
rin vlad inp 10k
vhi hi 0 {vdd}
rhi hi ctlh 1k
rlo ctll 0 1k
xdut inp out out ctll ctll ctll ctll ctlh ctlh ctlh ctlh ctll ctlh ctll ctlh vbp vbn vdda vss iselda_core
cload out 0 2p
rload out 0 20k

* Vth replicas: same size as the buffer's devices, |Vgs| = |Vds| = 1 V, Vsb = 0
vr1 r1 0 1
xrmir r1 r1 0 0 sg13_hv_nmos w=20u l=2u ng=2
vr2 r2 0 -1
xrpair r2 r2 0 0 sg13_hv_pmos w=72u l=1u ng=8
vr3 r3 0 -1
xrsrc r3 r3 0 0 sg13_hv_pmos w=175u l=1u ng=25
vr4 r4 0 -1
xrtail r4 r4 0 0 sg13_hv_pmos w=35u l=1u ng=5
vr5 r5 0 1
xrm6 r5 r5 0 0 sg13_hv_nmos w=72u l=0.45u ng=8

.control
set num_threads=1
let load = vector(3)
let st2 = vector(3)
let pair = 10
let k = 0
foreach vcode 0.3 0.94 1.575
  alterparam vin = $vcode
  reset
  op
  let ut = 0.0326
  let vthn = abs(@n.xrmir.nsg13_hv_nmos[vth])
  let vthp = abs(@n.xrpair.nsg13_hv_pmos[vth])
  let vths = abs(@n.xrsrc.nsg13_hv_pmos[vth])
  let vtht = abs(@n.xrtail.nsg13_hv_pmos[vth])
  let vth6 = abs(@n.xrm6.nsg13_hv_nmos[vth])
  let sgs = v(vdda) - v(vbp)
  * mirror diode M3 (TRN), mirror output M4 (TRP): gate at TRN
  let m3 = v(xdut.trn) - (v(xdut.trn) - vthn + 3*ut)
  let m4 = v(xdut.trp) - (v(xdut.trn) - vthn + 3*ut)
  * second-stage source M7: source VDDA, gate VBP, drain OUT
  let m7 = (v(vdda) - v(out)) - (sgs - vths + 3*ut)
  * tail M5: source VDDA, gate VBP, drain TAIL
  let m5 = (v(vdda) - v(xdut.xbuf.tail)) - (sgs - vtht + 3*ut)
  * pair M1 (gate INP, drain TRP), M2 (gate INN, drain TRN), source TAIL
  let m1 = (v(xdut.xbuf.tail) - v(xdut.trp)) - (v(xdut.xbuf.tail) - v(inp) - vthp + 3*ut)
  let m2 = (v(xdut.xbuf.tail) - v(xdut.trn)) - (v(xdut.xbuf.tail) - v(xdut.xbuf.inn) - vthp + 3*ut)
  * second stage M6: source VSS, gate TRP, drain OUT
  let m6 = v(out) - (v(xdut.trp) - vth6 + 3*ut)
  let st2[k] = m6
  let mins = vecmin(m3) 
  if m4 < mins
    let mins = m4
  end
  if m7 < mins
    let mins = m7
  end
  if m5 < mins
    let mins = m5
  end
  let load[k] = mins
  let mm3 = m3*1e3
  let mm4 = m4*1e3
  let mm7 = m7*1e3
  let mm5 = m5*1e3
  let mm1 = m1*1e3
  let mm2 = m2*1e3
  let mm6 = m6*1e3
  echo "input $vcode V: margins (mV) M3 $&mm3 M4 $&mm4 M7 $&mm7 M5 $&mm5 M1 $&mm1 M2 $&mm2 M6 $&mm6"
  let e3 = v(xdut.trn) - vthn + 3*ut
  let e7 = sgs - vths + 3*ut
  let e5 = sgs - vtht + 3*ut
  let e1 = v(xdut.xbuf.tail) - v(inp) - vthp + 3*ut
  let e6 = v(xdut.trp) - vth6 + 3*ut
  echo "  Vdsat estimate (V) M3/M4 $&e3 M7 $&e7 M5 $&e5 M1 $&e1 M6 $&e6"
  if k = 2
    let pair = m1
    if m2 < pair
      let pair = m2
    end
    if m5 < pair
      let pair = m5
    end
  end
  let k = k + 1
end
let load_margin_mv = vecmin(load)*1e3
let pair_margin_mv = pair*1e3
let stage2_margin_mv = vecmin(st2)*1e3
print load_margin_mv
print pair_margin_mv
print stage2_margin_mv
.endc
.end
