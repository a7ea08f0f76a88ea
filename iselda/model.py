"""model bench: the real-number model's parameters from block runs, and its settling against the transistors.

Run by signoff as a command bench (`python3 -m iselda.model`), once for each corner and sample, in
$SIGNOFF_DIR, with the corner's $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST (iselda_core extracted):

1. Block runs of the transistors (one ngspice run, deck model_blocks.sp): two copies of iselda_core, each
   with its own iselda_bias on the bench fixture's bias current and its own fixture load (bench/fixture.inc).
   Copy A is the follower at the code-128 ladder level through 10 kohm (bench/loop.sp's input):
   - GBW: its loop gain broken between OUT and FB for AC only (bench/loop.sp's break); the gain-bandwidth
     product |T| x f a decade below the unity-gain frequency, where the loop is a single pole (gm1 / (2 pi Cc)).
     The unity-gain frequency itself is printed too (ugf_mhz): the loop's zero (Rz above 1/gm2) lifts |T|
     near the crossover, so it lies 2-44 % above the product over the corners, and a pole there settles
     faster than the transistors do (doc/failures.md 35);
   - OFFSET: VOUT - VINP in DC at trim 0 (the pre-trim offset at mid-scale);
   - STEP: (offset at T = -15 - offset at T = +15) / 30, T the trim code in steps as rtl/iselda_cal.sv counts
     it (trim[4] = 1 counts negative); it must come out positive, or the circuit's trim polarity is not the
     logic's and the bench fails;
   - the comparator's polarity: in calibration mode at T = -8 the output must sit above VDD/2, at T = +8
     below (the model's rule, r = offset - T * STEP +- STEP/2); else the bench fails.
   Copy B is the follower (FB on OUT, trim 0) driven through 10 kohm by a step between the code-0 and
   code-255 ladder levels with 0.2 ns edges: SLEW_UP and SLEW_DN are the mean slopes between 20 % and 80 %
   of each step.
   VDD is the corner's supply ($SIGNOFF_VDD, the fixture's VDDA source); VREFL and VREFH are the fixture's
   reference sources (bench/fixture.inc VRL and VRH), read from that file, as the decks use it.
2. params.svh and params.txt in $SIGNOFF_DIR: the parameters for `iselda_rnm `ISELDA_RNM_PARAMS u (...)`.
3. The model (model/iselda_rnm.sv) in Icarus through bench/settle.sp's codes (model/tb_rnm_settle.sv):
   model_rise_ns and model_fall_ns, with bench/settle.sp's definition: from the code edge to the last exit
   from +-2.5 mV of the value reached 1.9 us after the edge.
4. The transistors in the same run: bench/settle.sp itself (the whole macro from the logic's kit cells, the
   core extracted), its includes pointed at the header, the cells and the levels above them: rise_ns,
   fall_ns as it prints them.
Prints the parameters, both pairs of times and settle_err_pct = the larger over rise and fall of
|model - transistors| / transistors x 100. Exits non-zero when a simulation fails or a figure is missing.

`python3 -m iselda.model params OUTDIR` runs the same block runs outside signoff at the typical corner (the
kit's typical sections and the tt corner of signoff/iselda.limits.toml: 27 C, VDDA 3.3 V, VDDL 1.2 V) on
the schematic core build/iselda_core.spice (make netlist), and writes OUTDIR/params.svh and params.txt.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "bench/fixture.inc"
SETTLE = ROOT / "bench/settle.sp"
RNM = ROOT / "model/iselda_rnm.sv"
RNM_BENCH = ROOT / "model/tb_rnm_settle.sv"
# the level above the listed cells ($SIGNOFF_NETLIST holds iselda_core, drawn and extracted)
LEVELS = [ROOT / "spice/iselda_ana.spice"]
BAND = 2.5e-3            # V: bench/settle.sp's settling band
# bench/settle.sp's code edges and the instants where it reads the value reached (s)
EDGE_UP, HOLD_UP, EDGE_DN, HOLD_DN = 1e-6, 2.9e-6, 3e-6, 4.9e-6
# block run B: the step's edges and the instants where the levels are read (s)
B_UP, B_DN, B_END = 100e-9, 600e-9, 1100e-9
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (2p, 20k, 10meg, 1.58)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def fixture_values(text, names=("VRH", "VRL", "IB", "RIB", "CL", "RL")):
    """The values of the fixture's two-terminal elements by name (bench/fixture.inc: NAME N1 N2 VALUE)."""
    found = {}
    for name in names:
        match = re.search(rf"(?mi)^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text)
        if not match:
            raise ValueError(f"bench/fixture.inc has no element {name} with a value")
        found[name] = spice_number(match[1])
    return found


# ---- measurements on waveforms (tested in tests/test_model.py) ----

def read_columns(path, count):
    """The first `count` value columns of an ngspice wrdata file (x y x y ...): x, then each y."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) < 2 * count:
            raise ValueError(f"{path}: a short line: {line!r}")
        rows.append([float(words[0])] + [float(words[2 * k + 1]) for k in range(count)])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    return [list(column) for column in zip(*rows)]


def value_at(t, v, when):
    """v at the instant `when`, linearly interpolated (t ascending)."""
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"instant {when:g} s outside the waveform ({t[0]:g} .. {t[-1]:g} s)")
    for k in range(1, len(t)):
        if t[k] >= when:
            if t[k] == t[k - 1]:
                return v[k]
            return v[k - 1] + (v[k] - v[k - 1]) * (when - t[k - 1]) / (t[k] - t[k - 1])
    return v[-1]


def crossing(t, v, level, start):
    """The first instant at or after `start` where v reaches `level` (either way), interpolated."""
    for k in range(1, len(t)):
        if t[k] < start:
            continue
        a, b = v[k - 1] - level, v[k] - level
        if a == 0.0 and t[k - 1] >= start:
            return t[k - 1]
        if a * b <= 0.0 and a != b:
            return t[k - 1] + (t[k] - t[k - 1]) * a / (a - b)
    raise ValueError(f"the waveform never reaches {level:g} V after {start:g} s")


def slew_rate(t, v, edge, hold):
    """Mean slope between 20 % and 80 % of the step that starts at `edge` (V/s, always positive).

    The levels are v just before the edge and v at `hold`; the step may go either way.
    """
    v0 = value_at(t, v, edge)
    v1 = value_at(t, v, hold)
    if abs(v1 - v0) < 1e-3:
        raise ValueError(f"no step after {edge:g} s ({v0:g} V to {v1:g} V)")
    t20 = crossing(t, v, v0 + 0.2 * (v1 - v0), edge)
    t80 = crossing(t, v, v0 + 0.8 * (v1 - v0), t20)
    if t80 <= t20:
        raise ValueError("the 80 % crossing is not after the 20 % crossing")
    return 0.6 * abs(v1 - v0) / (t80 - t20)


def unity_frequency(f, mag):
    """The first frequency where |T| falls through 1, interpolated on log scales (Hz).

    |T| must start above 1 (a loop with gain) and cross 1 inside the sweep.
    """
    if mag[0] <= 1.0:
        raise ValueError(f"the loop gain starts at {mag[0]:g}, not above 1")
    for k in range(1, len(f)):
        if mag[k] <= 1.0:
            a, b = math.log(mag[k - 1]), math.log(mag[k])
            x0, x1 = math.log(f[k - 1]), math.log(f[k])
            return math.exp(x0 + (x1 - x0) * a / (a - b))
    raise ValueError("the loop gain never falls to 1 inside the sweep")


def gain_bandwidth(f, mag, phase, ugf):
    """The loop's gain-bandwidth product |T(f)| x f at f = ugf / 10, interpolated on log scales (Hz).

    A decade below the unity-gain frequency the loop is a single pole (phase -90 deg +- 5 deg is required),
    so the product is the dominant pole's gm1 / (2 pi Cc), before a zero near the crossover lifts |T|.
    """
    at = ugf / 10.0
    if not f[0] <= at <= f[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    for k in range(1, len(f)):
        if f[k] >= at:
            x = (math.log(at) - math.log(f[k - 1])) / (math.log(f[k]) - math.log(f[k - 1]))
            gain = math.exp(math.log(mag[k - 1]) + x * (math.log(mag[k]) - math.log(mag[k - 1])))
            angle = phase[k - 1] + x * (phase[k] - phase[k - 1])
            break
    if abs(angle + 90.0) > 5.0:
        raise ValueError(f"loop phase {angle:g} deg at {at:g} Hz: not a single-pole range")
    return gain * at


def settle_time(t, v, edge, hold, band=BAND):
    """bench/settle.sp's settling time (s): from `edge` to the last exit of v from +-band of v(hold).

    The last instant in (edge, hold] where |v - v(hold)| equals band, interpolated; 0 if v never leaves the
    band after the edge.
    """
    final = value_at(t, v, hold)
    last = None
    for k in range(1, len(t)):
        if t[k] <= edge or t[k - 1] >= hold:
            continue
        a, b = abs(v[k - 1] - final) - band, abs(v[k] - final) - band
        if (a > 0.0) != (b > 0.0):  # a crossing of the band's edge, either way
            last = t[k - 1] + (t[k] - t[k - 1]) * a / (a - b)
    if last is None:
        if abs(value_at(t, v, edge) - final) > band:
            raise ValueError(f"the waveform does not settle between {edge:g} and {hold:g} s")
        return 0.0
    return last - edge


def settle_error_pct(model, transistors):
    """The larger over rise and fall of |model - transistors| / transistors x 100 (pairs in ns)."""
    if len(model) != 2 or len(transistors) != 2:
        raise ValueError("settle_error_pct takes (rise, fall) of the model and of the transistors")
    if min(transistors) <= 0.0:
        raise ValueError(f"transistor settling times must be positive, not {transistors}")
    return max(abs(m - x) / x * 100.0 for m, x in zip(model, transistors))


# ---- the block runs ----

def trim_levels(vdd, cal, code):
    """The VDDA-level controls of a state: CAL, CALB, TS, TSB, Tk, TkB, code in steps as T counts it."""
    sign = 1 if code < 0 else 0
    mag = abs(code)
    if mag > 15:
        raise ValueError(f"trim code {code} out of -15..15")
    levels = {"cal": cal, "calb": 1 - cal, "ts": sign, "tsb": 1 - sign}
    for bit in range(4):
        levels[f"t{bit}"] = (mag >> bit) & 1
        levels[f"t{bit}b"] = 1 - ((mag >> bit) & 1)
    return {name: level * vdd for name, level in levels.items()}


def alter_lines(vdd, cal, code):
    return [f"alter va{name} dc = {level:g}" for name, level in trim_levels(vdd, cal, code).items()]


def block_deck(header, netlists, fixture, vdd, folder):
    """The block runs' deck (see the module's text): prints off_t0, off_pos, off_neg, cal_hi, cal_lo and
    writes model_loop.txt (f, |T|, phase) and model_step.txt (t, v(vout), v(vstep))."""
    lo = fixture["VRL"]
    hi = fixture["VRL"] + 255 * (fixture["VRH"] - fixture["VRL"]) / 256
    mid = fixture["VRL"] + 128 * (fixture["VRH"] - fixture["VRL"]) / 256
    controls = "\n".join(f"VA{name} sa{name} 0 {level:g}\nRA{name} sa{name} ca{name} 1k"
                         for name, level in trim_levels(vdd, 0, 0).items())
    ports = "ca" + " ca".join(["t3", "t2", "t1", "t0", "t3b", "t2b", "t1b", "t0b", "ts", "tsb", "cal", "calb"])
    ops = []
    for name, cal, code in [("off_t0", 0, 0), ("off_pos", 0, 15), ("off_neg", 0, -15)]:
        ops += alter_lines(vdd, cal, code) + ["op", f"let {name} = v(outa) - v(inpa)", f"print {name}"]
    for name, cal, code in [("cal_hi", 1, -8), ("cal_lo", 1, 8)]:
        ops += alter_lines(vdd, cal, code) + ["op", f"let {name} = v(outa)", f"print {name}"]
    ops += alter_lines(vdd, 0, 0)
    edge = 0.2e-9
    pwl = (f"PWL(0 {lo:g} {B_UP:g} {lo:g} {B_UP + edge:g} {hi:g} {B_DN:g} {hi:g} {B_DN + edge:g} {lo:g})")
    return f"""* model: block runs of iselda_core for the real-number model (corner from the header)
