"""Records on the real-number model that are too long for CI: `make calibration` and `make transfer`.

    python3 -m iselda.records calibration OUT.md PLOT.png --sigma-mv S CORNER=TRIM_RUNS:PARAMS_DIR ...
                                          [--count 1000] [--seed 2026]
    python3 -m iselda.records transfer OUT.md PLOT.png CORNER=PARAMS_DIR ...

calibration: at each corner, die offsets are drawn, with a fixed seed, from a normal distribution whose mean is
that of the pre-trim offsets that a transistor run measured at that corner (TRIM_RUNS: the folder spec/trim of
`signoff sim signoff/iselda.toml trim --corner ... --samples N`, each CORNER_sample_K's pretrim_mv) and whose
sigma S (mV) is given. Each offset is calibrated by iselda_cal on the model with that corner's parameters
(model/tb_calibration.sv with PARAMS_DIR/params.svh, bench model's run at the corner); the record sets the
model's residual offset (its mean, least and largest) beside the same figures of the transistor samples'
offset_mv (the residual after the trim bench's search) and their differences, and gives the residual's
histogram and sigma, the count beyond 1 and 2 mV, and the count whose latched code is not the rounded one,
m = min(15, round(|c| / STEP)) with c's sign, c the comparator's offset (the die's offset + TRIP - OFFSET).

transfer: at each corner, the model with that corner's parameters is calibrated and stepped through the
256 codes (model/tb_transfer.sv); the record gives the largest settled error from the ideal level
VREFL + code x LSB, the endpoint DNL and INL (iselda.linearity), the longest one-code settling and the
full-scale settling both ways.

Both write a markdown record and a PNG, and exit non-zero (writing neither) on a missing or garbled input, a
simulation that fails or prints too few lines.
"""

import argparse
import datetime
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from iselda.linearity import SweepError, linearity

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/iselda_cal.sv"
MODEL = ROOT / "model/iselda_rnm.sv"
PRETRIM = "pretrim_mv"                 # bench trim's figure of the row offset_pretrim_sigma


def source_commit():
    """The sources' commit for a record's header: the short hash, '+ changes' when the tree differs from it."""
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return "sources not in a git checkout"
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty else "")


class RecordError(ValueError):
    """An input or a simulation cannot give the record."""


def figure_in_log(log, name, error=None):
    """The value of the one line `name = VALUE` in a run's log: a finite number, else `error` (RecordError)."""
    error = error or RecordError
    found = [line for line in Path(log).read_text().splitlines() if line.split("=")[0].strip() == name]
    if len(found) != 1:
        raise error(f"{log}: {len(found)} lines of {name}, want one")
    try:
        value = float(found[0].split("=", 1)[1])
    except ValueError:
        raise error(f"{log}: {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{log}: {found[0]!r} is not finite")
    return value


def read_figure(folder, name, corner=None):
    """The values of the figure `name` of the sampled runs of a bench in a signoff run folder (its spec/BENCH),
    one CORNER_sample_K/command.log a run (of the given corner, or of any), each with exactly one line
    `name = VALUE`; at least two runs."""
    logs = sorted(Path(folder).glob(f"{corner or '*'}_sample_*/command.log"))
    values = [figure_in_log(log, name) for log in logs]
    if len(values) < 2:
        raise RecordError(f"{folder} holds {len(values)} sampled runs{' at ' + corner if corner else ''}, want 2 or more")
    return values


def read_pretrim(folder, corner=None):
    """The pre-trim offsets (mV) of the sampled runs of bench trim (pretrim_mv, the figure of the row
    offset_pretrim_sigma)."""
    return read_figure(folder, PRETRIM, corner)


def mean_sigma(values):
    """Mean and sample standard deviation (n - 1)."""
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def read_params(params_dir, needed=("VREFL", "VREFH", "STEP")):
    """The model's parameters {NAME: value} from PARAMS_DIR/params.svh (its ISELDA_RNM_PARAMS line); each
    name in `needed` must be there."""
    path = Path(params_dir) / "params.svh"
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    found = dict(re.findall(r"\.(\w+)\(\s*([-+0-9.eE]+)\s*\)", text))
    for name in needed:
        if name not in found:
            raise RecordError(f"{path} has no {name}")
    return {name: float(value) for name, value in found.items()}


def expected_code(offset_mv, step_mv):
    """The rounded signed code for an offset: the sign of the offset, m = min(15, round(|offset| / step))."""
    m = min(15, math.floor(abs(offset_mv) / step_mv + 0.5))
    return -m if offset_mv < 0 else m


