"""model bench: the real-number model's parameters from block runs, and its settling against the transistors.

Run by signoff as a command bench (`python3 -m iselda.model`), once for each corner and sample, in
$SIGNOFF_DIR, with the corner's $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST (iselda_core extracted).
Ngspice runs of blocks give the model's parameters; each parameter is printed with what it was measured
from (params.txt), and the model (model/iselda_rnm.sv) reads like these equations:

1. Ladder run (model_ladder.sp): the code path as bench/settle.sp drives it (the bench source through the
   fixture's logic_code cells, eight iselda_lsup, iselda_ladder with its 10 fF wire), loaded by its next
   stage, iselda_core as the follower on its own bias and the fixture's load; codes 0 -> 255 -> 0.
   - TD_UP, TD_DN: from the code edge at the logic input (half of VDDL) to the ladder level's half-way point;
   - KICK: while OUT rises, the pair's tail follows OUT and its charge current pulls the ladder's output up
     through the ladder's resistance: the ladder level's mean rise above its final value while OUT goes from
     30 % to 70 % of its step, over OUT's mean slope there (s).
2. Block runs (model_blocks.sp), each copy of iselda_core on its own iselda_bias and fixture load:
   Copy A is the follower at the code-128 ladder level through 10 kohm (bench/loop.sp's input):
   - GBW: its loop gain broken between OUT and FB for AC only (bench/loop.sp's break); the gain-bandwidth
     product |T| x f a decade below the unity-gain frequency, where the loop is a single pole (gm1 / (2 pi Cc)).
     The unity-gain frequency itself is printed too (ugf_mhz);
   - OFFSET: VOUT - VINP in DC at trim 0 (the follower's pre-trim offset at mid-scale);
   - STEP: (offset at T = -15 - offset at T = +15) / 30, T the trim code in steps as rtl/iselda_cal.sv counts
     it (trim[4] = 1 counts negative); it must come out positive, or the circuit's trim polarity is not the
     logic's and the bench fails;
   - the comparator's polarity: in calibration mode at T = -8 the output must sit above VDD/2, at T = +8
     below; else the bench fails.
   Copy B is the follower (FB on OUT, trim 0) driven through 10 kohm by a step between the code-0 and
   code-255 ladder levels with 0.2 ns edges. The Miller integrator is the voltage across Cc (OUT less Cc's
   other plate, found by its nets in the core's netlist), referred to OUT by the ratio of OUT's change to
   its change between the settled levels:
   - SLEW_UP, SLEW_DN: the integrator's mean slope between 20 % and 80 % of its change (the first stage's
     current, limited, over Cc);
   - LEAD_UP, LEAD_DN: OUT's mean lead over the integrator in that span, over the slope (s): the current
     through Rz less 1/gm2 (the loop's zero), net of the second stage's lag;
   - P2_UP, P2_DN: the loop's second pole, 1 / (2 pi tau): the integrator's slope follows 2 pi GBW x
     (INP - OUT) with the lag tau, fitted by least squares over the 15 ns after the slope falls below 80 %
     of SLEW on the arrival (the current into Cc follows the pair's input late: the loop's non-dominant
     poles, among them the mirror's node, lumped in one).
3. Trip run (model_trip.sp): copies C and D measure the comparator's trip (TRIP). C is in calibration mode
   (CAL = 1, CMP through iselda_lsdn), D the closed-loop follower (CAL = 0), both at the code-128 level
   through 10 kohm with the same trim drive: magnitude bits 3, 2, 0 off, bit 1's two units steered in part
   between the sum and the dump node by T1 = 1 V + d/2, T1B = 1 V - d/2, and the sign bit s from the
   follower offset's sign (sign 0 reaches a trip from -0.5 to 1.5 steps, sign 1 from -1.5 to 0.5; the other
   sign is tried when CMP does not cross on the first). d is swept from -0.6 to 0.6 V (the closed loop must
   move by two steps across it), then in 0.2 mV steps about the crossing. At d*, where CMP crosses VDDL/2,
   the comparator is balanced: TRIP = OFFSET - (VOUT - VINP of copy D at d*) - s x STEP/2 (s = +1 for sign
   0, -1 for sign 1): the comparator-mode offset at trim 0 less the half unit, in the closed loop's own
   units, as the model's comparator equation reads it.
4. Decision run (model_decide.sp): copy E in calibration mode with CMP through iselda_lsdn; the trim drive
   as bench/decide.sp's windows (1.5 us each here): start on the low rail, the half unit alone up, down, a
   magnitude change up and one down, each from the opposite rail; DECIDE is the longest time from the trim
   edge to CMP's last crossing of VDDL/2 in its window (decide_ns; the four are printed).
5. The model (model/iselda_rnm.sv) in Icarus through bench/settle.sp's codes (model/tb_rnm_settle.sv):
   model_rise_ns and model_fall_ns, with bench/settle.sp's definition: from the code edge to the last exit
   from +-2.5 mV of the value reached 0.5 us after the edge.
6. The transistors in the same run: bench/settle.sp itself (the whole macro from the logic's kit cells, the
   core extracted), its includes pointed at the header, the cells and the levels above them: rise_ns,
   fall_ns as it prints them.
Prints the parameters, both pairs of times and settle_err_pct = the larger over rise and fall of
|model - transistors| / transistors x 100. Exits non-zero when a simulation fails or a figure is missing.
VDD is the corner's supply ($SIGNOFF_VDD), VDDL the level of the fixture's VDDL source as the runs read it;
VREFL and VREFH are the fixture's reference sources (bench/fixture.inc VRL and VRH), read from that file, as
the decks use it.

`python3 -m iselda.model params OUTDIR` runs the ladder, block, trip and decision runs outside
signoff at the typical corner (the kit's typical sections and the tt corner of signoff/iselda.limits.toml)
on the drawn core extracted with its n-wells, build/pex/iselda_core.spice (make netlist, make pex), with the other
leaves' extractions (build/extracted), and the decision run alone at the four other
locked corners (their sections, temperature and supplies from the same file); DECIDE is the longest of the
five, so that the logic's bench around the model (make logic) decides no faster than the slowest corner.
Writes OUTDIR/params.svh and params.txt; two ngspice runs at a time.
"""

