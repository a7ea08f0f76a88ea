Design review cases
===================

Cases C1..C3 from the second design review of the plan that held for the plan, each with what the plan
left open, what ISELDA does now, and the run or row that shows it. Figures are from the leaf schematics
with estimated wire loads, run before the core was drawn; each names its run.

C1: the code path after calibration
---------------------------------------

The plan said only that the DAC code "follows code" once calibration is done. Read as a register on
the 2 MHz clock, a code step would reach the ladder up to 500 ns after its edge, and not at all once the
user stops the clock; no bench of the plan would have seen it, since ``settle`` drove the macro directly
and ``full`` checks only settled levels.

Now: ``rtl/iselda_cal.sv`` makes ``dac`` combinational from ``code`` when calibration is done (a mux
selected by the done flag, no register in the path), and says so in its header. The logic's Icarus
bench (``make logic``, project row ``rtl_bench``) checks that ``dac`` equals ``code`` 1 ps after each code
change after done, with the clock stopped. The ``settle`` bench drives the code through a kit buffer and
a kit ``sg13g2_mux2_1`` at VDDL (``bench/fixture.inc``, ``logic_code``), so its figures include a mux's
delay at each corner's logic supply: rise 35.8-54.3 ns, fall 32.3-52.5 ns over the five corners
(``signoff sim signoff/iselda.toml settle``, nominal). The routed wire between the synthesised mux and the
macro's pins is not in the bench; it belongs to the logic's flow, which is not built yet (pending).

C2: the level shifters at VDDA 3.6 V with VDDL 1.08 V
---------------------------------------------------------

The supply ranges are independent, but the locked corners pair the low ends and the high ends. The
shifter's pull-down has only VDDL on its gate, while its latch PMOS strengthens with VDDA, so the worst
pair is slow, -40 C, VDDA 3.6 V, VDDL 1.08 V, which no locked corner holds.

Now: ``iselda_lsup`` is sized for that pair (pull-downs 8 um / 0.45 um, latch PMOS 0.5 um / 1 um; the
reasons stand beside the devices). The ``shifter`` bench steps the input both ways and prints ``flips``
and the delays through the shifter and the ladder's MSB driver. Project rows: ``shifter_flips`` at every
pairing of VDDA 3.0/3.6 V with VDDL 1.08/1.32 V at each corner, ``shifter_worst_pair`` at ss_cold, VDDA
3.6 V, with 10 mismatch seeds, and ``shift_drive_rise``/``shift_drive_fall`` within 8 ns. Result: flips
= 1 in every run, delays at most 1.98 ns (``signoff sim signoff/iselda.toml shifter``).

C3: trim latched cold, offset read hot
------------------------------------------

The plan's trim unit current was a fixed copy of IBIAS while the pair's gm falls with temperature, so
a trim code latched at -40 C over-corrects at 105 C. A hand run of the trim DAC deck (tt models) showed
it: an 8 mV input offset trimmed to -0.26 mV at -40 C read -3.17 mV at 105 C, outside 2 mV.

Now: ``iselda_bias`` makes the unit current from a replica of the input pair at the pair's current
density, whose gm turns a fixed voltage across an rppd into current, so the trim step tracks 1/gm1 over
temperature. The same hand case then moved from -0.17 to -0.45 mV (doc/failures.md, 5). The ``trim``
bench latches the trim code at its corner's temperature, moves to the far end of the range (-40 C to
105 C, 105 C to -40 C) and prints ``offset_drift_mv``; project row ``trim_drift`` holds it within
2 mV over 30 seeds at each corner: -0.60 to +0.99 mV (``signoff sim signoff/iselda.toml trim``).
