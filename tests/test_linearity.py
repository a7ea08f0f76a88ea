"""Tests of iselda.linearity: known answers, the sign, the worst pick in both orders, bad input."""
import subprocess
import sys
from pathlib import Path

import pytest

from iselda.linearity import SweepError, figures, linearity, read_sweep

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
LSB = 1.28 / 256


def ramp(steps):
    """Output volts of a DAC whose step into code k is steps.get(k, 1) nominal LSBs, from 0.3 V."""
    volts = [0.3]
    for code in range(1, 256):
        volts.append(volts[-1] + steps.get(code, 1.0) * LSB)
    return volts


def write(tmp_path, volts, name="sweep.txt"):
    path = tmp_path / name
    path.write_text("".join(f"{code} {volt:.12e}\n" for code, volt in enumerate(volts)))
    return path


def run(path):
    return subprocess.run([sys.executable, "-m", "iselda.linearity", str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def test_ideal_ladder_gives_zero():
    result = figures(read_sweep(CASES / "sweep_ideal.txt"))
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_one_doubled_step_gives_known_dnl_and_inl():
    # Step into code 100 is 2 LSB: the endpoint LSB is 256/255 nominal, so DNL[100] = 2*255/256 - 1,
    # every other step 255/256 - 1, and INL peaks at code 100: (101*255/256) - 100 = 155/256.
    dnl, inl = linearity(ramp({100: 2.0}))
    assert dnl[100] == pytest.approx(2 * 255 / 256 - 1, abs=1e-9)
    assert dnl[99] == pytest.approx(255 / 256 - 1, abs=1e-9)
    result = figures(ramp({100: 2.0}))
    assert result["dnl_lsb"] == pytest.approx(0.9921875, abs=1e-9)
    assert result["dnl_worst_code"] == 100
    assert result["inl_lsb"] == pytest.approx(155 / 256, abs=1e-9)


def test_half_step_is_caught_with_its_sign():
    # A 0.5 LSB step must read negative, a 1.5 LSB step positive, and neither as its double: the span
    # is 254.5 or 255.5 nominal LSB, so the endpoint LSB is span/255 of nominal.
    narrow, _ = linearity(ramp({60: 0.5}))
    wide, _ = linearity(ramp({60: 1.5}))
    assert narrow[60] == pytest.approx(0.5 * 255 / 254.5 - 1, abs=1e-9)
    assert wide[60] == pytest.approx(1.5 * 255 / 255.5 - 1, abs=1e-9)
    assert figures(ramp({60: 0.5}))["dnl_lsb"] == pytest.approx(abs(narrow[60]), abs=1e-12)


@pytest.mark.parametrize("low, high", [(0.3, -0.6), (-0.6, 0.3), (0.6, -0.3), (-0.3, 0.6)])
def test_worst_is_found_at_either_end_with_either_sign(low, high):
    steps = {5: 1 + low, 250: 1 + high}
    dnl, _ = linearity(ramp(steps))
    result = figures(ramp(steps))
    code = 5 if abs(low) > abs(high) else 250
    assert result["dnl_worst_code"] == code
    assert result["dnl_lsb"] == pytest.approx(abs(dnl[code]), abs=1e-12)
    assert result["dnl_lsb"] > 0.55


def test_command_prints_the_figures(tmp_path):
    path = write(tmp_path, ramp({128: 1.25}))
    out = run(path)
    assert out.returncode == 0, out.stderr
    lines = dict(line.split(" = ") for line in out.stdout.strip().splitlines())
    assert int(lines["dnl_worst_code"]) == 128
    assert float(lines["dnl_lsb"]) == pytest.approx(1.25 * 255 / 255.25 - 1, abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("sweep_garbled.txt", "expected 'code volts'"),
    ("sweep_short.txt", "200 codes"),
    ("sweep_unordered.txt", "in order"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(SweepError, match=message):
        read_sweep(CASES / name)
    out = run(CASES / name)
    assert out.returncode != 0
    assert message in out.stderr


def test_letter_in_a_number_fails(tmp_path):
    path = write(tmp_path, ramp({}))
    text = path.read_text().splitlines()
    text[150] = "150 0.8O5"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(SweepError, match=":151:"):
        read_sweep(path)


def test_falling_output_fails():
    with pytest.raises(SweepError, match="does not rise"):
        linearity(list(reversed(ramp({}))))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert run(path).returncode != 0
