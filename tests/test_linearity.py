"""Tests of iselda.linearity: known answers, the sign, the worst pick in both orders, bad input; and of the dnl
bench (bench/dnl.sp): its drive of the codes in Gray order and the sweep it writes back in code order."""
import re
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



def gray(index):
    return index ^ (index >> 1)


def dnl_deck_parts():
    """bench/dnl.sp's drive (its .param, .func and B-source lines), its .meas lines and its control block."""
    deck = (ROOT / "bench/dnl.sp").read_text()
    drive = re.findall(r"(?m)^(?:\.param vdd|\.func |VIDX |BD\d |BCODE ).*$", deck)
    meas = re.findall(r"(?m)^\.meas .*$", deck)
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", deck)[0]
    return drive, meas, control


def test_dnl_bench_drives_the_gray_code_of_the_index(tmp_path):
    """bench/dnl.sp's sources alone, over the sweep in half indices: at a whole index i, bit source k is VDDL
    times bit k of i's Gray code and BCODE is that code; half way to i+1 a bit source is the mean of the two
    levels (the straight line whose slope Newton's method sees at a step's first iteration)."""
    drive, _, control = dnl_deck_parts()
    assert sum(line.startswith("BD") for line in drive) == 8 and re.search(r"(?m)^dc VIDX 0 255 1$", control)
    vddl = 1.08
    lines = ["* dnl bench drive", *drive, f".param vddl={vddl}"]
    lines += [f"R{bit} d{bit}s 0 1k" for bit in range(8)] + ["RCODE code 0 1k"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames=false", "option numdgt=9", "dc VIDX 0 255 0.5",
              "wrdata drive.txt v(code) " + " ".join(f"v(d{bit}s)" for bit in range(8)), ".endc", ".end"]
    (tmp_path / "drive.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "drive.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "drive.txt").read_text().splitlines()]
    assert len(rows) == 511
    for row in rows:
        index, code, levels = row[0], row[1], row[2:]
        low, high = gray(int(index)), gray(min(int(index) + 1, 255))
        if index % 1 == 0:
            assert code == pytest.approx(low, abs=1e-9)
        for bit, level in enumerate(levels):
            want = vddl * (((low >> bit) & 1) + ((high >> bit) & 1)) / 2 if index % 1 else vddl * ((low >> bit) & 1)
            assert level == pytest.approx(want, abs=1e-9), (index, bit)


def test_dnl_bench_writes_the_sweep_in_code_order(tmp_path):
    """The deck's own .meas lines and control block on a stand-in output of known DNL: VOUT = 0.3 V + 5 mV a
    code, and 2.5 mV more from code 101 up (the step into 101 is 1.5 LSB). dnl.txt must read code k at line k
    and give that step at code 101; vout_0, vout_128 and vout_255 must be those codes' levels."""
    drive, meas, control = dnl_deck_parts()
    lines = ["* dnl bench control on a stand-in output", *drive,
             "Bout vout 0 V=0.3 + 0.005*v(code) + 0.0025*(v(code) > 100.5)", "Rout vout 0 1k", *meas, control, ".end"]
    (tmp_path / "dnl.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "dnl.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    volts = read_sweep(tmp_path / "dnl.txt")
    assert volts == pytest.approx([0.3 + 0.005 * code + 0.0025 * (code > 100) for code in range(256)], abs=1e-9)
    result = figures(volts)
    lsb = (volts[255] - volts[0]) / 255
    assert result["dnl_worst_code"] == 101
    assert result["dnl_lsb"] == pytest.approx(0.0075 / lsb - 1, abs=1e-6)
    printed = dict(re.findall(r"(?m)^(vout_\d+)\s*=\s*(\S+)", done.stdout))
    for code in (0, 128, 255):
        assert float(printed[f"vout_{code}"]) == pytest.approx(volts[code], abs=1e-6)
