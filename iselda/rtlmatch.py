"""rtlmatch bench: the calibration logic and the DC trim search on one die, in one ngspice run (design review R2, F4).

Run by signoff as a command bench, once for each corner and mismatch sample, in $SIGNOFF_DIR. A mismatch
sample is drawn once a run, so both searches below see the same devices; two decks would not, since each
deck draws its instances in its own order.

The deck is bench/full.sp (the whole macro, the calibration logic iselda_cal in d_cosim, its bridges, kit
buffers at VDDL through 50 ohm on every logic pin, the supplies ramped from 0 with reset held), with the
leaves from $SIGNOFF_NETLIST and one change on the bench side: a selector before each of the 14 logic-side
pins (D7..D0, CAL, TRIM4..TRIM0). Node sel at 0 passes the logic's dac_bridge output, at 1 the DC search's
source; either way the pin sees the same 50 ohm and kit buffer at VDDL as in full.sp. Then, in one control
block:
1. sel at 0: full.sp's transient up to tc0 (0.4 us after done): rtl_code is the trim code on the macro's
   TRIM pins, signed as trim_code in full.sp, and done_us the time done rose.
2. sel to 1, the bench's ramped sources to their final values as DC values, and the DC search of the trim
   bench, imported from iselda.trimsearch (search_lines: CAL=1 at code 128, the sign, then the magnitude bits
   MSB first, the RTL's order with the rounding half unit): search_code.
The selector adds sources only: full.sp's devices keep their instances and their order, so a seed draws the
same die here as in `full`. The transient runs first because d_cosim starts Icarus once a process: each analysis sets the circuit up
again, and a second start of the same VVP simulation is refused ("This VVP simulation has already run and
can not be reused"), which leaves the logic without ports. The DC search needs no logic.

The logic is copied into $SIGNOFF_DIR and named relative to it (iselda.cosim), as in `make typ`: ngspice
lowercases the d_cosim path, and an absolute one is lost wherever the clone's path holds a capital.

Prints rtl_code, search_code, code_diff = |rtl_code - search_code|, done_us and pretrim_mv (the die's
closed-loop offset at trim 0, code 128). Exits non-zero when ngspice fails, a figure is missing or garbled, or done never rises before the code is read.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from iselda import cosim, trimsearch

ROOT = Path(__file__).resolve().parent.parent
FULL = ROOT / "bench/full.sp"
# The logic-side pins in full.sp: (dac_bridge output node, pin), and the DC search's source node for each pin,
# named as the trim bench names them (iselda.trimsearch: Vd7..Vd0 at code 128, Vcal, Vt4..Vt0).
PINS = [(f"dac{bit}_b", f"d{bit}", f"d{bit}_s") for bit in range(7, -1, -1)]
PINS += [("cal_b", "cal", "cal_s")] + [(f"t{bit}_b", f"trim{bit}", f"trim{bit}_s") for bit in range(4, -1, -1)]
# Bench sources of full.sp whose ramp ends at the value that the DC search needs after the transient.
RAMPED = ("VDDA", "VDDL", "VRH", "VRL", "VIBS", "IB")
FIGURES = ("search_code", "rtl_code", "done_us", "pretrim_mv")


class BenchError(ValueError):
    """The deck cannot be made from bench/full.sp, or the run's output cannot be read."""


def final_values(text):
    """{source: the last value of its PWL ramp} for each ramped bench source of full.sp."""
    finals = {}
    for name in RAMPED:
        match = re.search(rf"(?m)^{name} \S+ \S+ PWL\((.*)\)$", text)
        if not match:
            raise BenchError(f"bench/full.sp has no ramped source {name}")
        finals[name] = match[1].split()[-1]
    return finals


def with_selectors(text, code=trimsearch.CODE):
    """Put the selector and the DC search's sources before each logic-side pin's kit buffer."""
    lines = ["* DC search sources (iselda.trimsearch's names) and the bench-side selector: sel = 0 passes the",
             "* logic's bridge, sel = 1 the search's source; the pin still sees 50 ohm and a kit buffer at VDDL.",
             "Vsel sel 0 0"]
    for bridge, pin, search in PINS:
        pattern = re.compile(rf"(?m)^(x\w+) {bridge} {pin} vddl 0 full_logic_in$")
        match = pattern.search(text)
        if not match:
            raise BenchError(f"bench/full.sp has no kit buffer from {bridge} to pin {pin}")
        level = 0
        if pin.startswith("d"):
            level = f"{{vddl*{(code >> int(pin[1:])) & 1}}}"
        source = "V" + search[:-2].replace("trim", "t")
        text = pattern.sub(f"{match[1]} {pin}_x {pin} vddl 0 full_logic_in", text, count=1)
        lines += [f"{source} {search} 0 {level}", f"B{pin}_x {pin}_x 0 V = v(sel) > 0.5 ? v({search}) : v({bridge})"]
    return text, "\n".join(lines)