import bisect
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from iselda import trimsearch

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "bench/fixture.inc"
SETTLE = ROOT / "bench/settle.sp"
RNM = ROOT / "model/iselda_rnm.sv"
RNM_BENCH = ROOT / "model/tb_rnm_settle.sv"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# the level above the listed cells ($SIGNOFF_NETLIST holds iselda_core, drawn and extracted)
LEVELS = [ROOT / "spice/iselda_ana.spice"]
BAND = 2.5e-3            # V: bench/settle.sp's settling band
# bench/settle.sp's code edges and the instants where it reads the value reached (s)
EDGE_UP, HOLD_UP, EDGE_DN, HOLD_DN = 0.1e-6, 0.6e-6, 0.7e-6, 1.2e-6
# block run B: the step's edges and the instants where the levels are read (s); 250 ns holds: in both runs every
# saved node was within 0.01 uV of its final level 200 ns after an edge (tt, doc/runs/ci_cost.md)
B_UP, B_DN, B_END = 50e-9, 300e-9, 550e-9
# ladder run: the code edges at the bench source and the end (s)
C_UP, C_DN, C_END = 50e-9, 300e-9, 550e-9
# decision run: window length and the windows (trim sign TS, magnitude, CMP expected high at the end, timed as)
WINDOW = 1.5e-6
DECIDE_WINDOWS = [(1, 0, False, None), (0, 0, True, "decide_up_ns"), (1, 0, False, "decide_dn_ns"),
                  (0, 1, False, None), (0, 0, True, "mag_up_ns"), (1, 1, True, None), (1, 0, False, "mag_dn_ns")]
KNOB_MID = 1.0           # V: T1 and T1B's mid level in the trip measurement (both steering devices saturated)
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


def _subckt(text, name):
    """The body lines of subcircuit `name` in a netlist (continuation lines joined), or None."""
    lines = text.replace("\n+", " ").splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body = []
            for rest in lines[k + 1:]:
                if rest.split()[:1] and rest.split()[0].lower().startswith(".ends"):
                    return body
                body.append(rest)
            raise ValueError(f"subcircuit {name} has no .ends")
    return None


def cc_node(text):
    """The hierarchical name, below an instance of iselda_core, of Cc's plate that is not OUT.

    Found by its nets: the cap_cmim device whose other terminal is OUT, in iselda_core itself (the extracted
    core, flat) or in the iselda_buf that iselda_core instantiates (the schematic).
    """
    def plate(body):
        for line in body:
            words = line.split()
            if words and words[0][0] in "xX" and "cap_cmim" in [w.lower() for w in words]:
                nets = words[1:3]
                if [n.upper() for n in nets].count("OUT") == 1:
                    return next(n for n in nets if n.upper() != "OUT").lower()
        return None
    core = _subckt(text, "iselda_core")
    if core is None:
        raise ValueError("the netlist holds no iselda_core")
    found = plate(core)
    if found:
        return found
    for line in core:
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == "iselda_buf":
            buf = _subckt(text, "iselda_buf")
            if buf is None:
                raise ValueError("iselda_core instantiates iselda_buf, which the netlist does not hold")
            inner = plate(buf)
            if inner:
                return f"{words[0].lower()}.{inner}"
    raise ValueError("no cap_cmim between OUT and another net in iselda_core")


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
    k = max(1, bisect.bisect_left(t, when))
    if t[k] == t[k - 1]:
        return v[k]
    return v[k - 1] + (v[k] - v[k - 1]) * (when - t[k - 1]) / (t[k] - t[k - 1])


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
    raise ValueError(f"the waveform never reaches {level:g} after {start:g}")


def mean_between(t, v, start, end):
    """The time-weighted mean of v between two instants (trapezoids, the ends interpolated)."""
    if not end > start:
        raise ValueError("mean_between needs end after start")
    points = [(start, value_at(t, v, start))] + [(a, b) for a, b in zip(t, v) if start < a < end] \
        + [(end, value_at(t, v, end))]
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(points, points[1:]))
    return area / (end - start)


def integrator(t, vout, plate, edge, hold):
    """The Miller integrator referred to OUT: vout(edge) + ratio x (vc - vc(edge)), vc = vout - plate (the
    voltage across Cc), ratio = OUT's change over vc's change between `edge` and `hold`."""
    vc = [a - b for a, b in zip(vout, plate)]
    d_out = value_at(t, vout, hold) - value_at(t, vout, edge)
    d_vc = value_at(t, vc, hold) - value_at(t, vc, edge)
    if abs(d_out) < 1e-3 or abs(d_vc) < 1e-3 or not 0.5 < d_out / d_vc < 1.5:
        raise ValueError(f"no integrator step: OUT moved {d_out:g} V, the voltage across Cc {d_vc:g} V")
    ratio = d_out / d_vc
    base_out, base_vc = value_at(t, vout, edge), value_at(t, vc, edge)
    return [base_out + ratio * (c - base_vc) for c in vc]


def slew_and_lead(t, vout, x, edge, hold, lo=0.2, hi=0.8):
    """The integrator's mean slope between lo and hi of its change (V/s, signed) and OUT's mean lead over it in
    that span divided by that slope (s; positive when OUT is ahead of the integrator)."""
    x0, x1 = value_at(t, x, edge), value_at(t, x, hold)
    t_lo = crossing(t, x, x0 + lo * (x1 - x0), edge)
    t_hi = crossing(t, x, x0 + hi * (x1 - x0), t_lo)
    if t_hi <= t_lo:
        raise ValueError("the integrator's upper crossing is not after its lower one")
    slope = (hi - lo) * (x1 - x0) / (t_hi - t_lo)
    ahead = [a - b for a, b in zip(vout, x)]
    return slope, mean_between(t, ahead, t_lo, t_hi) / slope