.include {header}
{"".join(f".include {path}{chr(10)}" for path in netlists)}.include {FIXTURE}
* A: the follower at code 128 through 10 kohm (bench/loop.sp's input), loop broken for AC only between OUT
* and FB (closed at DC through 1 GH, driven through 1 F), its own bias from a copy of the fixture's current,
* its own copy of the fixture's load; CAL and the trim code from sources at VDDA level through 1 kohm
VIBA ibsupa 0 {{vdd}}
IBA ibsupa ibiasa {fixture["IB"]:g}
RIBA ibsupa ibiasa {fixture["RIB"]:g}
xbiasa ibiasa vbpa vbna vdda 0 iselda_bias
VINA vina 0 {mid:g}
RINA vina inpa 10k
{controls}
xcorea inpa fba outa {ports} vbpa vbna vdda 0 iselda_core
LBRK outa fba 1e9
CINJ acs fba 1
VAC acs 0 dc 0 ac 1
CLA outa 0 {fixture["CL"]:g}
RLA outa 0 {fixture["RL"]:g}
* B: the follower (FB on OUT, normal mode, trim 0) on the fixture's bias current and load (node vout),
* a step between the code-0 and code-255 levels through 10 kohm
xbias ibias vbp vbn vdda 0 iselda_bias
VSTEP vstep 0 {pwl}
RINB vstep inp 10k
VBHI bhi 0 {{vdd}}
RBHI bhi bctlh 1k
RBLO bctll 0 1k
xcore inp vout vout bctll bctll bctll bctll bctlh bctlh bctlh bctlh bctll bctlh bctll bctlh vbp vbn vdda 0 iselda_core
.control
set num_threads=1
* 1 Tohm from each node to ground, as the trim bench (the open-loop operating point of calibration mode)
option rshunt=1e12
ac dec 40 10 1g
let t = -v(outa)/v(fba)
let tmag = mag(t)
let tph = 180/pi*cph(t)
wrdata {folder}/model_loop.txt tmag tph
{chr(10).join(ops)}
tran 0.1n {B_END:g}
wrdata {folder}/model_step.txt v(vout) v(vstep)
.endc
.end
"""


def settle_deck(header, netlists, folder):
    """bench/settle.sp with its includes pointed at the header, the cells and the levels; the header comes
    after the deck's own .param line, so the corner's vdd and vddl stand. Also writes model_settle.txt."""
    text = SETTLE.read_text()
    includes = f".include {header}\n" + "".join(f".include {path}\n" for path in netlists + LEVELS)
    if ".include macro.inc\n" not in text or ".include fixture.inc\n" not in text:
        raise ValueError("bench/settle.sp no longer includes macro.inc and fixture.inc")
    text = text.replace(".include macro.inc\n", includes).replace(".include fixture.inc\n", f".include {FIXTURE}\n")
    return text.replace("\n.endc", f"\nwrdata {folder}/model_settle.txt v(vout) v(xdut.vlad)\n.endc", 1)


def run_ngspice(folder, name, text, env=None):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=1800, env=env)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {path}; see {folder}/{name}.log")
    return dict((k, float(v)) for k, v in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout) if _is_number(v))


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def block_params(folder, header, netlists, vdd, env=None):
    """The model's parameters from the block runs (dict of SI values) and the run's own figures."""
    fixture = fixture_values(FIXTURE.read_text())
    found = run_ngspice(folder, "model_blocks", block_deck(header, netlists, fixture, vdd, folder), env)
    missing = [n for n in ("off_t0", "off_pos", "off_neg", "cal_hi", "cal_lo") if n not in found]
    if missing:
        raise RuntimeError(f"the block runs printed no {', '.join(missing)}; see {folder}/model_blocks.log")
    step = (found["off_neg"] - found["off_pos"]) / 30.0
    if step <= 0.0:
        raise RuntimeError(f"trim step {step * 1e3:g} mV: the circuit's trim polarity is not rtl/iselda_cal.sv's")
    if not found["cal_hi"] > vdd / 2 > found["cal_lo"]:
        raise RuntimeError(f"calibration mode: OUT {found['cal_hi']:g} V at T = -8 and {found['cal_lo']:g} V at T = +8;"
                           " the comparator's polarity is not the model's")
    f, mag, phase = read_columns(folder / "model_loop.txt", 2)
    if abs(phase[0]) > 10.0:
        raise RuntimeError(f"loop phase {phase[0]:g} deg at {f[0]:g} Hz: not a negative-feedback loop")
    t, vout, _ = read_columns(folder / "model_step.txt", 2)
    params = {
        "VREFL": fixture["VRL"], "VREFH": fixture["VRH"], "VDD": vdd,
        "SLEW_UP": slew_rate(t, vout, B_UP, B_DN - 10e-9),
        "SLEW_DN": slew_rate(t, vout, B_DN, B_END - 10e-9),
        "GBW": gain_bandwidth(f, mag, phase, unity_frequency(f, mag)),
        "OFFSET": found["off_t0"],
        "STEP": step,
    }
    found["ugf"] = unity_frequency(f, mag)
    return params, found


ABOUT = {
    "VREFL": ("V", "bench/fixture.inc VRL"), "VREFH": ("V", "bench/fixture.inc VRH"),
    "VDD": ("V", "the corner's VDDA"), "SLEW_UP": ("V/s", "block run B, 20-80 % of the rising step"),
    "SLEW_DN": ("V/s", "block run B, 20-80 % of the falling step"), "GBW": ("Hz", "block run A, |T| x f a decade below |T| = 1, code 128"),
    "OFFSET": ("V", "block run A, VOUT - VINP at trim 0, code 128"),
    "STEP": ("V", "block run A, (offset at T = -15 - offset at T = +15) / 30"),
}


def params_svh(params, source):
    """params.svh: one `define of the parameter list for `iselda_rnm `ISELDA_RNM_PARAMS u (...)`."""
    lines = [f"// ISELDA real-number model parameters from block runs: {source}",
             "// Written by iselda/model.py; use: iselda_rnm `ISELDA_RNM_PARAMS u_ana (...);"]
    lines += [f"//   {name:8s} {value:.6g} {ABOUT[name][0]}  ({ABOUT[name][1]})" for name, value in params.items()]
    listed = ", ".join(f".{name}({value:.9g})" for name, value in params.items())
    lines += ["`ifndef ISELDA_RNM_PARAMS", f"`define ISELDA_RNM_PARAMS #({listed})", "`endif", ""]
    return "\n".join(lines)


def params_text(params, source):
    lines = [f"ISELDA real-number model parameters from block runs: {source}"]
    lines += [f"{name:8s} = {value:.6g} {ABOUT[name][0]}   {ABOUT[name][1]}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def write_params(folder, params, source):
    (folder / "params.svh").write_text(params_svh(params, source))
    (folder / "params.txt").write_text(params_text(params, source))


# ---- the model in Icarus ----

def model_settling(folder):
    """The model through bench/settle.sp's codes: (rise, fall) settling times in s."""
    vvp = folder / "tb_rnm_settle.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(vvp), str(RNM), str(RNM_BENCH)],
                           capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True, timeout=600) \
        if build.returncode == 0 else build
    (folder / "model_rnm.log").write_text(build.stdout + build.stderr + (run.stdout + run.stderr if run is not build else ""))
    if build.returncode != 0 or run.returncode != 0:
        raise RuntimeError(f"the model did not build or run in Icarus; see {folder}/model_rnm.log")
    t, v = model_points(run.stdout)
    (folder / "model_rnm.txt").write_text("".join(f"{a:.6e} {b:.9f}\n" for a, b in zip(t, v)))
    return settle_time(t, v, EDGE_UP, HOLD_UP), settle_time(t, v, EDGE_DN, HOLD_DN)