def deck(header, netlist, vdd, vddl, folder, root=ROOT):
    """The deck: full.sp's transient up to tc0, then the DC search, on one netlist; vdd and vddl: the corner's.
    It runs in folder, where the logic is copied and named relative to it (iselda.cosim: ngspice lowercases
    the d_cosim path, so an absolute one fails where it holds a capital)."""
    try:
        text = cosim.logic_in_folder(FULL.read_text(), folder, root)
    except ValueError as error:
        raise BenchError(f"bench/full.sp: {error}") from None
    title, body = text.split("\n", 1)
    # full.sp's opening comment describes its own figures: the figures here are this bench's
    body = re.sub(r"\A(\*[^\n]*\n)+", "", body)
    if not re.search(r"(?m)^\.param vdd=\S+ vddl=\S+$", body) or "\n.include macro.inc\n" not in body:
        raise BenchError("bench/full.sp lacks its supply parameters or its macro.inc include")
    # the corner's vdd and vddl come from the header: drop the deck's defaults
    body = re.sub(r"(?m)^\.param vdd=\S+ vddl=\S+\n", "", body)
    levels = "".join(f".include {path}\n" for path in trimsearch.LEVELS)
    body = f".include {header}\n" + body.replace("\n.include macro.inc\n", f"\n.include {netlist}\n{levels}")
    body = body.replace("$ROOT", str(root))
    finals = final_values(body)
    body, selectors = with_selectors(body)
    # full.sp's analysis and its figures are replaced by the control block below
    body = re.split(r"(?m)^\.tran ", body)[0]
    control = ["set num_threads=1",
               "* 1. the logic: full.sp's transient up to tc0 (0.4 us after done), the pins on the logic's bridges",
               "save v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)",
               "let t_stop = tc0",
               "tran 1n $&t_stop 0 40n",                      # full.sp's largest step
               "let half = vddl_v/2",
               "let t_read = tc0 - 10n",
               "meas tran vt4 find v(trim4) at=$&t_read",
               "meas tran vt3 find v(trim3) at=$&t_read",
               "meas tran vt2 find v(trim2) at=$&t_read",
               "meas tran vt1 find v(trim1) at=$&t_read",
               "meas tran vt0 find v(trim0) at=$&t_read",
               "let mag = 8*(vt3 gt half) + 4*(vt2 gt half) + 2*(vt1 gt half) + (vt0 gt half)",
               "let rtl_code = mag*(1 - 2*(vt4 gt half))",
               "* done: the first time the done buffer's output is above VDDL/2 (1 s when it never is)",
               "let above = v(done) gt half",
               "let t_or_never = time*above + (1 - above)",
               "let done_us = vecmin(t_or_never)*1e6",
               "let t_read_us = t_read*1e6",
               "print rtl_code done_us t_read_us",
               "* 2. the trim bench's DC search on the same die: every node saved again (delete the save list), the",
               "* pins on the search's sources, the ramped sources at their final values",
               "delete all",
               "* 1 Tohm from each node to ground, as in the trim bench (a singular first operating point at ff_cold)",
               "option rshunt=1e12",
               "alter vsel dc = 1"]
    levels = {"{vdd}": f"{vdd:g}", "{vddl}": f"{vddl:g}"}
    control += [f"alter {name.lower()} dc = {levels.get(value, value)}" for name, value in finals.items()]
    # the die's own offset before any trim (closed loop, CAL=0, trim 0, code 128): an analog figure of this
    # die beside the codes, so that two seeds with equal codes still show their mismatch
    control += ["op", "print v(vdda) v(vddl) v(vrefh) v(vrefl)",
                "let pretrim_mv = (v(vout) - v(xdut.vlad))*1e3", "print pretrim_mv"]
    control += trimsearch.search_lines(vddl)
    return "\n".join(["* rtlmatch: the calibration logic, then the DC trim search, on one die (iselda/rtlmatch.py)",
                      "* Made from bench/full.sp, whose first line reads:", title,
                      body.rstrip(), selectors, ".control", *control, ".endc", ".end", ""])


def figures(text):
    """search_code, rtl_code, code_diff and done_us from the run's output; BenchError when one is missing or garbled."""
    found = {}
    for name in FIGURES + ("t_read_us",):
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"{name} = {values[0]!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} = {values[0]!r} is not a finite number")
    for name in ("search_code", "rtl_code"):
        code = found[name]
        if code != int(code) or not -15 <= code <= 15:
            raise BenchError(f"{name} = {code:g} is not a trim code (a whole number from -15 to 15)")
    if not 0 < found["done_us"] < found["t_read_us"]:
        raise BenchError(f"done rose at {found['done_us']:g} us, not before the code was read at {found['t_read_us']:g} us")
    result = {name: found[name] for name in FIGURES}
    result["code_diff"] = abs(found["rtl_code"] - found["search_code"])
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    path = folder / "rtlmatch.sp"
    try:
        path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vddl, folder))
    except (BenchError, FileNotFoundError) as error:
        sys.exit(f"rtlmatch: {error}")
    # no standard input: where the logic fails to load, ngspice waits for the end of an open one
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=3600)
    (folder / "rtlmatch.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"rtlmatch: ngspice exited with {done.returncode}; see {folder}/rtlmatch.log")
    try:
        result = figures(done.stdout)
    except BenchError as error:
        sys.exit(f"rtlmatch: {error}; see {folder}/rtlmatch.log")
    for name in ("rtl_code", "search_code", "code_diff", "done_us", "pretrim_mv"):
        print(f"{name} = {result[name]:g}")


if __name__ == "__main__":
    main()