def uniform(t, v, start, end, dt):
    """v resampled at start, start + dt, ... up to end."""
    count = int((end - start) / dt + 1e-9) + 1
    return [value_at(t, v, start + k * dt) for k in range(count)]


def first_stage_lag(t, x, err, edge, hold, gbw, slew_up, slew_dn, window=15e-9, dt=0.05e-9,
                    taus=tuple(0.05e-9 * k for k in range(1, 121)), steps=30):
    """The lag tau (s) with which the integrator's slope follows 2 pi gbw x err on the arrival.

    The slope, resampled every dt, is compared over `window` from where its magnitude first falls below
    0.8 of the plateau (slew_up or slew_dn, by the step's sense) after the integrator's half-way point, with
    u' = (2 pi gbw err - u) / tau limited to -slew_dn .. slew_up. Each slope is the mean over one step, so u
    is taken as its mean over the same step: with err held at its mid-step value e, u = g + (u0 - g)
    exp(-t / tau), g = 2 pi gbw e, whose mean is g + (u0 - g) (tau / dt) (1 - exp(-dt / tau)). u starts at
    the window's start, extrapolated from the first two slopes (each lies half a step later). The tau of
    least squares: the best of `taus`, then a golden-section search between its two neighbours, `steps`
    times (30 narrow the 0.1 ns bracket to 5e-7 of it). A best tau at either end of `taus` is no measurement
    and fails.
    """
    x0, x1 = value_at(t, x, edge), value_at(t, x, hold)
    rising = x1 > x0
    plateau = slew_up if rising else slew_dn
    half = crossing(t, x, (x0 + x1) / 2, edge)
    grid_x = uniform(t, x, half, min(hold, half + window + 60e-9), dt)
    slope = [(b - a) / dt for a, b in zip(grid_x, grid_x[1:])]          # slope between grid points k, k+1
    start = next((k for k, s in enumerate(slope) if (s if rising else -s) < 0.8 * plateau), None)
    count = int(window / dt)
    if start is None or start + count > len(slope):
        raise ValueError("the integrator's slope does not leave its plateau inside the waveform")
    e = [value_at(t, err, half + (start + k + 0.5) * dt) for k in range(count)]
    seen = slope[start:start + count]
    w = 2 * math.pi * gbw

    def misfit(tau):
        keep = math.exp(-dt / tau)
        share = tau / dt * (1.0 - keep)              # the mean of exp(-t / tau) over one step
        u, total = 1.5 * seen[0] - 0.5 * seen[1], 0.0
        for k in range(count):
            goal = w * e[k]
            mean = goal + (u - goal) * share
            u = goal + (u - goal) * keep
            total += (min(slew_up, max(-slew_dn, mean)) - seen[k]) ** 2
        return total

    totals = [misfit(tau) for tau in taus]
    best = min(range(len(taus)), key=totals.__getitem__)
    if best in (0, len(taus) - 1):
        raise ValueError(f"the first stage's lag fits best at the end of the range tried ({taus[best] * 1e9:g} ns)")
    lo, hi = taus[best - 1], taus[best + 1]
    inner = (math.sqrt(5) - 1) / 2
    a, b = hi - inner * (hi - lo), lo + inner * (hi - lo)
    fa, fb = misfit(a), misfit(b)
    for _ in range(steps):
        if fa <= fb:
            hi, b, fb = b, a, fa
            a = hi - inner * (hi - lo)
            fa = misfit(a)
        else:
            lo, a, fa = a, b, fb
            b = lo + inner * (hi - lo)
            fb = misfit(b)
    return (lo + hi) / 2


def ladder_delay(t, code, vlad, edge, hold, half):
    """From the code input's crossing of `half` after `edge` to the ladder level's half-way point (s)."""
    t_code = crossing(t, code, half, edge)
    l0, l1 = value_at(t, vlad, edge), value_at(t, vlad, hold)
    if abs(l1 - l0) < 0.1:
        raise ValueError(f"the ladder level moved {l1 - l0:g} V, not a full-scale step")
    return crossing(t, vlad, (l0 + l1) / 2, edge) - t_code


def input_kick(t, vlad, vout, edge, hold):
    """The ladder level's mean excursion above its final value while OUT rises from 30 % to 70 % of its step,
    over OUT's mean slope there (s)."""
    o0, o1 = value_at(t, vout, edge), value_at(t, vout, hold)
    if o1 - o0 < 0.1:
        raise ValueError("no rising step of OUT")
    t30 = crossing(t, vout, o0 + 0.3 * (o1 - o0), edge)
    t70 = crossing(t, vout, o0 + 0.7 * (o1 - o0), t30)
    rise = mean_between(t, vlad, t30, t70) - value_at(t, vlad, hold)
    return rise / (0.4 * (o1 - o0) / (t70 - t30))


def trip_point(d, cmp, closed, half):
    """The knob value d* where CMP crosses `half` (interpolated, d ascending) and the closed loop's
    VOUT - VINP there. CMP must cross exactly once inside the sweep."""
    sides = [c > half for c in cmp]
    changes = sum(a != b for a, b in zip(sides, sides[1:]))
    if changes != 1:
        raise ValueError(f"CMP crosses VDDL/2 {changes} times in the sweep, not once")
    at = crossing(d, cmp, half, d[0])
    return at, value_at(d, closed, at)


def decision_time(t, cmp, start, end, half, want_high):
    """The time from `start` to the last instant before `end` at which CMP is on the wrong side of `half`
    (0 when it never is). Fails when CMP ends the window on the wrong side or is still wrong in its last
    tenth (no decision inside the window)."""
    inside = [(a, c) for a, c in zip(t, cmp) if start < a < end]
    if len(inside) < 2:
        raise ValueError(f"no samples between {start:g} and {end:g} s")
    wrong = [a for a, c in inside if (c < half if want_high else c > half)]
    if not wrong:
        return 0.0
    if wrong[-1] > start + 0.9 * (end - start):
        raise ValueError(f"CMP is still on the wrong side at {wrong[-1]:g} s in the window {start:g} .. {end:g} s")
    return wrong[-1] - start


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


