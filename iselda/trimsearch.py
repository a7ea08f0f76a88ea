"""trim bench: the power-up offset search of the calibration logic, run in DC through the real comparator path.

Run by signoff as a command bench, once for each corner and mismatch sample, in $SIGNOFF_DIR. It writes one
ngspice deck that holds the whole macro (iselda_ana, with every leaf from $SIGNOFF_NETLIST) at code 128 and
repeats the logic's successive approximation in DC operating points:

1. CAL=1, trim 0: the buffer is an open-loop comparator with both inputs on the ladder's mid-scale output,
   and CMP (through iselda_lsdn) is the first decision. The sign bit TRIM4 is set to the value that
   corrects an output in the direction that decision reports (SIGN_FOR_CMP_HIGH below, the logic's convention).
2. Magnitude bits TRIM3..TRIM0, most significant first: set the bit, take the decision, and keep the bit
   while the decision still equals the first one (the correction has not yet crossed the offset). The trim DAC's half
   unit, on while CAL=1 and steered against the correction, makes the kept code the rounded one.
3. CAL=0 with the code found: offset_mv = VOUT - VLAD in the closed loop. Before that, pretrim_mv is the
   same at trim 0 (reported as a sigma across seeds).
4. The code is kept and the die moves to the far end of the temperature range (105 C from a corner at or
   below 32.5 C, else -40 C): offset_drift_mv is the closed-loop offset there. A trim latched at a cold
   power-up must still hold the offset when the part warms, and the reverse. Steps 3 and 4 are one DC sweep
   of the temperature, from the corner's to the far end in one step.

Cost (doc/failures.md 46): each analysis (op, dc) sets the circuit up again and starts from zero volts, where
Newton's method does not converge (it failed at all 240 operating points of 30 ff_hot dice); dynamic gmin
stepping then finds each point. So the deck goes to gmin stepping at once (noopiter) with a gmin factor of 3,
and the drift point of step 4 starts from the offset point's solution instead of from zero.

Prints pretrim_mv, offset_mv, offset_drift_mv and trim_code (signed: a set sign bit counts negative); trim.log keeps every decision.
Exits non-zero when ngspice fails, its output holds an error line (as iselda/model.py reads it: a failed
operating point or analysis can leave earlier values printed as figures) or any figure is missing.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the level above the listed cells ($SIGNOFF_NETLIST holds iselda_core, drawn and extracted)
LEVELS = [ROOT / "spice/iselda_ana.spice"]
# The logic's convention (rtl/iselda_cal.sv): the value that TRIM4 takes when the first decision is CMP=1.
SIGN_FOR_CMP_HIGH = 0
CODE = 128


def search_lines(vddl):
    """The control lines of the logic's search in DC operating points, at VDDL level vddl.

    They need DC sources named Vcal and Vt4..Vt0 that drive the CAL and TRIM pins (each through a kit buffer
    at VDDL) and the macro's CMP on node cmp. CAL is set, then the sign and the magnitude bits MSB first are
    decided in the RTL's order; the sources are left at the code found, CAL still set. The code found is
    left in the shell variables sign (0/1, TRIM4) and mag (0..15); search_code is printed (signed: a set
    sign bit counts negative, as trim_code).
    """
    half = vddl / 2
    # Each op makes a new plot, and a vector made by let lives in its plot: the decisions and the code
    # found are kept in shell variables (set), which last across the analyses.
    search = [f"set half = {half:g}", f"set vhi = {vddl:g}",
              "alter vcal dc = $vhi", "op", "let dec = v(cmp) gt $half", "set dsign = \"$&dec\"", "echo dec_sign = $dsign",
              f"let sgn = $dsign * {SIGN_FOR_CMP_HIGH} + (1 - $dsign) * {1 - SIGN_FOR_CMP_HIGH}", "set sign = \"$&sgn\"",
              "let lvl = $sign * $vhi", "alter vt4 dc = $&lvl", "set mag = 0"]
    for bit in (3, 2, 1, 0):
        search += ["alter vt{0} dc = $vhi".format(bit), "op", "let dec = v(cmp) gt $half", f"echo dec{bit} = $&dec",
                   "if dec eq $dsign", f"  let m = $mag + {1 << bit}", "  set mag = \"$&m\"", "else", f"  alter vt{bit} dc = 0", "end"]
    search += ["let search_code = $mag * (1 - 2 * $sign)", "print search_code"]
    return search


def finish_lines(temp):
    """The control lines after the search, at the corner's temperature temp (C): CAL off at the code found, then
    one DC sweep of the temperature from temp to the far end in one step. offset_mv is VOUT - VLAD at its first
    point, offset_drift_mv at its second, which starts from the first's solution. They need the source Vcal,
    the nodes vout and xdut.vlad, and the shell variables sign and mag that search_lines leaves."""
    far = other_temp(temp)
    return ["alter vcal dc = 0", f"dc temp {temp:g} {far:g} {far - temp:g}",
            "let offset_mv = (v(vout)[0] - v(xdut.vlad)[0]) * 1e3",
            "let trim_code = $mag * (1 - 2 * $sign)", "print offset_mv trim_code", "echo sign = $sign", "echo mag = $mag",
            "let offset_drift_mv = (v(vout)[1] - v(xdut.vlad)[1]) * 1e3", "print offset_drift_mv"]


def deck(header, netlist, vddl, temp):
    """The trim deck at the corner's VDDL level vddl and temperature temp (C)."""
    bits = {f"d{bit}": vddl * ((CODE >> bit) & 1) for bit in range(8)}
    sources = "\n".join(f"V{name} {name}_s 0 {level:g}\nx{name} {name}_s {name} vddl 0 logic_in" for name, level in bits.items())
    trims = "\n".join(f"Vt{bit} trim{bit}_s 0 0\nxt{bit} trim{bit}_s trim{bit} vddl 0 logic_in" for bit in range(5))
    search = search_lines(vddl) + finish_lines(temp)
    return f"""* trim: DC calibration search at code {CODE}
.include {header}
.include {netlist}
{"".join(f".include {path}{chr(10)}" for path in LEVELS)}.include {ROOT}/bench/fixture.inc
{sources}
Vcal cal_s 0 0
xcal cal_s cal vddl 0 logic_in
{trims}
xdut vdda vddl 0 vrefh vrefl ibias d7 d6 d5 d4 d3 d2 d1 d0 cal trim4 trim3 trim2 trim1 trim0 cmp vout iselda_ana
.control
set num_threads=1
* 1 Tohm from each node to ground (1 pA a volt): without it one ff_cold seed met a singular matrix at an
* rppd's inner node and the first operating point failed (as in the dnl bench).
option rshunt=1e12
* Every op and dc below starts from zero volts, where Newton's method did not converge at any operating point
* (30 ff_hot dice, 100 iterations each): gmin stepping at once, with a gmin factor of 3 (10 by default), whose
* smaller steps cost fewer iterations in all (doc/failures.md 46).
option noopiter
option gminfactor=3
op
let pretrim_mv = (v(vout) - v(xdut.vlad)) * 1e3
print pretrim_mv
{chr(10).join(search)}
.endc
.end
"""


