"""The datasheet's curves: one small PNG a figure, drawn from the run folders that `make datasheet` leaves.

Usage: python3 -m iselda.plots RUNS OUT        (make datasheet: RUNS = build/signoff/datasheet, OUT = doc/plots)
X

RUNS holds one `signoff sim` folder a bench set (RUNS/dnl, settle, loop, trimstep, trim, estimates); signoff
puts each run in RUNS/SET/spec/BENCH/CORNER or .../CORNER_sample_N. The figures are read from what the benches
write into their run folders:
  dnl       dnl.txt (code, VOUT) of the nominal run and of seed 1, tt (seed 2 runs too: signoff samples 2 or more)
            -> transfer_dnl.png
  settle    settle.txt (time, code input, VOUT, VLAD), tt and ss_hot; rise_ns and fall_ns from run.log -> settle.png
  loop      loop_code{0,128,255}.txt (frequency, |T| dB, phase), five corners; each code's ugf and pm from
            run.log; each corner is drawn at the code of its least margin, the figure of row pm -> loop_bode.png
  trimstep  run.log's lines 'code K: offset X mV' (K = -15..15), tt, ss_hot, ff_cold -> trimstep.png
  trim      each sample's command.log: pretrim_mv and offset_mv, 30 seeds at tt  -> offset_hist.png
  estimates noise.txt (frequency, output density) of bench noise, psrr.txt (frequency, PSRR dB at VOUT and VLAD) of bench psrr,
            tt -> noise_psrr.png
Every title names its run: bench, corner, seeds, and whether the core was extracted (each run's cells.spice,
where signoff names an extracted cell in a comment line) or its schematic.

The readers below raise PlotError on a missing, empty or garbled input, or one with too few points; the script
then exits non-zero and draws nothing more. It judges no figure: that is signoff's table.
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LOOP_CODES = [0, 128, 255]
TRIM_CODES = list(range(-15, 16))
LSB_V = 1.28 / 256


class PlotError(ValueError):
    """An input that cannot give a curve."""


def _text(path):
    try:
        return Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from error


def read_columns(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames): {name: [floats]} for each of names.

    The first line is the header of vector names, the first of which is the scale; every other line holds one
    number a column. At least two points.
    """
    lines = [line.split() for line in _text(path).splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} in the header {' '.join(header)}")
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise PlotError(f"{path}:{number}: {len(words)} fields, expected {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: value is not finite: {' '.join(words)!r}")
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns[header[0]]) < 2:
        raise PlotError(f"{path}: fewer than two points")
    return {name: columns[name] for name in names}


def read_figures(path, names):
    """{name: float} of the lines 'name = value' in a log. A name printed more than once (ngspice's meas line
    and a later print of the same vector) must give the same value each time (within 1e-6), else it is
    ambiguous; a missing name or a value that is not a finite number fails."""
    text = _text(path)
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise PlotError(f"{path}: {name} not printed")
        try:
            values = [float(word) for word in found]
        except ValueError:
            raise PlotError(f"{path}: {name} = {found!r} is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}: {name} = {found} is not finite")
        if max(values) - min(values) > 1e-6 * max(abs(v) for v in values):
            raise PlotError(f"{path}: {name} printed with different values {found}")
        figures[name] = values[-1]
    return figures


def read_trimstep(path):
    """The offsets in mV of the trimstep bench's run.log, by trim code -15..+15 (its 'code K: offset X mV'
    lines, each code once, in that order)."""
    found = re.findall(r"(?m)^code (\S+): offset (\S+) mV\s*$", _text(path))
    try:
        pairs = [(int(float(code)), float(offset)) for code, offset in found]
    except ValueError:
        raise PlotError(f"{path}: a trim code or offset is not a number") from None
    codes = [code for code, _ in pairs]
    if codes != TRIM_CODES:
        raise PlotError(f"{path}: trim codes {codes}, expected -15..15 in order")
    if not all(math.isfinite(offset) for _, offset in pairs):
        raise PlotError(f"{path}: an offset is not finite")
    return [offset for _, offset in pairs]


