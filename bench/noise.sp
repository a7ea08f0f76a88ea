ISELDA noise: output noise of the macro at code 128, the buffer following the ladder (a .noise estimate)
* The whole macro in normal mode (CAL=0, trim 0) at code 128: the buffer is the unity-gain follower of the
* ladder's mid-scale output, so its input sees the ladder's own source impedance (the R-2R's rppd units and
* its on switches, about one unit). VOUT loaded with 2 pF || 20 kohm; references through 1 ohm; bias from
* the bench's 10 uA || 10 Mohm (bench/fixture.inc).
* .noise at v(vout), 1 kHz to 10 MHz, 20 points a decade. The figure covers every noisy element of the
* macro at that operating point: the buffer, the bias mirror, the trim DAC's units, the ladder's rppd units
* and switches (the level shifters and drivers sit at the rails and add nothing), plus the bench's 20 kohm
* load, 1 ohm reference resistors and 10 Mohm bias-source resistance. The references' own noise is not in it
* (ideal bench sources). ngspice's devices make no noise in transient, and the calibration's clock is
* stopped after done: this is a small-signal estimate of the settled output, not a measured spectrum.
* Two checks of the kit's noise sources run first in the same deck, each on its own side circuit that
* shares nothing with the macro but ground:
*   rppd_noise_ratio    one ladder unit (rppd 3.5 um x 86 um): its noise density squared over 4kTR, R from
*                       the unit's DC current; 1 when the poly resistor makes its thermal noise
*   switch_noise_ratio  the ladder's largest switch (sg13_hv_nmos 128 um / 0.45 um, gate at VDDA, source at
*                       VREFH, fully on, Vds = 0): noise density squared over 4kT Ron; 1 for a resistor-like
*                       channel, negative or nan where the model gives a fully-on switch negative noise
* Figures: noise_uvrms (output noise integrated over 1 kHz .. 10 MHz, uV rms), en_1k_nv and en_100k_nv
* (output density at 1 kHz and 100 kHz, nV/sqrt(Hz)), rppd_noise_ratio, switch_noise_ratio.
* Writes noise.txt (frequency, output density in V/sqrt(Hz)) for the datasheet's plot.
.param vdd=3.3 vddl=1.2
.include macro.inc
.include fixture.inc

* code 128, normal mode, trim code 0
VMSB msb 0 {vddl}
VZERO zero 0 0
xd7 msb d7 vddl 0 logic_in
xd6 zero d6 vddl 0 logic_in
xd5 zero d5 vddl 0 logic_in
xd4 zero d4 vddl 0 logic_in
xd3 zero d3 vddl 0 logic_in
xd2 zero d2 vddl 0 logic_in
xd1 zero d1 vddl 0 logic_in
xd0 zero d0 vddl 0 logic_in
xcal zero cal vddl 0 logic_in
xt4 zero trim4 vddl 0 logic_in
xt3 zero trim3 vddl 0 logic_in
xt2 zero trim2 vddl 0 logic_in
xt1 zero trim1 vddl 0 logic_in
xt0 zero trim0 vddl 0 logic_in

xdut vdda vddl 0 vrefh vrefl ibias d7 d6 d5 d4 d3 d2 d1 d0 cal trim4 trim3 trim2 trim1 trim0 cmp vout iselda_ana

* ---- side circuits of the two checks (nothing but ground shared with the macro) ----
* the device temperature in kelvin, for 4kT
BTK tk 0 V=temper+273.15
* rppd unit: one copy across 1 V for its resistance, one from 0.94 V to an open node (1 fF) for its noise
VRR rr 0 1
XRR rr 0 0 rppd w=3.5u l=86u b=0
VRN rn 0 dc 0.94 ac 1
XRN rn rno 0 rppd w=3.5u l=86u b=0
CRN rno 0 1f
* MSB switch to VREFH: one copy with 1 mV across for Ron, one with its drain open (1 fF) for its noise
VSG sg 0 {vdd}
VSS1 ss1 0 1.58
VSD1 sd1 0 1.581
XSR sd1 sg ss1 0 sg13_hv_nmos w=128u l=0.45u ng=16
VSS2 ss2 0 dc 1.58 ac 1
XSN sno sg ss2 0 sg13_hv_nmos w=128u l=0.45u ng=16
CSN sno 0 1f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* each analysis makes a new plot: figures pass between plots as variables (set NAME = $&vector)
op
let fourkt = 4*1.380649e-23*v(tk)
let r_unit = 1/abs(i(vrr))
let r_on = 1e-3/abs(i(vsd1))
set fourkt = $&fourkt
set r_unit = $&r_unit
set r_on = $&r_on
* the two checks at 1 MHz (thermal noise is white; a device's 1/f noise has faded there)
noise v(rno) vrn dec 1 1meg 1meg
let ratio = onoise_spectrum^2/($fourkt*$r_unit)
set rppd_ratio = $&ratio
noise v(sno) vss2 dec 1 1meg 1meg
let ratio = onoise_spectrum^2/($fourkt*$r_on)
set switch_ratio = $&ratio
echo "rppd unit $r_unit ohm, MSB switch Ron $r_on ohm"
* the macro's output noise: density over 1 kHz .. 10 MHz, then its integral over the same band
* (the input source, whose gain .noise also reports, is the VREFH reference; it needs an AC value)
alter @vrh[acmag] = 1
noise v(vout) vrh dec 20 1k 10meg
* a swept .noise leaves two plots and makes the second (the integral) current: the density is the one before
setplot previous
let en_1k_nv = onoise_spectrum[0]*1e9
let en_100k_nv = onoise_spectrum[40]*1e9
let f_1k = frequency[0]
let f_100k = frequency[40]
echo "density points at $&f_1k Hz and $&f_100k Hz"
wrdata noise.txt onoise_spectrum
set en_1k = $&en_1k_nv
set en_100k = $&en_100k_nv
* back to the integral
setplot next
let noise_uvrms = onoise_total*1e6
let en_1k_nv = $en_1k
let en_100k_nv = $en_100k
let rppd_noise_ratio = $rppd_ratio
let switch_noise_ratio = $switch_ratio
print noise_uvrms en_1k_nv en_100k_nv rppd_noise_ratio switch_noise_ratio
.endc
.end
