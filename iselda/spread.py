"""The pre-trim offset's spread over many dice: `make spread` (doc/runs/spread.md).

    python3 -m iselda.spread pick SCREEN                      the corner of the largest spread
    python3 -m iselda.spread record OUT.md --screen SCREEN --runs RUNS [RUNS ...] [--min-count 200] [--command C]
    python3 -m iselda.spread upper OUT.md                     the record's sigma_upper_mv

Each folder is the spec/trim folder of a `signoff sim signoff/iselda.toml trim --samples N` run: one
CORNER_sample_SEED/command.log a die, with one line `pretrim_mv = VALUE` (bench trim, iselda/trimsearch.py: the
closed-loop offset VOUT - VLAD at code 128, trim 0, before any search), and the run's cells.spice, whose
comment line '* iselda_core, extracted by ...' says that the drawn core was simulated extracted.

pick: SCREEN holds the same seeds at several corners. A seed's offset moves little from corner to corner (the
same devices), so the ratio of two corners' sigmas over the same seeds is measured far more closely than either
sigma alone; the corner with the largest sigma is printed.

record: for each folder of RUNS (one corner each, at least --min-count dice) the count, the seeds, the mean,
the sample sigma (n - 1) and its 95 % interval from the chi-square distribution with n - 1 degrees of freedom,
sigma x sqrt((n - 1) / q) for q the 97.5 % and 2.5 % points; the screen's sigmas beside them; and a last line
`sigma_upper_mv = X`, the largest upper end of the RUNS' intervals, for the trim-range budget and make
calibration.

Every command exits non-zero, and record writes nothing, on a missing folder or log, a garbled or repeated
figure, a non-finite value, too few dice, corners mixed in one folder of RUNS, or a screen whose corners hold
different seeds.
"""

import argparse
import datetime
import math
import re
import sys
from pathlib import Path

from iselda.records import figure_in_log, source_commit

FIGURE = "pretrim_mv"
RUN = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)_sample_(?P<seed>[1-9][0-9]*)$")
UPPER = re.compile(r"(?m)^sigma_upper_mv = (\S+)$")


class SpreadError(ValueError):
    """A folder, a log or a record cannot give the figure."""