def core_view(run):
    """'extracted core' or 'schematic core', from the run folder's cells.spice."""
    text = _text(Path(run) / "cells.spice")
    if re.search(r"(?m)^\* iselda_core, extracted by", text):
        return "extracted core"
    if re.search(r"(?mi)^\.subckt iselda_core\b", text):
        return "schematic core"
    raise PlotError(f"{run}/cells.spice: no iselda_core in it")


def one_view(runs):
    """The core view shared by all runs; a mix is named as such."""
    views = sorted({core_view(run) for run in runs})
    return views[0] if len(views) == 1 else " / ".join(views)


def linearity(volts):
    """(dnl, inl) in LSB, endpoint fit, by iselda.linearity (DNL[0] = 0)."""
    from iselda.linearity import SweepError, linearity as fit
    try:
        return fit(volts)
    except SweepError as error:
        raise PlotError(str(error)) from error


def read_sweep(path):
    from iselda.linearity import SweepError, read_sweep as read
    try:
        return read(path)
    except SweepError as error:
        raise PlotError(str(error)) from error


def least_margin_code(figures):
    """The code (of LOOP_CODES) whose pm_deg_codeK is least; the lowest code wins a tie."""
    return min(LOOP_CODES, key=lambda code: (figures[f"pm_deg_code{code}"], code))


def typ_trim_code(levels, vddl):
    """The signed trim code from the TRIM pins' levels (trim4 sign, trim3..0 magnitude), as bench/full.sp reads
    it: a set sign bit counts negative (rtl/iselda_cal.sv)."""
    bits = [level > vddl / 2 for level in levels]
    magnitude = 8 * bits[1] + 4 * bits[2] + 2 * bits[3] + bits[4]
    return -magnitude if bits[0] else magnitude


# ---- drawing ----

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "lines.linewidth": 1.0})
    return plt


def _save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    import matplotlib.pyplot as plt
    plt.close(fig)
    size = Path(path).stat().st_size
    if size > 150_000:
        raise PlotError(f"{path}: {size} bytes, over 150 kB")
    print(f"wrote {path} ({size // 1000} kB)")


def plot_dnl(runs, out):
    plt = _pyplot()
    folders = {"nominal": runs / "dnl/spec/dnl/tt", "seed 1": runs / "dnl/spec/dnl/tt_sample_1"}
    sweeps = {name: read_sweep(folder / "dnl.txt") for name, folder in folders.items()}
    view = one_view(folders.values())
    fig, (ax_t, ax_d, ax_i) = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    codes = list(range(256))
    for name, volts in sweeps.items():
        dnl, inl = linearity(volts)
        ax_t.plot(codes, volts, label=name)
        ax_d.plot(codes[1:], dnl[1:], label=f"{name}: |DNL| max {max(abs(v) for v in dnl[1:]):.3f} LSB")
        ax_i.plot(codes, inl, label=f"{name}: |INL| max {max(abs(v) for v in inl):.3f} LSB")
    ax_t.set_ylabel("VOUT (V)")
    ax_d.set_ylabel("DNL (LSB)")
    ax_i.set_ylabel("INL (LSB)")
    ax_i.set_xlabel("code")
    for ax in (ax_t, ax_d, ax_i):
        ax.grid(alpha=0.3)
        ax.legend(loc="best")
    ax_t.set_title(f"Transfer, DNL and INL (endpoint fit): bench dnl, tt, {view}, nominal and mismatch seed 1")
    _save(fig, out / "transfer_dnl.png")