# ---- the decks ----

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


CORE_PORTS = ["t3", "t2", "t1", "t0", "t3b", "t2b", "t1b", "t0b", "ts", "tsb", "cal", "calb"]

# A core in normal mode at trim 0: each complement (T3B..T0B, TSB, CALB) tied high, every other control low,
# each through 1 kohm from the two sources of NORMAL_TIES.
NORMAL_ON = {p: ("bctlh" if p in ("t3b", "t2b", "t1b", "t0b", "tsb", "calb") else "bctll") for p in CORE_PORTS}
NORMAL_TIES = "VBHI bhi 0 {vdd}\nRBHI bhi bctlh 1k\nRBLO bctll 0 1k"


def core_line(name, inp, fb, out, controls, suffix):
    """An instance of iselda_core; controls maps each of CORE_PORTS to its node."""
    return (f"x{name} {inp} {fb} {out} " + " ".join(controls[p] for p in CORE_PORTS)
            + f" vbp{suffix} vbn{suffix} vdda 0 iselda_core")


def bias_lines(suffix, fixture):
    """An iselda_bias with its lines' wires to the core (spice/iselda_ana.spice); with a fixture, on a copy of the
    fixture's bias current (its own supply at VDDA level), else on the fixture's own (node ibias)."""
    source = "" if fixture is None else (
        f"VIB{suffix} ibsup{suffix} 0 {{vdd}}\nIB{suffix} ibsup{suffix} ibias{suffix} {fixture['IB']:g}\n"
        f"RIB{suffix} ibsup{suffix} ibias{suffix} {fixture['RIB']:g}\n")
    return (source + f"xbias{suffix} ibias{suffix} vbp{suffix} vbn{suffix} vdda 0 iselda_bias\n"
            f"xcwvbp{suffix} vbp{suffix} 0 cparasitic C=10f\nxcwvbn{suffix} vbn{suffix} 0 cparasitic C=10f")


def levels_of(fixture):
    lo = fixture["VRL"]
    hi = fixture["VRL"] + 255 * (fixture["VRH"] - fixture["VRL"]) / 256
    mid = fixture["VRL"] + 128 * (fixture["VRH"] - fixture["VRL"]) / 256
    return lo, hi, mid


def includes(header, netlists):
    return f".include {header}\n" + "".join(f".include {path}\n" for path in netlists) + f".include {FIXTURE}\n"


def ladder_deck(header, netlists, fixture, folder):
    """The ladder run's deck (see the module's text); writes model_ladder.txt (t, code, VLAD, VOUT)."""
    pwl = f"PWL(0 0 {C_UP:g} 0 {C_UP + 0.2e-9:g} {{vddl}} {C_DN:g} {{vddl}} {C_DN + 0.2e-9:g} 0)"
    bits = "\n".join(f"xd{b} code d{b} vddl 0 logic_code\nxls{b} d{b} b{b} b{b}b xbb{b} xb{b} vddl vdda 0 iselda_lsup"
                     for b in range(7, -1, -1))
    on = NORMAL_ON
    wires = "\n".join(f"xcw{net} {net} 0 cparasitic C=10f" for form in ("b{}", "b{}b", "xb{}", "xbb{}")
                       for net in (form.format(b) for b in range(7, -1, -1)))
    return f"""* model: ladder run, the code path to the ladder level loaded by the follower (corner from the header)
{includes(header, netlists)}* all code bits together, as bench/settle.sp: 0 until {C_UP:g} s, 255 until {C_DN:g} s, then 0; 200 ps edges
VCODE code 0 {pwl}
{bits}
xlad vrefh vrefl {" ".join(f"b{b}" for b in range(7, -1, -1))} {" ".join(f"b{b}b" for b in range(7, -1, -1))} {" ".join(f"xb{b}" for b in range(7, -1, -1))} {" ".join(f"xbb{b}" for b in range(7, -1, -1))} vlad vdda 0 iselda_ladder
* the wires of spice/iselda_ana.spice: the ladder output's and each bit line's and latch node's from its shifter; the ladder's
* next stage, the core as the follower (trim 0)
xcwlad vlad 0 cparasitic C=10f
{wires}
{bias_lines("", None)}
{NORMAL_TIES}
{core_line("core", "vlad", "vout", "vout", on, "")}
.control
set num_threads=1
save v(code) v(vlad) v(vout)
tran 0.1n {C_END:g} 0 0.2n
wrdata {folder}/model_ladder.txt v(code) v(vlad) v(vout)
.endc
.end
"""


