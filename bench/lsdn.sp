ISELDA lsdn: the down-shifter alone, delay both edges at the corner's supplies; EN=0 level and VDDA current
* DUT 1 (EN at VDDA): IN is an hv-level ramp, 0 to VDDA in 1 ns, rising at 20 ns and falling at 60 ns; OUT
* drives 10 fF of wire (the kit's cparasitic, as spice/iselda_ana.spice's xcwcmp) and a kit logic input (the
* input of sg13g2_buf_1 at VDDL, standing for the synchroniser's first flop).
* DUTs 2, 3, 4 (EN at 0 V, each from its own VDDA source): IN held at the buffer output's lowest, middle and
* highest level (0.3 V, 0.94 V, 1.575 V), so their currents are static (a stepped input leaves a slow
* subthreshold tail on the node NF, nA for tens of ns).
* Figures: rise_ns / fall_ns: IN through VDDA/2 to OUT through VDDL/2, each edge; delay_ns: the larger;
* flips: 1 when OUT reaches its rails (10 % / 90 % of VDDL) after both edges;
* en0_out_max_mv: the highest OUT of DUTs 2..4; en0_idda_pa: the largest VDDA current of DUTs 2..4 (both
* printed, not judged).
.param vdd=3.3 vddl=1.2
.include ../build/iselda_lsdn.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDDA vdda 0 {vdd}
VDDA2 vdda2 0 {vdd}
VDDA3 vdda3 0 {vdd}
VDDA4 vdda4 0 {vdd}
VDDL vddl 0 {vddl}
VEN en 0 {vdd}

VIN in 0 PWL(0 0 20n 0 21n {vdd} 60n {vdd} 61n 0)
XDUT in en out vdda vddl 0 iselda_lsdn
XCWO out 0 cparasitic C=10f
XLOG lout out vddl 0 sg13g2_buf_1

VIN2 in2 0 0.3
VIN3 in3 0 0.94
VIN4 in4 0 1.575
XDUT2 in2 0 out2 vdda2 vddl 0 iselda_lsdn
XDUT3 in3 0 out3 vdda3 vddl 0 iselda_lsdn
XDUT4 in4 0 out4 vdda4 vddl 0 iselda_lsdn

* start: IN low, so OUT low (only ports hinted, so the deck runs on the extracted cell too)
.nodeset v(out)=0 v(out2)=0 v(out3)=0 v(out4)=0

.control
set num_threads=1
save v(in) v(out) v(out2) v(out3) v(out4) v(vdda) v(vddl) i(vdda2) i(vdda3) i(vdda4)
tran 10p 120n 0 50p
let hh = v(vdda)[0] / 2
let hl = v(vddl)[0] / 2
let hi = 0.9 * v(vddl)[0]
let lo = 0.1 * v(vddl)[0]
meas tran out_hi find v(out) at=55n
meas tran out_lo find v(out) at=100n
let flips = 0
if (out_hi > hi) & (out_lo < lo)
  let flips = 1
end
print flips
if flips > 0
  meas tran t_r trig v(in) val=$&hh rise=1 targ v(out) val=$&hl rise=1
  meas tran t_f trig v(in) val=$&hh fall=1 targ v(out) val=$&hl fall=1
  let rise_ns = t_r * 1e9
  let fall_ns = t_f * 1e9
  let delay_ns = rise_ns
  if fall_ns > rise_ns
    let delay_ns = fall_ns
  end
  print rise_ns fall_ns delay_ns
end
meas tran o2 max v(out2) from=10n to=120n
meas tran o3 max v(out3) from=10n to=120n
meas tran o4 max v(out4) from=10n to=120n
meas tran i2 find i(vdda2) at=100n
meas tran i3 find i(vdda3) at=100n
meas tran i4 find i(vdda4) at=100n
let en0_out_max_mv = max(vecmax(o2), max(o3, o4)) * 1e3
let en0_idda_pa = max(abs(i2), max(abs(i3), abs(i4))) * 1e12
print en0_out_max_mv en0_idda_pa
.endc
.end