def model_points(text, t_end=5e-6, gap=30e-12):
    """The model bench's "t_s vout_v" lines as a waveform (t, v) from 0 to t_end.

    The model prints vout only when it changes; while it rests it holds its value, so before a change that
    follows a rest (a gap longer than `gap`, more than one update step) the held value is repeated 1 ps
    earlier, and at 0 and at t_end the first and last values stand.
    """
    points = [(float(a), float(b)) for a, b in re.findall(r"(?m)^(\S+) (\S+)$", text)]
    if len(points) < 10:
        raise RuntimeError(f"the model printed {len(points)} points of vout")
    t, v = [0.0], [points[0][1]]
    for when, value in points:
        if when - t[-1] > gap:
            t.append(when - 1e-12)
            v.append(v[-1])
        t.append(when)
        v.append(value)
    t.append(t_end)
    v.append(v[-1])
    return t, v


# ---- the two commands ----

def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        params, blocks = block_params(folder, header, [netlist], vdd)
        source = f"bench model, corner {corner} ({vdd:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C), " \
                 f"{'seed ' + os.environ['SIGNOFF_SEED'] if os.environ.get('SIGNOFF_SEED') else 'nominal'}, cells {netlist}"
        write_params(folder, params, source)
        model = model_settling(folder)
        found = run_ngspice(folder, "model_settle", settle_deck(header, [netlist], folder))
        if "rise_ns" not in found or "fall_ns" not in found:
            raise RuntimeError(f"the transistor step printed no rise_ns or fall_ns; see {folder}/model_settle.log")
        if abs(found.get("vdda_lvl", -1) - vdd) > 1e-6:
            raise RuntimeError(f"the transistor step ran at VDDA {found.get('vdda_lvl')} V, not the corner's {vdd:g} V")
        transistors = (found["rise_ns"], found["fall_ns"])
        model_ns = (model[0] * 1e9, model[1] * 1e9)
        error = settle_error_pct(model_ns, transistors)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as failure:
        sys.exit(f"model: {failure}")
    print(f"slew_up_vus = {params['SLEW_UP'] * 1e-6:.5g}")
    print(f"slew_dn_vus = {params['SLEW_DN'] * 1e-6:.5g}")
    print(f"gbw_mhz = {params['GBW'] * 1e-6:.5g}")
    print(f"ugf_mhz = {blocks['ugf'] * 1e-6:.5g}")
    print(f"offset_mv = {params['OFFSET'] * 1e3:.5g}")
    print(f"step_mv = {params['STEP'] * 1e3:.5g}")
    print(f"model_rise_ns = {model_ns[0]:.5g}")
    print(f"model_fall_ns = {model_ns[1]:.5g}")
    print(f"rise_ns = {transistors[0]:.5g}")
    print(f"fall_ns = {transistors[1]:.5g}")
    print(f"settle_err_pct = {error:.4g}")


