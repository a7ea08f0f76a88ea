"""DNL and INL of the ISELDA DAC from a sweep of its 256 codes.

Input: a text file of two columns, code and output in volts, one code a line (the `dnl` bench writes it
with ngspice `wrdata`). Lines that start with '#' and blank lines are skipped; any other line must hold
exactly two numbers. The codes must be 0, 1, ..., 255 in that order.

Endpoint fit:
    LSB     = (V[255] - V[0]) / 255
    DNL[k]  = (V[k] - V[k-1]) / LSB - 1            for k = 1..255 (the step into code k)
    INL[k]  = (V[k] - V[0]) / LSB - k              for k = 0..255

Prints `dnl_lsb` (largest |DNL|), `inl_lsb` (largest |INL|) and `dnl_worst_code` (the code k whose step
V[k-1] -> V[k] has the largest |DNL|). Run as `python3 -m iselda.linearity FILE`; it exits non-zero with a
message on a missing or unreadable file, a garbled line, a wrong number of codes, codes out of order, or an
output that does not rise from code 0 to code 255.
"""
import math
import sys

CODES = 256


class SweepError(ValueError):
    """The sweep file cannot give a linearity figure."""


def read_sweep(path):
    """Output volts by code, read from PATH; raises SweepError on anything but 256 ordered codes."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"cannot read {path}: {error}") from error
    codes, volts = [], []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        try:
            if len(words) != 2:
                raise ValueError
            code, volt = float(words[0]), float(words[1])
        except ValueError:
            raise SweepError(f"{path}:{number}: expected 'code volts', got {text!r}") from None
        if not (math.isfinite(code) and math.isfinite(volt)):
            raise SweepError(f"{path}:{number}: value is not finite: {text!r}")
        if abs(code - round(code)) > 1e-6:
            raise SweepError(f"{path}:{number}: code {words[0]} is not an integer")
        codes.append(int(round(code)))
        volts.append(volt)
    if len(codes) != CODES:
        raise SweepError(f"{path}: {len(codes)} codes, expected {CODES}")
    for index, code in enumerate(codes):
        if code != index:
            raise SweepError(f"{path}: code {code} at position {index}: codes must run 0..{CODES - 1} in order")
    return volts


def linearity(volts):
    """(dnl, inl): DNL[k] for k = 1..len-1 as dnl[k] (dnl[0] = 0) and INL[k], endpoint fit, in LSB."""
    if len(volts) < 2:
        raise SweepError("need at least two codes")
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if not lsb > 0:
        raise SweepError(f"output does not rise from the first code to the last (LSB = {lsb} V)")
    dnl = [0.0] + [(volts[k] - volts[k - 1]) / lsb - 1 for k in range(1, len(volts))]
    inl = [(volts[k] - volts[0]) / lsb - k for k in range(len(volts))]
    return dnl, inl


def worst(values, first=0):
    """(index, value) of the largest |value| in values[first:]; the lowest index wins a tie."""
    index = max(range(first, len(values)), key=lambda k: (abs(values[k]), -k))
    return index, values[index]


def figures(volts):
    """{'dnl_lsb', 'inl_lsb', 'dnl_worst_code'} of a sweep."""
    dnl, inl = linearity(volts)
    code, value = worst(dnl, first=1)
    return {"dnl_lsb": abs(value), "inl_lsb": abs(worst(inl)[1]), "dnl_worst_code": code}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m iselda.linearity FILE", file=sys.stderr)
        return 2
    try:
        result = figures(read_sweep(argv[1]))
    except SweepError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {result['dnl_lsb']:.5f}")
    print(f"inl_lsb = {result['inl_lsb']:.5f}")
    print(f"dnl_worst_code = {result['dnl_worst_code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