def block_deck(header, netlists, fixture, vdd, folder, plate):
    """The block runs' deck (see the module's text): prints off_t0, off_pos, off_neg, cal_hi, cal_lo and
    writes model_loop.txt (f, |T|, phase) and model_step.txt (t, VOUT, INP, Cc's plate). `plate` is Cc's
    plate under the core instance (cc_node)."""
    lo, hi, mid = levels_of(fixture)
    controls = "\n".join(f"VA{name} sa{name} 0 {level:g}\nRA{name} sa{name} ca{name} 1k"
                         for name, level in trim_levels(vdd, 0, 0).items())
    ops = []
    for name, cal, code in [("off_t0", 0, 0), ("off_pos", 0, 15), ("off_neg", 0, -15)]:
        ops += alter_lines(vdd, cal, code) + ["op", f"let {name} = v(outa) - v(inpa)", f"print {name}"]
    for name, cal, code in [("cal_hi", 1, -8), ("cal_lo", 1, 8)]:
        ops += alter_lines(vdd, cal, code) + ["op", f"let {name} = v(outa)", f"print {name}"]
    ops += alter_lines(vdd, 0, 0)
    edge = 0.2e-9
    pwl = f"PWL(0 {lo:g} {B_UP:g} {lo:g} {B_UP + edge:g} {hi:g} {B_DN:g} {hi:g} {B_DN + edge:g} {lo:g})"
    step_on = NORMAL_ON
    return f"""* model: block runs of iselda_core for the real-number model (corner from the header)
{includes(header, netlists)}* A: the follower at code 128 through 10 kohm (bench/loop.sp's input), loop broken for AC only between OUT
* and FB (closed at DC through 1 GH, driven through 1 F), its own bias from a copy of the fixture's current,
* its own copy of the fixture's load; CAL and the trim code from sources at VDDA level through 1 kohm
{bias_lines("a", fixture)}
VINA vina 0 {mid:g}
RINA vina inpa 10k
{controls}
{core_line("corea", "inpa", "fba", "outa", {p: "ca" + p for p in CORE_PORTS}, "a")}
LBRK outa fba 1e9
CINJ acs fba 1
VAC acs 0 dc 0 ac 1
CLA outa 0 {fixture["CL"]:g}
RLA outa 0 {fixture["RL"]:g}
* B: the follower (FB on OUT, normal mode, trim 0) on the fixture's bias current and load (node vout),
* a step between the code-0 and code-255 levels through 10 kohm, 200 ps edges
{bias_lines("", None)}
VSTEP vstep 0 {pwl}
RINB vstep inp 10k
{NORMAL_TIES}
{core_line("core", "inp", "vout", "vout", step_on, "")}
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
tran 0.1n {B_END:g} 0 0.1n
wrdata {folder}/model_step.txt v(vout) v(inp) v(xcore.{plate})
.endc
.end
"""


def trip_deck(header, netlists, fixture, folder, sign, sweep):
    """The trip run's deck (see the module's text, copies C and D): prints vddl_lvl and writes model_trip.txt
    (d, CMP of copy C, VOUT - VINP of copy D) over sweep = (first, last, step) of d; sign is the trim sign bit."""
    _, _, mid = levels_of(fixture)
    knob = {"t3": "kl", "t2": "kl", "t1": "kt1", "t0": "kl", "t3b": "kh", "t2b": "kh", "t1b": "kt1b", "t0b": "kh",
            "ts": "kh" if sign else "kl", "tsb": "kl" if sign else "kh"}
    return f"""* model: trip run, iselda_core's comparator balance against its closed loop (corner from the header)
{includes(header, netlists)}* C in calibration mode with CMP through iselda_lsdn, D the closed-loop follower (CAL = 0); both at the
* code-128 level through 10 kohm, each on its own bias and load; trim sign bit {sign}, magnitude bits 3, 2, 0
* off, bit 1's two units steered between the sum and the dump node by T1 = {KNOB_MID:g} V + d/2, T1B = {KNOB_MID:g} V - d/2
VIN vin 0 {mid:g}
VKH skh 0 {{vdd}}
RKH skh kh 1k
RKL kl 0 1k
VKNOB knob 0 0
BT1 skt1 0 V = {KNOB_MID:g} + v(knob) / 2
BT1B skt1b 0 V = {KNOB_MID:g} - v(knob) / 2
RKT1 skt1 kt1 1k
RKT1B skt1b kt1b 1k
{bias_lines("c", fixture)}
RINC vin inpc 10k
{core_line("corec", "inpc", "outc", "outc", dict(knob, cal="kh", calb="kl"), "c")}
CLC outc 0 {fixture["CL"]:g}
RLC outc 0 {fixture["RL"]:g}
xlsdnc outc kh cmpc vdda vddl 0 iselda_lsdn
* CMP's wire to the logic (spice/iselda_ana.spice)
xcwcmpc cmpc 0 cparasitic C=10f
{bias_lines("d", fixture)}
RIND vin inpd 10k
{core_line("cored", "inpd", "outd", "outd", dict(knob, cal="kl", calb="kh"), "d")}
CLD outd 0 {fixture["CL"]:g}
RLD outd 0 {fixture["RL"]:g}
.control
set num_threads=1
option rshunt=1e12
op
let vddl_lvl = v(vddl)
print vddl_lvl
dc vknob {sweep[0]:.6g} {sweep[1]:.6g} {sweep[2]:.6g}
let ol = v(outd) - v(inpd)
wrdata {folder}/model_trip.txt v(cmpc) ol
.endc
.end
"""


def decide_deck(header, netlists, fixture, folder):
    """The decision run's deck (see the module's text); writes model_decide.txt (t, CMP)."""
    _, _, mid = levels_of(fixture)
    def pwl(levels):
        points = [f"0 {levels[0]}"]
        for k in range(1, len(levels)):
            if levels[k] != levels[k - 1]:
                points.append(f"{k * WINDOW:g} {levels[k - 1]} {k * WINDOW + 0.2e-9:g} {levels[k]}")
        return "PWL(" + " ".join(points) + ")"
    high = "{vdd}"
    signs = [high if s else "0" for s, _, _, _ in DECIDE_WINDOWS]
    signs_b = ["0" if s else high for s, _, _, _ in DECIDE_WINDOWS]
    mags = [high if m else "0" for _, m, _, _ in DECIDE_WINDOWS]
    mags_b = ["0" if m else high for _, m, _, _ in DECIDE_WINDOWS]
    fixed = {"t3": "el", "t2": "el", "t1": "el", "t0": "et0", "t3b": "eh", "t2b": "eh", "t1b": "eh", "t0b": "et0b",
             "ts": "ets", "tsb": "etsb", "cal": "eh", "calb": "el"}
    return f"""* model: decision run, iselda_core in calibration mode with CMP through iselda_lsdn (corner from the header)
{includes(header, netlists)}{bias_lines("e", fixture)}
VINE vine 0 {mid:g}
RINE vine inpe 10k
VEH seh 0 {{vdd}}
REH seh eh 1k
REL el 0 1k
* windows of {WINDOW:g} s: trim sign and magnitude bit 0 (bench/decide.sp's sequence), 200 ps edges through 1 kohm
VETS sets 0 {pwl(signs)}
VETSB setsb 0 {pwl(signs_b)}
VET0 set0 0 {pwl(mags)}
VET0B set0b 0 {pwl(mags_b)}
RETS sets ets 1k
RETSB setsb etsb 1k
RET0 set0 et0 1k
RET0B set0b et0b 1k
{core_line("coree", "inpe", "oute", "oute", fixed, "e")}
CLE oute 0 {fixture["CL"]:g}
RLE oute 0 {fixture["RL"]:g}
xlsdne oute eh cmpe vdda vddl 0 iselda_lsdn
* CMP's wire to the logic (spice/iselda_ana.spice)
xcwcmpe cmpe 0 cparasitic C=10f
.control
set num_threads=1
option rshunt=1e12
save v(cmpe) v(vddl)
* largest step 10 ns, as bench/decide.sp: CMP's edges take their own steps
tran 2n {len(DECIDE_WINDOWS) * WINDOW:g} 0 10n
wrdata {folder}/model_decide.txt v(cmpe) v(vddl)
.endc
.end
"""