def plot_settle(runs, out):
    plt = _pyplot()
    corners = ["tt", "ss_hot"]
    folders = {corner: runs / f"settle/spec/settle/{corner}" for corner in corners}
    view = one_view(folders.values())
    fig, axes = plt.subplots(2, 2, figsize=(7, 5), sharex="col")
    windows = {"rise": (0.1e-6, "rise_ns", "0 to 255"), "fall": (0.7e-6, "fall_ns", "255 to 0")}  # bench/settle.sp's edges
    for corner, folder in folders.items():
        wave = read_columns(folder / "settle.txt", ["time", "v(code)", "v(vout)", "v(xdut.vlad)"])
        figures = read_figures(folder / "run.log", ["rise_ns", "fall_ns", "v_hi", "v_lo"])
        for col, (edge, name, words) in enumerate(windows.values()):
            keep = [k for k, t in enumerate(wave["time"]) if edge - 10e-9 <= t <= edge + 120e-9]
            t_ns = [(wave["time"][k] - edge) * 1e9 for k in keep]
            line, = axes[0][col].plot(t_ns, [wave["v(vout)"][k] for k in keep],
                                      label=f"{corner} VOUT ({name[:-3]} {figures[name]:.1f} ns)")
            axes[0][col].plot(t_ns, [wave["v(xdut.vlad)"][k] for k in keep], "--", color=line.get_color(),
                              label=f"{corner} ladder VLAD")
            final = figures["v_hi"] if name == "rise_ns" else figures["v_lo"]
            axes[1][col].plot(t_ns, [(wave["v(vout)"][k] - final) * 1e3 for k in keep], color=line.get_color(),
                              label=f"{corner}: settled at {figures[name]:.1f} ns")
            axes[1][col].axvline(figures[name], color=line.get_color(), linestyle=":")
            axes[0][col].set_title(f"code {words}")
    for col in range(2):
        axes[1][col].axhspan(-2.5, 2.5, color="0.85")
        axes[1][col].set_ylim(-20, 20)
        axes[1][col].set_xlabel("time from the code edge at the logic input (ns)")
        for row in range(2):
            axes[row][col].grid(alpha=0.3)
            axes[row][col].legend(loc="best")
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("VOUT - final (mV); band +-2.5 mV")
    fig.suptitle(f"Full-scale step into 2 pF || 20 kohm: bench settle, tt and ss_hot, {view}, nominal", fontsize=8)
    _save(fig, out / "settle.png")


def plot_loop(runs, out):
    plt = _pyplot()
    folders = {corner: runs / f"loop/spec/loop/{corner}" for corner in CORNERS}
    view = one_view(folders.values())
    fig, (ax_m, ax_p) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    names = [f"{kind}_code{code}" for code in LOOP_CODES for kind in ("ugf_mhz", "pm_deg")]
    for corner, folder in folders.items():
        figures = read_figures(folder / "run.log", names)
        code = least_margin_code(figures)
        data = read_columns(folder / f"loop_code{code}.txt", ["frequency", "tdb", "tph"])
        ugf, pm = figures[f"ugf_mhz_code{code}"], figures[f"pm_deg_code{code}"]
        line, = ax_m.semilogx(data["frequency"], data["tdb"], label=f"{corner}, code {code}")
        ax_p.semilogx(data["frequency"], data["tph"], color=line.get_color(),
                      label=f"{corner}, code {code}: PM {pm:.1f} deg at {ugf:.1f} MHz")
        ax_m.plot([ugf * 1e6], [0], "o", color=line.get_color(), markersize=3)
        ax_p.plot([ugf * 1e6], [pm - 180], "o", color=line.get_color(), markersize=3)
    ax_m.axhline(0, color="0.5", linewidth=0.6)
    ax_p.axhline(-180, color="0.5", linewidth=0.6)
    ax_m.set_ylabel("|T| (dB)")
    ax_p.set_ylabel("phase of T (deg)")
    ax_p.set_xlabel("frequency (Hz)")
    ax_m.set_ylim(-60, 90)
    for ax in (ax_m, ax_p):
        ax.grid(alpha=0.3, which="both")
        ax.legend(loc="lower left")
    ax_m.set_title(f"Loop gain T (follower, 2 pF || 20 kohm): bench loop, five corners, {view}, nominal;\n"
                   "each corner at the code of its least margin (row pm); dots at the ugf")
    _save(fig, out / "loop_bode.png")


