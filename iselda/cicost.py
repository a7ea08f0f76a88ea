"""CI's cost: the core-seconds that each bench and check of a sign-off run took, read from its run folders.

Usage: python3 -m iselda.cicost FOLDER [FOLDER ...]    (FOLDER: a run's folder, as build/signoff/iselda)

signoff writes, for every tool that it starts, NAME.log.cmd (the command line, written when the tool starts) and
NAME.log (its output, written until the tool ends) in the same folder. The time between the two files'
modification times is that tool's wall time; a simulation runs on one thread (`set num_threads=1` in every
deck), so its wall time is its core-seconds. The make flow of bench `flow` runs on two cores, so its line is a
wall time that may stand for up to twice as many core-seconds (said in the table).

The invocations are summed by what they serve: spec/BENCH (every run of that bench: corners and samples, with
its post-processor), faults/NAME (a planted fault: the patch, its build and its runs), and the other checks by
their folder (drc, cells, lvs, ...). Prints one table a FOLDER, largest first, with the count of invocations,
their core-seconds, the longest one and the share of the folder's total; then the total.

It reads times only, never a verdict or a figure. It exits non-zero when a FOLDER is missing or holds no
invocation, or when a NAME.log.cmd has no NAME.log beside it (a tool that left no output cannot be timed).
"""

import sys
from pathlib import Path

# benches whose command runs more than one thread (the stock flow: NUM_CORES=2 in the Makefile)
MULTI_CORE = {"spec/flow": "the stock flow on two cores: wall time"}


class CostError(ValueError):
    """A folder that cannot be timed."""


def group_of(relative):
    """What an invocation serves, from its folder's path inside the run folder: spec/BENCH, faults/NAME or the
    first folder's name (a check)."""
    parts = Path(relative).parts
    if not parts:
        return "signoff"
    if parts[0] in ("spec", "faults") and len(parts) >= 2:
        return f"{parts[0]}/{parts[1]}"
    return parts[0]


def invocations(folder):
    """[(group, seconds)] for every NAME.log.cmd below folder, timed against its NAME.log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CostError(f"{folder} is not a folder")
    found = []
    for cmd in sorted(folder.rglob("*.log.cmd")):
        log = cmd.with_name(cmd.name[: -len(".cmd")])
        if not log.exists():
            raise CostError(f"{cmd} has no {log.name} beside it: that invocation cannot be timed")
        seconds = log.stat().st_mtime - cmd.stat().st_mtime
        if seconds < 0:
            raise CostError(f"{log} is older than {cmd.name}")
        found.append((group_of(cmd.parent.relative_to(folder)), seconds))
    if not found:
        raise CostError(f"{folder} holds no invocation (no *.log.cmd)")
    return found


def table(folder):
    """Rows (group, count, total seconds, longest seconds), largest total first, and the total."""
    sums = {}
    for group, seconds in invocations(folder):
        count, total, longest = sums.get(group, (0, 0.0, 0.0))
        sums[group] = (count + 1, total + seconds, max(longest, seconds))
    rows = sorted(((g, c, t, m) for g, (c, t, m) in sums.items()), key=lambda row: (-row[2], row[0]))
    return rows, sum(row[2] for row in rows)


def report(folder):
    rows, total = table(folder)
    lines = [f"cost of {folder}: core-seconds a bench or check (from each tool's .log.cmd and .log times)",
             f"{'what':<34} {'runs':>5} {'core-s':>9} {'longest s':>10} {'share':>6}"]
    for group, count, seconds, longest in rows:
        note = f"  ({MULTI_CORE[group]})" if group in MULTI_CORE else ""
        lines.append(f"{group:<34} {count:>5} {seconds:>9.0f} {longest:>10.1f} {100 * seconds / total:>5.1f}%{note}")
    lines.append(f"{'total':<34} {sum(r[1] for r in rows):>5} {total:>9.0f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        sys.exit(__doc__.split("\n\n")[1])
    try:
        print("\n\n".join(report(folder) for folder in argv))
    except CostError as error:
        sys.exit(f"cicost: {error}")


if __name__ == "__main__":
    main()