def settle_deck(header, netlists, folder):
    """bench/settle.sp with its includes pointed at the header, the cells and the levels; the header comes
    after the deck's own .param line, so the corner's vdd and vddl stand. Also writes model_settle.txt."""
    text = SETTLE.read_text()
    heads = f".include {header}\n" + "".join(f".include {path}\n" for path in netlists + LEVELS)
    if ".include macro.inc\n" not in text or ".include fixture.inc\n" not in text:
        raise ValueError("bench/settle.sp no longer includes macro.inc and fixture.inc")
    text = text.replace(".include macro.inc\n", heads).replace(".include fixture.inc\n", f".include {FIXTURE}\n")
    return text.replace("\n.endc", f"\nwrdata {folder}/model_settle.txt v(vout) v(xdut.vlad)\n.endc", 1)


def run_ngspice(folder, name, text, env=None):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=1800, env=env)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or trimsearch.error_lines(done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {path}; see {folder}/{name}.log")
    return dict((k, float(v)) for k, v in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout) if _is_number(v))


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


# ---- the runs and their parameters ----

def ladder_params(folder, header, netlists, env=None):
    """TD_UP, TD_DN and KICK from the ladder run."""
    fixture = fixture_values(FIXTURE.read_text())
    run_ngspice(folder, "model_ladder", ladder_deck(header, netlists, fixture, folder), env)
    t, code, vlad, vout = read_columns(folder / "model_ladder.txt", 3)
    half = value_at(t, code, (C_UP + C_DN) / 2) / 2
    if half < 0.3:
        raise RuntimeError(f"the code input's high level reads {2 * half:g} V, not VDDL")
    return {"TD_UP": ladder_delay(t, code, vlad, C_UP, C_DN - 10e-9, half),
            "TD_DN": ladder_delay(t, code, vlad, C_DN, C_END - 10e-9, half),
            "KICK": input_kick(t, vlad, vout, C_UP, C_DN - 10e-9)}


def block_params(folder, header, netlists, vdd, env=None):
    """The model's parameters from the block runs A and B (dict of SI values) and the run's own figures."""
    fixture = fixture_values(FIXTURE.read_text())
    plate = cc_node("".join(Path(p).read_text() for p in netlists))
    found = run_ngspice(folder, "model_blocks", block_deck(header, netlists, fixture, vdd, folder, plate), env)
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
    ugf = unity_frequency(f, mag)
    gbw = gain_bandwidth(f, mag, phase, ugf)
    # the step: the integrator, its slope and OUT's lead each way, and the first stage's lag
    t, vout, inp, cc = read_columns(folder / "model_step.txt", 3)
    err = [a - b for a, b in zip(inp, vout)]
    edges = {"UP": (B_UP, B_DN - 10e-9), "DN": (B_DN, B_END - 10e-9)}
    x = {k: integrator(t, vout, cc, a, b) for k, (a, b) in edges.items()}
    slew, lead = {}, {}
    for k, (a, b) in edges.items():
        slope, lead[k] = slew_and_lead(t, vout, x[k], a, b)
        slew[k] = abs(slope)
    lag = {k: first_stage_lag(t, x[k], err, a, b, gbw, slew["UP"], slew["DN"]) for k, (a, b) in edges.items()}
    params = {
        "VREFL": fixture["VRL"], "VREFH": fixture["VRH"], "VDD": vdd,
        "SLEW_UP": slew["UP"], "SLEW_DN": slew["DN"], "GBW": gbw,
        "P2_UP": 1 / (2 * math.pi * lag["UP"]), "P2_DN": 1 / (2 * math.pi * lag["DN"]),
        "LEAD_UP": lead["UP"], "LEAD_DN": lead["DN"], "OFFSET": found["off_t0"], "STEP": step,
    }
    found["ugf"] = ugf
    return params, found


def trip_param(folder, header, netlists, offset, step, env=None):
    """TRIP (V) from the trip run: a coarse sweep of d over -0.6 .. 0.6 V, on the sign bit of the follower's
    offset first (sign 0 covers a trip from -0.5 to 1.5 steps, sign 1 from -1.5 to 0.5) and on the other
    when CMP does not cross there, then a fine sweep of 0.2 mV steps over 30 mV about the crossing.
    The knob must move the closed loop by two steps (+-10 %) across the coarse sweep."""
    fixture = fixture_values(FIXTURE.read_text())
    for sign in ((0, 1) if offset >= 0 else (1, 0)):
        found = run_ngspice(folder, "model_trip", trip_deck(header, netlists, fixture, folder, sign, (-0.6, 0.6, 0.01)), env)
        if "vddl_lvl" not in found:
            raise RuntimeError(f"the trip run printed no vddl_lvl; see {folder}/model_trip.log")
        half = found["vddl_lvl"] / 2
        d, cmp, closed = read_columns(folder / "model_trip.txt", 2)
        span = abs(closed[-1] - closed[0]) / step
        if not 1.8 < span < 2.2:
            raise RuntimeError(f"the trim knob moved the closed loop by {span:g} steps, not 2: no trip measurement")
        try:
            coarse, _ = trip_point(d, cmp, closed, half)
            break
        except ValueError:
            continue
    else:
        raise RuntimeError("CMP does not cross VDDL/2 on either trim sign: the trip lies beyond 1.5 steps")
    shutil.copy(folder / "model_trip.txt", folder / "model_trip_coarse.txt")
    run_ngspice(folder, "model_trip", trip_deck(header, netlists, fixture, folder, sign,
                                                (coarse - 0.015, coarse + 0.015, 0.0002)), env)
    d, cmp, closed = read_columns(folder / "model_trip.txt", 2)
    _, closed_star = trip_point(d, cmp, closed, half)
    return offset - closed_star - (-1.0 if sign else 1.0) * step / 2