def plot_trimstep(runs, out):
    plt = _pyplot()
    corners = ["tt", "ss_hot", "ff_cold"]
    folders = {corner: runs / f"trimstep/spec/trimstep/{corner}" for corner in corners}
    view = one_view(folders.values())
    fig, (ax_o, ax_s) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, folder in folders.items():
        offsets = read_trimstep(folder / "run.log")
        step = read_figures(folder / "run.log", ["step_mv"])["step_mv"]
        ax_o.plot(TRIM_CODES, offsets, "o-", markersize=2.5, label=f"{corner}")
        ax_s.plot(TRIM_CODES[1:], [b - a for a, b in zip(offsets, offsets[1:])], "o-", markersize=2.5,
                  label=f"{corner}: largest step {step:.3f} mV")
    ax_s.axhline(1.2, color="r", linewidth=0.8, label="limit 1.2 mV")
    ax_o.set_ylabel("VOUT - VIN at code 128 (mV)")
    ax_s.set_ylabel("step into the code (mV)")
    ax_s.set_xlabel("trim code (signed)")
    for ax in (ax_o, ax_s):
        ax.grid(alpha=0.3)
        ax.legend(loc="best")
    ax_o.set_title(f"Trim DAC, input-referred: bench trimstep, tt, ss_hot, ff_cold, {view}, nominal")
    _save(fig, out / "trimstep.png")


