ISELDA shifter: iselda_lsup driving the ladder's MSB, both edges, at the corner's supplies
* A kit inverter (sg13g2_inv_1 at VDDL) driven with 100 ps edges through 100 ohm feeds the shifter under test;
* the shifter's OUT/OUTB drive B7/B7B of the real ladder (its tapered MSB drivers and the 128 um / 56 um
* switches are the load); the other bits sit at code 0. VLAD carries a replica of the buffer's input device
* (kit PMOS 72 um / 1 um in 8 fingers, as iselda_buf's pair half, channel inverted). The input steps code
* 0 -> 128 -> 0.
* Figures: shift_rise_ns / shift_fall_ns: shifter input (VDDL/2) to B7 (VDDA/2);
* delay_rise_ns / delay_fall_ns: shifter input to the later of the two MSB switch gates (VDDA/2), the
* level shift + driver delay of design review R6; vlad_rise_ns / vlad_fall_ns: shifter input to VLAD within
* 1 mV of its final value; flips: 1 when B7 and B7B reach the rails (10 % / 90 %) after both edges.
.param vdd=3.3 vddl=1.2
.include ../build/iselda_lsup.spice
.include ../build/iselda_ladder.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
VREFH refh_src 0 1.58
RREFH refh_src vrefh 1
VREFL refl_src 0 0.3
RREFL refl_src vrefl 1

* logic drive: the kit inverter sees a VDDL pulse with 100 ps edges through 100 ohm; its output is IN (inverted)
VSTIM stim 0 PWL(0 {vddl} 20n {vddl} 20.1n 0 120n 0 120.1n {vddl})
RSTIM stim stim_r 100
XDRV in stim_r vddl 0 sg13g2_inv_1

XDUT in b7 b7b xbb7 xb7 vddl vdda 0 iselda_lsup
* the bit lines' wires from the shifter to the ladder's drivers (spice/iselda_ana.spice)
XCWB7 b7 0 cparasitic C=10f
XCWB7B b7b 0 cparasitic C=10f
XCWXB7 xb7 0 cparasitic C=10f
XCWXBB7 xbb7 0 cparasitic C=10f
* the other bits at code 0: B_k low, B_kB, XB_k high, XBB_k low
XLAD vrefh vrefl b7 0 0 0 0 0 0 0 b7b vdda vdda vdda vdda vdda vdda vdda xb7 vdda vdda vdda vdda vdda vdda vdda
+ xbb7 0 0 0 0 0 0 0 vlad vdda 0 iselda_ladder
XMLOAD vdda vlad vdda vdda sg13_hv_pmos w=72u l=1u ng=8

* A defined start (design review H2): the operating point is hinted from the input's level before the first
* edge. VSTIM starts at VDDL, so IN (the kit inverter's output) is low, the shifter's INB high, its latch
* node N (XBB7) low and NB (XB7) at VDDA, OUT (B7) low and OUTB (B7B) at VDDA. Without the hint, at ss_cold with VDDA
* 3.0 V against VDDL 1.08 V, gmin and source stepping failed (singular matrix at the ladder's nodes) and
* ngspice fell back to a transient operating point, from which a latch may start metastable.
.nodeset v(xbb7)=0 v(xb7)={vdd} v(b7)=0 v(b7b)={vdd}

.control
set num_threads=1
save v(in) v(b7) v(b7b) v(xlad.gh7) v(xlad.gl7) v(vlad) v(vdda) v(vddl)
* largest time step 100 ps: the edges take their own steps; against 20 ps (the print step, ngspice's default
* here) the delays moved by at most 0.003 ns at ss_hot, 3.0 V / 1.08 V, in a fifth of the time points
* (doc/runs/ci_cost.md)
tran 20p 220n 0 100p
let hl = v(vddl)[0] / 2
let hh = v(vdda)[0] / 2
let hi = 0.9 * v(vdda)[0]
let lo = 0.1 * v(vdda)[0]
meas tran b7_hi find v(b7) at=115n
meas tran b7b_lo find v(b7b) at=115n
meas tran b7_lo find v(b7) at=215n
meas tran b7b_hi find v(b7b) at=215n
let flips = 0
if (b7_hi > hi) & (b7b_lo < lo) & (b7_lo < lo) & (b7b_hi > hi)
  let flips = 1
end
print flips
if flips > 0
  meas tran t_sr trig v(in) val=$&hl rise=1 targ v(b7) val=$&hh rise=1
  meas tran t_sf trig v(in) val=$&hl fall=1 targ v(b7) val=$&hh fall=1
  meas tran t_ghr trig v(in) val=$&hl rise=1 targ v(xlad.gh7) val=$&hh rise=1
  meas tran t_glf trig v(in) val=$&hl rise=1 targ v(xlad.gl7) val=$&hh fall=1
  meas tran t_ghf trig v(in) val=$&hl fall=1 targ v(xlad.gh7) val=$&hh fall=1
  meas tran t_glr trig v(in) val=$&hl fall=1 targ v(xlad.gl7) val=$&hh rise=1
  let shift_rise_ns = t_sr * 1e9
  let shift_fall_ns = t_sf * 1e9
  let delay_rise_ns = t_ghr * 1e9
  if t_glf > t_ghr
    let delay_rise_ns = t_glf * 1e9
  end
  let delay_fall_ns = t_ghf * 1e9
  if t_glr > t_ghf
    let delay_fall_ns = t_glr * 1e9
  end
  print shift_rise_ns shift_fall_ns delay_rise_ns delay_fall_ns
  meas tran v_top find v(vlad) at=115n
  meas tran v_bot find v(vlad) at=215n
  let v_top_in = v_top - 1e-3
  let v_bot_in = v_bot + 1e-3
  meas tran t_in_r when v(in)=$&hl rise=1
  meas tran t_in_f when v(in)=$&hl fall=1
  meas tran t_vr when v(vlad)=$&v_top_in cross=last from=20n to=115n
  meas tran t_vf when v(vlad)=$&v_bot_in cross=last from=120n to=215n
  let vlad_rise_ns = (t_vr - t_in_r) * 1e9
  let vlad_fall_ns = (t_vf - t_in_f) * 1e9
  print vlad_rise_ns vlad_fall_ns
end
.endc
.end