def decide_params(folder, header, netlists, env=None):
    """The four decision times (s) of the decision run."""
    fixture = fixture_values(FIXTURE.read_text())
    run_ngspice(folder, "model_decide", decide_deck(header, netlists, fixture, folder), env)
    t, cmp, vddl = read_columns(folder / "model_decide.txt", 2)
    half = value_at(t, vddl, WINDOW / 2) / 2
    times = {}
    for k, (_, _, high, name) in enumerate(DECIDE_WINDOWS):
        start, end = k * WINDOW, (k + 1) * WINDOW
        if (value_at(t, cmp, end - 1e-9) > half) != high:
            raise RuntimeError(f"CMP ends window {k} ({start:g} .. {end:g} s) on the wrong side")
        if name:
            times[name] = decision_time(t, cmp, start, end, half, high)
    return times


ORDER = ["VREFL", "VREFH", "VDD", "TD_UP", "TD_DN", "SLEW_UP", "SLEW_DN", "GBW", "P2_UP", "P2_DN", "LEAD_UP",
         "LEAD_DN", "KICK", "OFFSET", "STEP", "TRIP", "DECIDE"]
ABOUT = {
    "VREFL": ("V", "bench/fixture.inc VRL"), "VREFH": ("V", "bench/fixture.inc VRH"),
    "VDD": ("V", "the corner's VDDA"),
    "TD_UP": ("s", "ladder run, code edge to the ladder level's half-way point, 0 -> 255"),
    "TD_DN": ("s", "ladder run, code edge to the ladder level's half-way point, 255 -> 0"),
    "SLEW_UP": ("V/s", "block run B, the Miller integrator's slope, 20-80 % of its rising step"),
    "SLEW_DN": ("V/s", "block run B, the Miller integrator's slope, 20-80 % of its falling step"),
    "GBW": ("Hz", "block run A, |T| x f a decade below |T| = 1, code 128"),
    "P2_UP": ("Hz", "block run B, the first stage's lag behind 2 pi GBW (INP - OUT) on the rising arrival"),
    "P2_DN": ("Hz", "block run B, the first stage's lag behind 2 pi GBW (INP - OUT) on the falling arrival"),
    "LEAD_UP": ("s", "block run B, OUT's lead over the integrator / its slope, rising"),
    "LEAD_DN": ("s", "block run B, OUT's lead over the integrator / its slope, falling"),
    "KICK": ("s", "ladder run, the ladder level's rise above its value while OUT rises / OUT's slope"),
    "OFFSET": ("V", "block run A, VOUT - VINP at trim 0, code 128"),
    "STEP": ("V", "block run A, (offset at T = -15 - offset at T = +15) / 30"),
    "TRIP": ("V", "block runs C and D, the comparator's balance at trim 0 in the closed loop's units, less the half unit"),
    "DECIDE": ("s", "decision run, the longest trim edge to CMP's last crossing from the opposite rail"),
}


def params_svh(params, source, notes=()):
    """params.svh: one `define of the parameter list for `iselda_rnm `ISELDA_RNM_PARAMS u (...)`."""
    lines = [f"// ISELDA real-number model parameters from block runs: {source}",
             "// Written by iselda/model.py; use: iselda_rnm `ISELDA_RNM_PARAMS u_ana (...);"]
    lines += [f"//   {name:8s} {params[name]:.6g} {ABOUT[name][0]}  ({ABOUT[name][1]})" for name in ORDER]
    lines += [f"//   {note}" for note in notes]
    listed = ", ".join(f".{name}({params[name]:.9g})" for name in ORDER)
    lines += ["`ifndef ISELDA_RNM_PARAMS", f"`define ISELDA_RNM_PARAMS #({listed})", "`endif", ""]
    return "\n".join(lines)


def params_text(params, source, notes=()):
    lines = [f"ISELDA real-number model parameters from block runs: {source}"]
    lines += [f"{name:8s} = {params[name]:.6g} {ABOUT[name][0]}   {ABOUT[name][1]}" for name in ORDER]
    return "\n".join(lines + list(notes)) + "\n"


def write_params(folder, params, source, notes=()):
    missing = [name for name in ORDER if name not in params or not math.isfinite(params[name])]
    if missing:
        raise RuntimeError(f"no value for {', '.join(missing)}")
    (folder / "params.svh").write_text(params_svh(params, source, notes))
    (folder / "params.txt").write_text(params_text(params, source, notes))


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