def plot_offsets(runs, out):
    plt = _pyplot()
    base = runs / "trim/spec/trim"
    folders = sorted(base.glob("tt_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if len(folders) < 2:
        raise PlotError(f"{base}: {len(folders)} mismatch samples, expected 30")
    view = one_view(folders)
    values = [read_figures(folder / "command.log", ["pretrim_mv", "offset_mv"]) for folder in folders]
    pre = [v["pretrim_mv"] for v in values]
    post = [v["offset_mv"] for v in values]
    fig, ax = plt.subplots(figsize=(6, 3.2))
    reach = max(4.0, max(abs(v) for v in pre + post))          # no die left out of the bins
    edges = [x * 0.25 for x in range(-math.ceil(reach / 0.25), math.ceil(reach / 0.25) + 1)]
    ax.hist(pre, bins=edges, alpha=0.6, label=f"before trim: sigma {_sigma(pre):.2f} mV, "
                                              f"{min(pre):.2f} .. {max(pre):.2f} mV")
    ax.hist(post, bins=edges, alpha=0.6, label=f"after the search: {min(post):.2f} .. {max(post):.2f} mV")
    ax.axvline(-2, color="r", linewidth=0.8)
    ax.axvline(2, color="r", linewidth=0.8, label="limit after calibration +-2 mV")
    ax.set_xlabel("offset VOUT - VLAD at code 128 (mV)")
    ax.set_ylabel("dies")
    ax.legend(loc="upper left")
    ax.grid(alpha=0.3)
    seeds = [int(p.name.rsplit("_", 1)[1]) for p in folders]
    ax.set_title(f"Offset before and after calibration: bench trim, tt, {view}, "
                 f"mismatch seeds {min(seeds)}-{max(seeds)} ({len(seeds)} dies)")
    _save(fig, out / "offset_hist.png")


def _sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def plot_noise_psrr(runs, out):
    plt = _pyplot()
    noise_run, psrr_run = runs / "estimates/spec/noise/tt", runs / "estimates/spec/psrr/tt"
    view = one_view([noise_run, psrr_run])
    noise = read_columns(noise_run / "noise.txt", ["frequency", "onoise_spectrum"])
    nfig = read_figures(noise_run / "run.log", ["noise_uvrms", "en_1k_nv", "en_100k_nv"])
    psrr = read_columns(psrr_run / "psrr.txt", ["frequency", "psrr", "psrr_vlad"])
    pfig = read_figures(psrr_run / "run.log", ["psrr_dc_db", "psrr_10k_db", "psrr_1m_db"])
    fig, (ax_n, ax_p) = plt.subplots(1, 2, figsize=(7, 3))
    ax_n.loglog(noise["frequency"], [v * 1e9 for v in noise["onoise_spectrum"]])
    ax_n.set_title(f".noise at VOUT, code 128:\n{nfig['noise_uvrms']:.1f} uV rms over 1 kHz-10 MHz; "
                   f"{nfig['en_1k_nv']:.0f} and {nfig['en_100k_nv']:.1f} nV/sqrt(Hz) at 1 and 100 kHz", fontsize=7)
    ax_n.set_xlabel("frequency (Hz)")
    ax_n.set_ylabel("output density (nV/sqrt(Hz))")
    ax_p.semilogx(psrr["frequency"], psrr["psrr"], label="at VOUT")
    ax_p.semilogx(psrr["frequency"], psrr["psrr_vlad"], "--", label="at the ladder output VLAD")
    ax_p.legend(loc="lower left")
    ax_p.set_title(f"PSRR from VDDA to VOUT, code 128:\n{pfig['psrr_dc_db']:.1f} dB at DC, "
                   f"{pfig['psrr_10k_db']:.1f} dB at 10 kHz, {pfig['psrr_1m_db']:.1f} dB at 1 MHz", fontsize=7)
    ax_p.set_xlabel("frequency (Hz)")
    ax_p.set_ylabel("PSRR (dB)")
    for ax in (ax_n, ax_p):
        ax.grid(alpha=0.3, which="both")
    fig.suptitle(f"Estimates (small signal): benches noise and psrr, tt, {view}, nominal", fontsize=8)
    _save(fig, out / "noise_psrr.png")


def plot_typ(txt, png, title):
    """make typ: VOUT and VLAD over the run; CAL, done and the trim code during the calibration."""
    plt = _pyplot()
    names = ["time", "v(vout)", "v(xdut.vlad)", "v(cal)", "v(done)", "v(trim4)", "v(trim3)", "v(trim2)",
             "v(trim1)", "v(trim0)"]
    wave = read_columns(txt, names)
    vddl = max(wave["v(cal)"] + wave["v(done)"])
    if not vddl > 0:
        raise PlotError(f"{txt}: CAL and done never rise")
    t_us = [t * 1e6 for t in wave["time"]]
    trim = [typ_trim_code([wave[f"v(trim{b})"][k] for b in (4, 3, 2, 1, 0)], vddl) for k in range(len(t_us))]
    fig, (ax_v, ax_l, ax_t) = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1, 1.4]})
    ax_v.plot(t_us, wave["v(vout)"], label="VOUT")
    ax_v.plot(t_us, wave["v(xdut.vlad)"], "--", label="ladder VLAD")
    ax_v.set_ylabel("V")
    ax_v.legend(loc="upper left")
    ax_l.plot(t_us, wave["v(cal)"], label="CAL")
    ax_l.plot(t_us, wave["v(done)"], label="done")
    ax_l.set_ylabel("V (VDDL)")
    ax_l.legend(loc="center left")
    ax_t.step(t_us, trim, where="post")
    from matplotlib.ticker import MaxNLocator
    ax_t.yaxis.set_major_locator(MaxNLocator(integer=True))
    ax_t.set_ylabel("trim code")
    ax_t.set_xlabel("time (us)")
    for ax in (ax_v, ax_l, ax_t):
        ax.grid(alpha=0.3)
    ax_v.set_title(title)
    _save(fig, png)


def main(argv):
    if len(argv) == 4 and argv[0] == "--typ":
        plot_typ(Path(argv[1]), Path(argv[2]), argv[3])
        return
    if len(argv) != 2:
        raise SystemExit(__doc__.split("\n\n")[1])
    runs, out = Path(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for draw in (plot_dnl, plot_settle, plot_loop, plot_trimstep, plot_offsets, plot_noise_psrr):
        draw(runs, out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        sys.exit(f"plots: {error}")
