ISELDA psrr: rejection of the analog supply at VOUT, code 128 (an AC estimate)
* The whole macro in normal mode (CAL=0, trim 0) at code 128, the buffer following the ladder's mid-scale
* output; VOUT loaded with 2 pF || 20 kohm; references through 1 ohm; bias from the bench's 10 uA ||
* 10 Mohm, fed from its own supply (bench/fixture.inc), so only VDDA carries the AC signal. A 1 V AC
* magnitude on VDDA, AC from 1 Hz to 100 MHz; PSRR = -20 log10 |v(vout)/v(vdda)|, read at 1 Hz (DC; the
* small-signal gain at the operating point), 10 kHz and 1 MHz.
* Figures: psrr_dc_db, psrr_10k_db, psrr_1m_db; psrr_vlad_dc_db, the same at 1 Hz for the ladder's output VLAD
* (the buffer's input), which tells how much of the DC figure comes through the ladder (its switches' gates
* are driven from VDDA, so their Ron follows the supply). Writes psrr.txt (frequency, PSRR at VOUT and at
* VLAD in dB) for the datasheet.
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the AC signal on the analog supply (the fixture's VDDA source)
alter @vdda[acmag] = 1
ac dec 20 1 100meg
let psrr = -db(v(vout)/v(vdda))
meas ac psrr_dc_db find psrr at=1
meas ac psrr_10k_db find psrr at=10k
meas ac psrr_1m_db find psrr at=1meg
let psrr_vlad = -db(v(xdut.vlad)/v(vdda))
meas ac psrr_vlad_dc_db find psrr_vlad at=1
wrdata psrr.txt psrr psrr_vlad
print psrr_dc_db psrr_10k_db psrr_1m_db psrr_vlad_dc_db
.endc
.end