def model_points(text, t_end=1.3e-6, gap=30e-12):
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
        params = ladder_params(folder, header, [netlist])
        blocks, found = block_params(folder, header, [netlist], vdd)
        params.update(blocks)
        params["TRIP"] = trip_param(folder, header, [netlist], params["OFFSET"], params["STEP"])
        decide = decide_params(folder, header, [netlist])
        params["DECIDE"] = max(decide.values())
        source = f"bench model, corner {corner} ({vdd:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C), " \
                 f"{'seed ' + os.environ['SIGNOFF_SEED'] if os.environ.get('SIGNOFF_SEED') else 'nominal'}, cells {netlist}"
        write_params(folder, params, source)
        model = model_settling(folder)
        transistor = run_ngspice(folder, "model_settle", settle_deck(header, [netlist], folder))
        if "rise_ns" not in transistor or "fall_ns" not in transistor:
            raise RuntimeError(f"the transistor step printed no rise_ns or fall_ns; see {folder}/model_settle.log")
        if abs(transistor.get("vdda_lvl", -1) - vdd) > 1e-6:
            raise RuntimeError(f"the transistor step ran at VDDA {transistor.get('vdda_lvl')} V, not the corner's {vdd:g} V")
        transistors = (transistor["rise_ns"], transistor["fall_ns"])
        model_ns = (model[0] * 1e9, model[1] * 1e9)
        error = settle_error_pct(model_ns, transistors)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as failure:
        sys.exit(f"model: {failure}")
    for name, value in [("td_up_ns", params["TD_UP"] * 1e9), ("td_dn_ns", params["TD_DN"] * 1e9),
                        ("slew_up_vus", params["SLEW_UP"] * 1e-6), ("slew_dn_vus", params["SLEW_DN"] * 1e-6),
                        ("gbw_mhz", params["GBW"] * 1e-6), ("ugf_mhz", found["ugf"] * 1e-6),
                        ("p2_up_mhz", params["P2_UP"] * 1e-6), ("p2_dn_mhz", params["P2_DN"] * 1e-6),
                        ("lead_up_ns", params["LEAD_UP"] * 1e9), ("lead_dn_ns", params["LEAD_DN"] * 1e9),
                        ("kick_ns", params["KICK"] * 1e9), ("offset_mv", params["OFFSET"] * 1e3),
                        ("step_mv", params["STEP"] * 1e3), ("trip_mv", params["TRIP"] * 1e3)]:
        print(f"{name} = {value:.5g}")
    for name, value in decide.items():
        print(f"{name} = {value * 1e9:.5g}")
    print(f"decide_ns = {params['DECIDE'] * 1e9:.5g}")
    print(f"model_rise_ns = {model_ns[0]:.5g}")
    print(f"model_fall_ns = {model_ns[1]:.5g}")
    print(f"rise_ns = {transistors[0]:.5g}")
    print(f"fall_ns = {transistors[1]:.5g}")
    print(f"settle_err_pct = {error:.4g}")


def blocks_and_trip(folder, header, netlists, vdd, env):
    params, _ = block_params(folder, header, netlists, vdd, env)
    params["TRIP"] = trip_param(folder, header, netlists, params["OFFSET"], params["STEP"], env)
    return params


def corner_header(corner, options):
    """A header for a locked corner of signoff/iselda.limits.toml: the kit's sections for its process and
    passives (typ where the corner names none), the configuration's spice options, its temperature and its
    supplies."""
    process = corner["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"), ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"), ("cornerDIO.lib", f"dio_{process}")]
    lines = [f"* {corner['name']}"] + [f".lib {os.path.expandvars(MODELS)}/{name} {section}" for name, section in sections]
    lines += [f".include {os.path.expandvars(STDCELLS)}", f".option {options}", f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']:g} vddl={corner['params']['vddl']:g}", ""]
    return "\n".join(lines)


def typical(outdir):
    """The runs outside signoff (see the module's text): OUTDIR/params.svh with the longest decision time."""
    limits = tomllib.loads((ROOT / "signoff/iselda.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if "tt" not in corners or len(corners) < 2:
        sys.exit("model params: signoff/iselda.limits.toml holds no tt corner and others")
    options = tomllib.loads((ROOT / "signoff/iselda.toml").read_text())["spice"]["options"]
    folder = Path(outdir).resolve()
    # the drawn core extracted with its n-wells' junctions (make pex: build/pex/iselda_core.spice), as every bench
    # that holds it runs it (signoff/iselda.toml): its wiring slows the comparator's decision by half against the
    # schematic's (ss_hot 864 against 567 ns)
    # and the other leaves drawn and extracted (make pex: signoff's own extraction of each, build/extracted)
    netlists = [ROOT / "build/pex/iselda_core.spice"]
    netlists += [ROOT / f"build/extracted/{cell}.spice" for cell in ("iselda_bias", "iselda_ladder", "iselda_lsup", "iselda_lsdn")]
    for path in netlists:
        if not path.exists():
            sys.exit(f"model params: {path} is missing (make netlist, make layout, make pex)")
    spiceinit = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    # the kit's .spiceinit loads the device models from $PDK_ROOT/$PDK (as iselda/typ.py runs it)
    env = dict(os.environ, PDK="ihp-sg13g2")
    places = {}
    for name, corner in corners.items():
        place = folder / name if name != "tt" else folder
        place.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, place / ".spiceinit")
        (place / "header.spice").write_text(corner_header(corner, options))
        places[name] = place
    tt = corners["tt"]
    jobs = {"ladder": lambda: ladder_params(folder, folder / "header.spice", netlists, env),
            "blocks": lambda: blocks_and_trip(folder, folder / "header.spice", netlists, float(tt["vdd"]), env)}
    for name, place in places.items():
        jobs[f"decide {name}"] = (lambda place=place: decide_params(place, place / "header.spice", netlists, env))
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            futures = {key: pool.submit(job) for key, job in jobs.items()}
            results = {key: future.result() for key, future in futures.items()}
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as failure:
        sys.exit(f"model params: {failure}")
    params = dict(results["ladder"])
    params.update(results["blocks"])
    longest = {name: max(results[f"decide {name}"].values()) for name in places}
    params["DECIDE"] = max(longest.values())
    source = (f"typical corner outside signoff (kit typical sections, {tt['temp']:g} C, VDDA {tt['vdd']:g} V, "
              f"VDDL {tt['params']['vddl']:g} V), extracted core build/pex/iselda_core.spice, no mismatch; DECIDE the "
              f"longest of the decision runs at {', '.join(places)}")
    notes = [f"decision run at {name}: {value * 1e9:.1f} ns" for name, value in longest.items()]
    try:
        write_params(folder, params, source, notes)
    except RuntimeError as failure:
        sys.exit(f"model params: {failure}")
    print(params_text(params, source, notes), end="")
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
