* glitch: the major-carry glitch of the whole macro, codes 127 -> 128 -> 127, 2 pF || 20 kohm (design review G10)
* Figures, each edge (up: 127 -> 128, dn: 128 -> 127), from the code edge at the logic input (half VDDL):
*   peak_up_mv / peak_dn_mv: the largest |VOUT - final| after the edge (final: VOUT 0.2 us after the edge);
*   impulse_up_nvs / impulse_dn_nvs: the area of |VOUT - final| over the first 100 ns after the edge, in nV s
*     (the whole area between VOUT and its final value: the 1 LSB step's own delay and settling are in it);
*   vlad_up_mv / vlad_dn_mv: the largest |VLAD - final| (the ladder's own glitch, before the buffer);
*   glitch_mv, glitch_nvs: the larger of the two edges (the rows).
* The code reaches the macro through the logic's combinational path (bench/fixture.inc logic_code), as in
* bench/settle.sp. Writes glitch.txt (time, MSB input, VOUT, VLAD) in its run folder for the datasheet's plot.
.param vdd=3.3 vddl=1.2
.include macro.inc
.include fixture.inc

* Code 127 until 0.05 us, 128 until 0.3 us, then 127 until 0.55 us: the MSB's source and the lower seven
* bits' source switch at the same instant, 200 ps edges at the source. The run starts from the operating point
* at code 127. Holds of 0.25 us: a full-scale step is within 0.1 uV of its final value 0.2 us after its edge
* (bench settle), so the value 0.2 us after an edge is the final value.
VMSB msb 0 PWL(0 0 0.05u 0 0.0502u {vddl} 0.3u {vddl} 0.3002u 0)
VLSB lsb 0 PWL(0 {vddl} 0.05u {vddl} 0.0502u 0 0.3u 0 0.3002u {vddl})
VZERO zero 0 0
xd7 msb d7 vddl 0 logic_code
xd6 lsb d6 vddl 0 logic_code
xd5 lsb d5 vddl 0 logic_code
xd4 lsb d4 vddl 0 logic_code
xd3 lsb d3 vddl 0 logic_code
xd2 lsb d2 vddl 0 logic_code
xd1 lsb d1 vddl 0 logic_code
xd0 lsb d0 vddl 0 logic_code
* normal mode, trim code 0
xcal zero cal vddl 0 logic_in
xt4 zero trim4 vddl 0 logic_in
xt3 zero trim3 vddl 0 logic_in
xt2 zero trim2 vddl 0 logic_in
xt1 zero trim1 vddl 0 logic_in
xt0 zero trim0 vddl 0 logic_in

xdut vdda vddl 0 vrefh vrefl ibias d7 d6 d5 d4 d3 d2 d1 d0 cal trim4 trim3 trim2 trim1 trim0 cmp vout iselda_ana

* Largest time step 0.2 ns (the glitch lasts about 10 ns): against 0.1 ns the figures moved by at most 0.1 mV and
* 0.0007 nV s at tt and ss_hot, in 60 % of the time.
.tran 0.1n 0.55u 0 0.2n
.control
set num_threads=1
save v(vout) v(msb) v(xdut.vlad)
run
meas tran vddl_lvl find v(msb) at=0.2u
let half = vddl_lvl/2
meas tran t_up when v(msb)=half rise=1
meas tran t_dn when v(msb)=half fall=1
let t_up100 = t_up + 100n
let t_dn100 = t_dn + 100n
let t_upend = t_up + 0.24u
let t_dnend = t_dn + 0.24u
meas tran v_hi find v(vout) at=0.25u
meas tran v_lo find v(vout) at=0.5u
meas tran l_hi find v(xdut.vlad) at=0.25u
meas tran l_lo find v(xdut.vlad) at=0.5u
let e_up = abs(v(vout) - v_hi)
let e_dn = abs(v(vout) - v_lo)
let el_up = abs(v(xdut.vlad) - l_hi)
let el_dn = abs(v(xdut.vlad) - l_lo)
meas tran pk_up max e_up from=t_up to=t_upend
meas tran pk_dn max e_dn from=t_dn to=t_dnend
meas tran pl_up max el_up from=t_up to=t_upend
meas tran pl_dn max el_dn from=t_dn to=t_dnend
meas tran a_up integ e_up from=t_up to=t_up100
meas tran a_dn integ e_dn from=t_dn to=t_dn100
let peak_up_mv = pk_up*1e3
let peak_dn_mv = pk_dn*1e3
let vlad_up_mv = pl_up*1e3
let vlad_dn_mv = pl_dn*1e3
let impulse_up_nvs = a_up*1e9
let impulse_dn_nvs = a_dn*1e9
let glitch_mv = peak_up_mv
if peak_dn_mv > glitch_mv
  let glitch_mv = peak_dn_mv
end
let glitch_nvs = impulse_up_nvs
if impulse_dn_nvs > glitch_nvs
  let glitch_nvs = impulse_dn_nvs
end
print peak_up_mv peak_dn_mv impulse_up_nvs impulse_dn_nvs vlad_up_mv vlad_dn_mv glitch_mv glitch_nvs
* the waveforms of the datasheet's glitch plot: time, MSB input, VOUT, ladder level VLAD
set wr_singlescale
set wr_vecnames
wrdata glitch.txt v(msb) v(vout) v(xdut.vlad)
.endc
.end