def read_runs(folder):
    """{corner: {seed: pretrim_mv}} and {view: count} ('extracted' or 'schematic') of a spec/trim folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SpreadError(f"{folder} is not a folder of runs")
    values, views = {}, {}
    for run in sorted(folder.iterdir()):
        match = RUN.match(run.name)
        if not run.is_dir() or not match:
            continue                     # the nominal run (a corner's own folder) is no die
        log = run / "command.log"
        if not log.is_file():
            raise SpreadError(f"{log} is missing")
        value = figure_in_log(log, FIGURE, SpreadError)
        values.setdefault(match["corner"], {})[int(match["seed"])] = value
        cells = run / "cells.spice"
        if not cells.is_file():
            raise SpreadError(f"{cells} is missing: the core's view is unknown")
        view = "extracted" if re.search(r"(?m)^\* iselda_core, extracted\b", cells.read_text()) else "schematic"
        views[view] = views.get(view, 0) + 1
    if not values:
        raise SpreadError(f"{folder} holds no sampled run (CORNER_sample_SEED)")
    return values, views


def chi2_cdf(x, df):
    """P(chi-square with df degrees of freedom <= x): the regularised lower incomplete gamma P(df/2, x/2)."""
    if x <= 0:
        return 0.0
    a, z = df / 2, x / 2
    log_front = a * math.log(z) - z - math.lgamma(a)
    if z < a + 1:                        # series
        term = total = 1 / a
        n = a
        while abs(term) > abs(total) * 1e-15:
            n += 1
            term *= z / n
            total += term
        return math.exp(log_front) * total
    # continued fraction for the upper part (modified Lentz)
    tiny = 1e-300
    b = z + 1 - a
    c, d = 1 / tiny, 1 / b
    h = d
    for i in range(1, 10000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        h *= d * c
        if abs(d * c - 1) < 1e-15:
            break
    return 1 - math.exp(log_front) * h


def chi2_quantile(p, df):
    """The point q with P(chi-square_df <= q) = p, by bisection."""
    if not 0 < p < 1 or df < 1:
        raise SpreadError(f"no chi-square quantile for p = {p}, df = {df}")
    low, high = 0.0, df + 20 * math.sqrt(2 * df) + 100
    for _ in range(200):
        mid = (low + high) / 2
        low, high = (mid, high) if chi2_cdf(mid, df) < p else (low, mid)
    return (low + high) / 2


def spread(values):
    """count, mean, sample sigma (n - 1) and its 95 % interval (low, high) of a list of offsets."""
    n = len(values)
    if n < 2:
        raise SpreadError(f"{n} dice give no sigma")
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    df = n - 1
    low = sigma * math.sqrt(df / chi2_quantile(0.975, df))
    high = sigma * math.sqrt(df / chi2_quantile(0.025, df))
    return n, mean, sigma, (low, high)


def seed_text(seeds):
    """Seeds as ranges: [1, 2, 3, 5] -> '1-3, 5'."""
    seeds, parts = sorted(seeds), []
    start = prev = seeds[0]
    for seed in seeds[1:] + [None]:
        if seed is not None and seed == prev + 1:
            prev = seed
            continue
        parts.append(f"{start}" if start == prev else f"{start}-{prev}")
        if seed is not None:
            start = prev = seed
    return ", ".join(parts)


def pick(screen):
    """(corner of the largest sigma, {corner: (sigma, ratio to the first corner in the order given)}) over a
    screen whose corners hold the same seeds."""
    values, _ = read_runs(screen)
    seeds = {corner: set(v) for corner, v in values.items()}
    first = next(iter(values))
    for corner, found in seeds.items():
        if found != seeds[first]:
            raise SpreadError(f"the screen's corners {first} and {corner} hold different seeds")
    if len(seeds[first]) < 2:
        raise SpreadError("the screen holds fewer than 2 seeds a corner")
    sigmas = {corner: spread(list(v.values()))[2] for corner, v in values.items()}
    best = max(sigmas, key=sigmas.get)
    return best, sigmas


def correlation(a, b):
    """Pearson correlation of two equal-length lists."""
    ma, mb = sum(a) / len(a), sum(b) / len(b)
    sab = sum((x - ma) * (y - mb) for x, y in zip(a, b))
    saa = sum((x - ma) ** 2 for x in a)
    sbb = sum((y - mb) ** 2 for y in b)
    return sab / math.sqrt(saa * sbb)


def record(args):
    best, screen_sigmas = pick(args.screen)
    screen, screen_views = read_runs(args.screen)
    reference = "tt" if "tt" in screen else next(iter(screen))
    seeds = sorted(screen[reference])
    rows, uppers, views = [], [], {}
    for folder in args.runs:
        values, found_views = read_runs(folder)
        if len(values) != 1:
            raise SpreadError(f"{folder} holds the corners {', '.join(values)}, want one")
        (corner, dice), = values.items()
        if len(dice) < args.min_count:
            raise SpreadError(f"{folder}: {len(dice)} dice at {corner}, want {args.min_count} or more")
        n, mean, sigma, (low, high) = spread(list(dice.values()))
        rows.append(f"| {corner} | {n} | {seed_text(dice)} | {mean:+.3f} | {sigma:.3f} | {low:.3f} .. {high:.3f} "
                    f"| {', '.join(f'{k} {c}' for k, c in found_views.items())} | {folder} |")
        uppers.append((high, corner))
        for view, count in found_views.items():
            views[view] = views.get(view, 0) + count
    upper, upper_corner = max(uppers)
    screen_rows = []
    for corner, dice in screen.items():
        sigma = screen_sigmas[corner]
        r = correlation([dice[s] for s in seeds], [screen[reference][s] for s in seeds])
        screen_rows.append(f"| {corner} | {sigma:.3f} | {sigma / screen_sigmas[reference]:.3f} | {r:.4f} |")
    lines = ["# Pre-trim offset spread", "",
             f"Command: `{args.command}`, {datetime.date.today()}, {source_commit()}. Bench trim (iselda/trimsearch.py) "
             "through signoff, figure pretrim_mv: the closed-loop offset VOUT - VLAD at code 128, CAL = 0, trim 0, "
             "before the search; one die a run, the kit's mismatch drawn with the run's seed. Core view: "
             + ", ".join(f"{k} in {c} runs" for k, c in views.items())
             + " (each run's cells.spice). Written by iselda/spread.py.", "",
             f"## Screen: the corner of the largest spread ({args.screen})", "",
             f"Seeds {seed_text(seeds)} at each corner (core: "
             + ", ".join(f"{k} in {c} runs" for k, c in screen_views.items()) + "). A seed's offset moves little between corners (its correlation "
             f"with {reference} below), so the ratio of two corners' sigmas over the same seeds is known far closer "
             "than either sigma alone.", "",
             f"| corner | sigma (mV) | sigma / sigma at {reference} | correlation with {reference} |", "|---|---|---|---|"]
    lines += screen_rows
    lines += ["", f"Largest: {best}.", "", "## The spread", "",
              "Sample sigma (n - 1); its 95 % interval from the chi-square distribution with n - 1 degrees of freedom.", "",
              "| corner | dice | seeds | mean (mV) | sigma (mV) | sigma, 95 % interval (mV) | core | runs |",
              "|---|---|---|---|---|---|---|---|"] + rows
    lines += ["", f"The largest upper end of the intervals ({upper_corner}), for the trim-range budget "
              "(doc/sizing.md) and make calibration:", "", f"sigma_upper_mv = {upper:.3f}"]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[-len(rows) - 5:]))


def read_upper(path):
    """The value of the record's one line `sigma_upper_mv = X` (a positive finite number)."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path} is missing: run make spread")
    found = UPPER.findall(path.read_text())
    if len(found) != 1:
        raise SpreadError(f"{path}: {len(found)} lines of sigma_upper_mv, want one")
    try:
        value = float(found[0])
    except ValueError:
        raise SpreadError(f"{path}: sigma_upper_mv = {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SpreadError(f"{path}: sigma_upper_mv = {found[0]!r} is not a positive number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iselda.spread")
    sub = parser.add_subparsers(dest="what", required=True)
    sub.add_parser("pick").add_argument("screen")
    rec = sub.add_parser("record")
    rec.add_argument("out")
    rec.add_argument("--screen", required=True)
    rec.add_argument("--runs", nargs="+", required=True)
    rec.add_argument("--min-count", type=int, default=200)
    rec.add_argument("--command", default="make spread")
    sub.add_parser("upper").add_argument("record")
    args = parser.parse_args(argv)
    try:
        if args.what == "pick":
            print(pick(args.screen)[0])
        elif args.what == "record":
            record(args)
        else:
            print(f"{read_upper(args.record):g}")
    except (SpreadError, OSError) as error:
        sys.exit(f"spread: {error}")


if __name__ == "__main__":
    main()