def error_lines(text):
    """ngspice's error lines in a run's output: lines that start with 'error' (any case), and the lines of a
    failed measure. ngspice 45 prints, for a `meas` in a control block, "Error: measure  NAME  ..." (stderr)
    and " meas tran NAME ... failed!" (stdout); for a .meas line, "Error: measure  NAME  ..." and
    " .meas tran NAME ... failed!"; for a bad expression also "measure 'NAME'  failed". A failed measure
    keeps the vector's earlier value."""
    return re.findall(r"(?mi)^[ \t]*(?:error|\.?meas(?:ure)?[ \t].*\bfailed\b).*$", text)


def other_temp(temp):
    """The far end of the temperature range from the one the trim was found at (-40 to 105 C)."""
    return -40.0 if temp > 32.5 else 105.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    path = folder / "trim.sp"
    temp = float(os.environ["SIGNOFF_TEMP"])
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vddl, temp))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "trim.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout))
    wanted = ["pretrim_mv", "offset_mv", "trim_code", "offset_drift_mv"]
    errors = error_lines(done.stdout + done.stderr)
    if errors:
        sys.exit(f"trim: ngspice printed {len(errors)} error line(s), the first: {errors[0].strip()!r}; see {folder}/trim.log")
    if done.returncode != 0 or any(name not in found for name in wanted):
        sys.exit(f"trim: ngspice failed or printed no {', '.join(n for n in wanted if n not in found)}; see {folder}/trim.log")
    for name in wanted:
        print(f"{name} = {float(found[name]):g}")


if __name__ == "__main__":
    main()
