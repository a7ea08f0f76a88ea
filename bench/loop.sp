ISELDA loop: follower loop gain of iselda_core, broken between OUT and FB for AC only, codes 0/128/255
* The core runs as the unity-gain follower of normal mode (CAL=0, trim magnitude 0), biased by iselda_bias
* from a 10 uA bench current with 10 Mohm output resistance. FB is tied to OUT through 1 GH (closed at DC,
* open at every frequency of the sweep) and driven by the AC source through 1 F, so the loop is broken
* where the product breaks it (FB is the core's port, S_FB inside). Loop gain T = -v(out)/v(fb); ugf is
* where |T| = 1, pm = 180 deg + phase(T) there, with the phase followed continuously from 10 Hz and the
* margin taken in (-180, 180] (so an unstable loop prints a negative margin, never 360 deg less it).
* The loop's sign is checked at 10 Hz: a negative-feedback loop has T's phase within +-10 deg there; any
* other phase (positive feedback, or no gain) prints an error line, which voids the run, and no figures.
* A loop gain that never reaches 1 fails its measure and voids the run too.
* The input is the ladder's output at codes 0, 128 and 255 (0.3, 0.94, 1.575 V) through 10 kohm (about the
* ladder's Thevenin resistance); load 2 pF || 20 kohm.
* Prints ugf_mhz and pm_deg, the least over the three codes, and each code's own (ugf_mhz_code0,
* pm_deg_code0, ugf_mhz_code128, ...).
* Writes loop_code0.txt, loop_code128.txt, loop_code255.txt (frequency, |T| in dB, phase in deg) in its run
* folder for the datasheet's Bode plot (iselda/plots.py); they print nothing.
.param vdd=3.3 vddl=1.2 vin=0.94
.include core.inc

vdda vdda 0 {vdd}
vss vss 0 0
* bias current from the bench: 10 uA || 10 Mohm, returned to VDDA (the bias diode is NMOS)
ib vdda ibias 10u
rib vdda ibias 10meg
xbias ibias vbp vbn vdda vss iselda_bias
* the bias lines' wires to the core (spice/iselda_ana.spice)
xcwvbp vbp vss cparasitic C=10f
xcwvbn vbn vss cparasitic C=10f
* ladder output: DC source through 10 kohm
vin vlad 0 {vin}
rin vlad inp 10k
* control levels after the 3.3 V level shifters, each through 1 kohm: CAL=0, trim +0 (TS=0, magnitude 0)
vhi hi 0 {vdd}
rhi hi ctlh 1k
rlo ctll 0 1k
xdut inp fb out ctll ctll ctll ctll ctlh ctlh ctlh ctlh ctll ctlh ctll ctlh vbp vbn vdda vss iselda_core
* AC break: closed at DC through 1 GH, AC source injected into FB through 1 F
lbrk out fb 1e9
cinj acs fb 1
vac acs 0 dc 0 ac 1
* load: 2 pF || 20 kohm
cload out 0 2p
rload out 0 20k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let ugfs = vector(3)
let pms = vector(3)
let badsign = 0
let k = 0
foreach code 0 128 255
  let vcode = 0.3 + $code*5m
  alterparam vin = $&vcode
  reset
  ac dec 40 10 1g
  let t = -v(out)/v(fb)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  * the loop gain of this code for the datasheet's Bode plot (iselda/plots.py): frequency, |T| in dB, phase
  wrdata loop_code{$code}.txt tdb tph
  meas ac fu when tdb=0 cross=1
  meas ac phu find tph at=fu
  let ph0 = tph[0]
  if abs(ph0) gt 10
    let badsign = badsign + 1
  end
  * margin 180 + (phase at ugf), folded into (-180, 180]
  let pmu = 180 + phu
  let pmu = pmu - 360*ceil((pmu - 180)/360)
  let ugfs[k] = fu/1e6
  let pms[k] = pmu
  let fmhz = fu/1e6
  echo ugf_mhz_code$code = $&fmhz
  echo pm_deg_code$code = $&pmu
  echo "code $code: phase of T at 10 Hz $&ph0 deg, at the ugf $&phu deg"
  let k = k + 1
end
if badsign gt 0
  echo "Error: the loop's phase at 10 Hz is not within +-10 deg at $&badsign code(s): not a negative-feedback loop"
else
  let ugf_mhz = vecmin(ugfs)
  let pm_deg = vecmin(pms)
  print ugf_mhz
  print pm_deg
end
.endc
.end