def typical(outdir):
    """The block runs at the typical corner on the schematic core, outside signoff: OUTDIR/params.svh."""
    from iselda import typ
    limits = tomllib.loads((ROOT / "signoff/iselda.limits.toml").read_text())
    tt = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    options = tomllib.loads((ROOT / "signoff/iselda.toml").read_text())["spice"]["options"]
    folder = Path(outdir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    header = folder / "header.spice"
    header.write_text("\n".join([f".lib {os.path.expandvars(typ.MODELS)}/{name} {section}" for name, section in typ.SECTIONS]
                                + [f".option {options}", f".temp {tt['temp']:g}",
                                   f".param vdd={tt['vdd']:g} vddl={tt['params']['vddl']:g}", ""]))
    netlists = [ROOT / "build/iselda_core.spice", ROOT / "build/iselda_bias.spice"]
    for path in netlists:
        if not path.exists():
            sys.exit(f"model params: {path} is missing (make netlist)")
    try:
        # the kit's .spiceinit loads the device models from $PDK_ROOT/$PDK (as iselda/typ.py runs it)
        params, _ = block_params(folder, header, netlists, float(tt["vdd"]), dict(os.environ, PDK="ihp-sg13g2"))
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as failure:
        sys.exit(f"model params: {failure}")
    source = (f"typical corner outside signoff (kit typical sections, {tt['temp']:g} C, VDDA {tt['vdd']:g} V, "
              f"VDDL {tt['params']['vddl']:g} V), schematic core build/iselda_core.spice, no mismatch")
    write_params(folder, params, source)
    print(params_text(params, source), end="")
    print(f"wrote {folder / 'params.svh'}")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "params":
        typical(sys.argv[2])
    elif len(sys.argv) == 1:
        bench()
    else:
        sys.exit("usage: python3 -m iselda.model (as signoff's command bench) | python3 -m iselda.model params OUTDIR")


if __name__ == "__main__":
    main()
