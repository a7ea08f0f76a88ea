"""Post-processor of bench/full.sp: unknown values on the calibration logic's digital nodes.

The deck writes full.vcd with ngspice's eprvcd: the XSPICE event nodes cmp_d (the adc_bridge output on CMP,
into iselda_cal) and t4_d..t0_d (iselda_cal's trim outputs), every value they took over the whole run.

    unknowns = number of value records (initial dump and changes) that are x or z on those nodes

A vector record counts once when any of its bits is x or z. A missing file, a file with no header end, a
record for an undeclared identifier, a timestamp that is not a number, or a wanted node that is not
declared is an error: nothing is printed and the exit code is 1.

Usage: python3 -m iselda.fullpost RUN_DIR/full.vcd
"""

import sys
from pathlib import Path

NODES = ("cmp_d", "t4_d", "t3_d", "t2_d", "t1_d", "t0_d")
UNKNOWN = set("xXzZ")


class VcdError(ValueError):
    """The VCD cannot be read as one that bench/full.sp writes."""


def read_vcd(text):
    """Return ({identifier: name}, [(time_ps, identifier, value)]) from VCD text."""
    names, records = {}, []
    words = text.split()
    i, time, header = 0, 0, True
    while i < len(words):
        word = words[i]
        if header:
            if word == "$var":
                end = words.index("$end", i)
                if end - i < 5:
                    raise VcdError(f"short $var declaration: {' '.join(words[i:end + 1])}")
                names[words[i + 3]] = words[i + 4]
                i = end + 1
            elif word == "$enddefinitions":
                header = False
                i = words.index("$end", i) + 1
            elif word.startswith("$"):
                i = words.index("$end", i) + 1
            else:
                raise VcdError(f"unexpected {word!r} in the header")
            continue
        if word in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            i += 1
        elif word.startswith("#"):
            try:
                time = int(word[1:])
            except ValueError:
                raise VcdError(f"bad timestamp {word!r}") from None
            i += 1
        elif word[0] in "bBrR":
            if i + 1 >= len(words):
                raise VcdError(f"vector record {word!r} has no identifier")
            records.append((time, words[i + 1], word[1:]))
            i += 2
        elif word[0] in "01xXzZ":
            records.append((time, word[1:], word[0]))
            i += 1
        else:
            raise VcdError(f"unreadable record {word!r}")
    if header:
        raise VcdError("no $enddefinitions: the header never ends")
    for _, ident, _ in records:
        if ident not in names:
            raise VcdError(f"record for undeclared identifier {ident!r}")
    return names, records


def count_unknowns(text, nodes=NODES):
    """Number of x or z records on the named nodes; every node must be declared."""
    names, records = read_vcd(text)
    wanted = {ident for ident, name in names.items() if name in nodes}
    missing = set(nodes) - set(names.values())
    if missing:
        raise VcdError(f"nodes not in the VCD: {', '.join(sorted(missing))}")
    return sum(1 for _, ident, value in records if ident in wanted and UNKNOWN & set(value))


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m iselda.fullpost RUN_DIR/full.vcd", file=sys.stderr)
        return 1
    path = Path(argv[1])
    try:
        count = count_unknowns(path.read_text())
    except (OSError, VcdError) as error:
        print(f"fullpost: {path}: {error}", file=sys.stderr)
        return 1
    print(f"unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