def simulate(bench, params_dir, folder):
    """Compiles and runs a record bench with the model in folder; returns its output."""
    vvp = Path(folder) / "bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(params_dir), "-o", str(vvp), str(RTL), str(MODEL),
                            str(ROOT / "model" / bench)], capture_output=True, text=True)
    if build.returncode != 0:
        raise RecordError(f"iverilog failed on {bench}: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or "$finish" not in run.stdout + run.stderr:
        raise RecordError(f"vvp failed on {bench}: {(run.stdout + run.stderr).strip()[-400:]}")
    return run.stdout


def parse_calibrations(text, count):
    """[(offset_mv, code, residual_mv, clocks)] from tb_calibration's output; exactly count lines."""
    found = [(float(a), int(b), float(c), int(d))
             for a, b, c, d in re.findall(r"(?m)^cal (\S+) (-?\d+) (\S+) (\d+)$", text)]
    total = re.search(r"(?m)^calibrations = (\d+)$", text)
    if not total or int(total[1]) != count or len(found) != count:
        raise RecordError(f"the calibration bench printed {len(found)} results, want {count}")
    return found


def parse_transfer(text):
    """(trim, [(vout, vlad, settle_ns)] by code, {"fall": ns, "rise": ns}) from tb_transfer's output."""
    codes = [(int(c), float(v), float(l), float(s)) for c, v, l, s in
             re.findall(r"(?m)^code (\d+) (\S+) (\S+) (\S+)$", text)]
    if [c for c, *_ in codes] != list(range(256)):
        raise RecordError(f"the transfer bench printed {len(codes)} codes, want 0..255 in order")
    steps = dict((k, float(v)) for k, v in re.findall(r"(?m)^step (fall|rise) (\S+)$", text))
    trim = re.search(r"(?m)^trim (-?\d+)$", text)
    if set(steps) != {"fall", "rise"} or not trim:
        raise RecordError("the transfer bench printed no full-scale steps or no trim code")
    return int(trim[1]), [(v, l, s) for _, v, l, s in codes], steps


def stats(values):
    """Mean, least and largest."""
    return sum(values) / len(values), min(values), max(values)


def corner_item(text):
    """CORNER=TRIM_RUNS:PARAMS_DIR."""
    corner, _, rest = text.partition("=")
    runs, _, params = rest.partition(":")
    if not corner or not runs or not params:
        raise RecordError(f"{text!r} is not CORNER=TRIM_RUNS:PARAMS_DIR")
    return corner, runs, params


def calibration(args):
    if not args.sigma_mv > 0:
        raise RecordError(f"--sigma-mv {args.sigma_mv} is not a positive sigma")
    import numpy
    rows, notes, hists = [], [], {}
    for item in args.corners:
        corner, runs, params_dir = corner_item(item)
        pretrim = read_pretrim(runs, corner)
        residual_tr = read_figure(runs, "offset_mv", corner)
        mean, seeds_sigma = mean_sigma(pretrim)
        params = read_params(params_dir, ("VREFL", "VREFH", "STEP", "OFFSET", "TRIP"))
        step_mv = params["STEP"] * 1e3
        apart_mv = (params["TRIP"] - params["OFFSET"]) * 1e3
        offsets = numpy.random.default_rng(args.seed).normal(mean, args.sigma_mv, args.count)
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "offsets.txt").write_text("".join(f"{o * 1e-3:.9e}\n" for o in offsets))
            results = parse_calibrations(simulate("tb_calibration.sv", Path(params_dir).resolve(), folder), args.count)
        residuals = [r for _, _, r, _ in results]
        wrong = [(o, c) for o, c, _, _ in results
                 if c != expected_code(o + apart_mv, step_mv) and abs(o + apart_mv) >= step_mv / 2]
        model_s, trans_s = stats(residuals), stats(residual_tr)
        diff = [m - t for m, t in zip(model_s, trans_s)]
        r_mean, r_sigma = mean_sigma(residuals)
        rows.append(f"| {corner} | {model_s[0]:+.3f} / {model_s[1]:+.3f} / {model_s[2]:+.3f} | "
                    f"{trans_s[0]:+.3f} / {trans_s[1]:+.3f} / {trans_s[2]:+.3f} ({len(residual_tr)}) | "
                    f"{diff[0]:+.3f} / {diff[1]:+.3f} / {diff[2]:+.3f} | {'yes' if max(map(abs, diff)) <= 0.1 else 'no'} |")
        notes.append(f"- {corner}: pre-trim mean {mean:.3f} mV over {len(pretrim)} samples (their sigma {seeds_sigma:.3f} mV); "
                     f"model STEP {step_mv:.4f} mV, OFFSET {params['OFFSET'] * 1e3:.4f} mV, TRIP {params['TRIP'] * 1e3:.4f} mV "
                     f"(the comparator trips {apart_mv:+.4f} mV from the follower's offset); drawn offsets "
                     f"{min(offsets):.3f} .. {max(offsets):.3f} mV; residual sigma {r_sigma:.4f} mV; beyond +-1 mV "
                     f"{sum(abs(r) > 1 for r in residuals)}, beyond +-2 mV {sum(abs(r) > 2 for r in residuals)}; latched "
                     f"code not the rounded one {len(wrong)}; clocks to done, largest {max(c for *_, c in results)}")
        for offset, code in wrong[:5]:
            notes.append(f"  - offset {offset:.4f} mV latched {code}, rounded {expected_code(offset + apart_mv, step_mv)}")
        hists[corner] = (residuals, residual_tr)
    lines = [f"# Calibration of {args.count} offsets a corner on the real-number model", "",
             f"Command: `{args.command}`, {datetime.date.today()}, {source_commit()}. At each corner, offsets drawn with "
             f"numpy's default generator, seed {args.seed}, from a normal distribution with the mean of that corner's "
             f"pre-trim offsets (bench trim, extracted core) and sigma {args.sigma_mv:g} mV (SIGMA_MV), calibrated by "
             "iselda_cal on the model with the parameters of bench model's nominal run at the corner; beside them the "
             "transistor samples' offset after the trim bench's search (offset_mv).", "",
             "| corner | model residual: mean / least / largest (mV) | trim bench offset_mv: mean / least / largest (mV) (samples) "
             "| model - trim bench (mV) | within 0.1 mV |", "|---|---|---|---|---|"] + rows + [""] + notes + [""]
    lines += [f"Histograms: {args.plot}. The model's residual is its closed-loop output less the ladder level, 2 us "
              "after done at code 128."]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(hists), figsize=(4 * len(hists), 3), dpi=90, squeeze=False)
    for ax, (corner, (model_r, trans_r)) in zip(axes[0], hists.items()):
        ax.hist(model_r, bins=40, color="tab:blue", density=True, label=f"model, {args.count} dies")
        ax.hist(trans_r, bins=12, color="tab:orange", density=True, alpha=0.6, label=f"transistors, {len(trans_r)} seeds")
        ax.set(xlabel="offset after calibration (mV)", title=corner)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(args.plot)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[4:]))


