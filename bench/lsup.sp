ISELDA lsup: the up-shifter alone on its load in the macro, delay both edges at the corner's supplies
* A kit inverter (sg13g2_inv_1 at VDDL) driven with 100 ps edges through 100 ohm feeds IN, as in
* bench/shifter.sp. OUT and OUTB each carry the load of the ladder's MSB line B7 (build/iselda_ladder.spice: the
* hold node's pull-up XMPHGH7, sg13_hv_pmos 4.5u, here with its drain at VDDA: the same gate load; B7B's is
* smaller) and 10 fF of wire; N and NB each the load of XBB7 (the hold node's pull-down XMNHGH7, sg13_hv_nmos
* 2.25u, its drain at VSS; XB7's is smaller) and 10 fF (the kit's cparasitic, as spice/iselda_ana.spice's wires).
* IN rises at 20 ns and falls at 70 ns.
* Figures: rise_ns: IN rising through VDDL/2 to the later of OUT rising and OUTB falling through VDDA/2;
* fall_ns: IN falling to the later of OUT falling and OUTB rising; delay_ns: the larger of the two;
* flips: 1 when OUT and OUTB reach the rails (10 % / 90 %) after both edges.
.param vdd=3.3 vddl=1.2
.include ../build/iselda_lsup.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}

* logic drive: the kit inverter sees a VDDL pulse with 100 ps edges through 100 ohm; its output is IN
VSTIM stim 0 PWL(0 {vddl} 20n {vddl} 20.1n 0 70n 0 70.1n {vddl})
RSTIM stim stim_r 100
XDRV in stim_r vddl 0 sg13g2_inv_1

XDUT in out outb n nb vddl vdda 0 iselda_lsup
* the bit lines' wires from the shifter to the ladder's drivers
XCWO out 0 cparasitic C=10f
XCWOB outb 0 cparasitic C=10f
* the MSB lines' loads in the ladder (XMPHGH7 on B7, XMNHGH7 on XBB7, both taken for each pair of outputs)
XMHLO vdda out vdda vdda sg13_hv_pmos w=4.5u l=0.45u ng=1 m=1
XMHLB vdda outb vdda vdda sg13_hv_pmos w=4.5u l=0.45u ng=1 m=1
XMHN 0 n 0 0 sg13_hv_nmos w=2.25u l=0.45u ng=1 m=1
XMHNB 0 nb 0 0 sg13_hv_nmos w=2.25u l=0.45u ng=1 m=1
XCWN n 0 cparasitic C=10f
XCWNB nb 0 cparasitic C=10f

* A defined start (design review H2): VSTIM starts at VDDL, so IN is low, the latch's N low and NB at VDDA,
* OUT low and OUTB at VDDA. Only the ports are hinted, so the deck runs on the extracted cell too.
.nodeset v(out)=0 v(outb)={vdd} v(n)=0 v(nb)={vdd}

.control
set num_threads=1
save v(in) v(out) v(outb) v(vdda) v(vddl)
tran 10p 120n 0 50p
let hl = v(vddl)[0] / 2
let hh = v(vdda)[0] / 2
let hi = 0.9 * v(vdda)[0]
let lo = 0.1 * v(vdda)[0]
meas tran out_hi find v(out) at=65n
meas tran outb_lo find v(outb) at=65n
meas tran out_lo find v(out) at=115n
meas tran outb_hi find v(outb) at=115n
let flips = 0
if (out_hi > hi) & (outb_lo < lo) & (out_lo < lo) & (outb_hi > hi)
  let flips = 1
end
print flips
if flips > 0
  meas tran t_or trig v(in) val=$&hl rise=1 targ v(out) val=$&hh rise=1
  meas tran t_bf trig v(in) val=$&hl rise=1 targ v(outb) val=$&hh fall=1
  meas tran t_of trig v(in) val=$&hl fall=1 targ v(out) val=$&hh fall=1
  meas tran t_br trig v(in) val=$&hl fall=1 targ v(outb) val=$&hh rise=1
  let rise_ns = t_or * 1e9
  if t_bf > t_or
    let rise_ns = t_bf * 1e9
  end
  let fall_ns = t_of * 1e9
  if t_br > t_of
    let fall_ns = t_br * 1e9
  end
  let delay_ns = rise_ns
  if fall_ns > rise_ns
    let delay_ns = fall_ns
  end
  let out_rise_ns = t_or * 1e9
  let outb_fall_ns = t_bf * 1e9
  let out_fall_ns = t_of * 1e9
  let outb_rise_ns = t_br * 1e9
  print rise_ns fall_ns delay_ns out_rise_ns outb_fall_ns out_fall_ns outb_rise_ns
end
.endc
.end