def transfer(args):
    rows, curves = [], {}
    for item in args.corners:
        corner, _, params_dir = item.partition("=")
        if not params_dir:
            raise RecordError(f"{item!r} is not CORNER=PARAMS_DIR")
        params = read_params(params_dir)
        lsb = (params["VREFH"] - params["VREFL"]) / 256
        with tempfile.TemporaryDirectory() as folder:
            trim, codes, steps = parse_transfer(simulate("tb_transfer.sv", Path(params_dir).resolve(), folder))
        volts = [v for v, _, _ in codes]
        dnl, inl = linearity(volts)
        errors = [(v - (params["VREFL"] + k * lsb)) / lsb for k, v in enumerate(volts)]
        err = max(map(abs, errors))
        slowest = max(range(1, 256), key=lambda k: codes[k][2])
        rows.append(f"| {corner} | {trim} | {err:.3f} | {max(map(abs, dnl)):.4f} | {max(map(abs, inl)):.4f} | "
                    f"{codes[slowest][2]:.1f} (into {slowest}) | {steps['rise']:.1f} | {steps['fall']:.1f} |")
        curves[corner] = errors
    lines = ["# The 256-code transfer of the real-number model at each corner", "",
             f"Command: `{args.command}`, {datetime.date.today()}, {source_commit()}. Each corner's model takes the parameters of that "
             "corner's block runs (`make model`). After its calibration the model steps through codes 0..255, "
             "1 us a code, then full scale down and up; settling is to +-2.5 mV of the value at the end of the hold, "
             "from the code change at the model's input.", "",
             "| corner | trim | largest error from ideal (LSB) | DNL (LSB) | INL (LSB) | longest one-code settling (ns) "
             "| full-scale rise (ns) | full-scale fall (ns) |", "|---|---|---|---|---|---|---|---|"] + rows
    lines += ["", f"Plot: {args.plot} (the settled error from the ideal level by code at each corner: the residual "
              "offset after calibration; the model's ladder is ideal, so its DNL and INL are zero but for the 2 uV within "
              "which the model's output comes to rest)."]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3), dpi=90)
    for corner, errors in curves.items():
        ax.plot(range(256), errors, label=corner)
    ax.set(xlabel="code", ylabel="error from ideal (LSB)", title="real-number model after calibration")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(args.plot)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[4:]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iselda.records")
    sub = parser.add_subparsers(dest="what", required=True)
    cal = sub.add_parser("calibration")
    cal.add_argument("out")
    cal.add_argument("plot")
    cal.add_argument("corners", nargs="+", help="CORNER=TRIM_RUNS:PARAMS_DIR, TRIM_RUNS a run's spec/trim")
    cal.add_argument("--sigma-mv", type=float, required=True)
    cal.add_argument("--count", type=int, default=1000)
    cal.add_argument("--seed", type=int, default=2026)
    cal.add_argument("--command", default="make calibration")
    tra = sub.add_parser("transfer")
    tra.add_argument("out")
    tra.add_argument("plot")
    tra.add_argument("corners", nargs="+")
    tra.add_argument("--command", default="make transfer")
    args = parser.parse_args(argv)
    try:
        (calibration if args.what == "calibration" else transfer)(args)
    except (RecordError, SweepError, OSError) as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main()
