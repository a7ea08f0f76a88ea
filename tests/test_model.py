"""Tests of the model bench's measurements (iselda/model.py) and of the real-number model's equations
(model/iselda_rnm.sv in Icarus): signals with known answers, worst-of picks in both orders, bad inputs."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from iselda import model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def step_response(tau, slew, v0, v1, edge, t_end, dt=0.05e-9):
    """A slew-limited one-pole step from v0 to v1 at `edge`, integrated exactly in small steps."""
    t, v, now, x = [], [], 0.0, v0
    while now <= t_end:
        t.append(now)
        v.append(x)
        if now >= edge:
            move = (v1 - x) * (1 - math.exp(-dt / tau))
            x += max(-slew * dt, min(slew * dt, move))
        now += dt
    return t, v


# ---- settling time ----

def test_settle_time_of_a_pole():
    """A pure pole of 5 ns from 0 to 1 V settles to 2.5 mV in 5 ns x ln(400) = 29.96 ns."""
    t = [k * 0.1e-9 for k in range(20001)]
    v = [0.0 if x < 1e-6 else 1 - math.exp(-(x - 1e-6) / 5e-9) for x in t]
    assert model.settle_time(t, v, 1e-6, 1.9e-6) == pytest.approx(5e-9 * math.log(400), abs=0.05e-9)


def test_settle_time_of_a_falling_slew():
    """A falling slew of 1.275 V at 40 V/us with no pole: (1.275 - 2.5 mV) / 40 V/us after the edge."""
    t, v = step_response(1e-13, 40e6, 1.575, 0.3, 100e-9, 300e-9)
    assert model.settle_time(t, v, 100e-9, 290e-9) == pytest.approx((1.275 - 2.5e-3) / 40e6, abs=0.1e-9)


def test_settle_time_takes_the_last_exit_of_a_ringing_step():
    """Out of the band, in, out again (overshoot), in: the settling time is the last entry, not the first."""
    t = [k * 1e-9 for k in range(200)]
    v = [0.0] * 10 + [0.5] * 10 + [0.999] * 10 + [1.01] * 10 + [1.0] * 160
    # band 2.5 mV around 1.0: first in at 20-21 ns, out at 29-30 ns, in again at 39-40 ns
    assert model.settle_time(t, v, 10e-9, 190e-9) == pytest.approx(29.75e-9, abs=0.3e-9)


def test_settle_time_fails_on_a_waveform_that_never_starts():
    t = [k * 1e-9 for k in range(10)]
    with pytest.raises(ValueError):
        model.settle_time(t, [0.0] * 10, 2e-9, 20e-9)


# ---- slew and unity-gain frequency ----

def test_slew_rate_both_ways():
    """Slew-limited steps at 40 V/us up and 55 V/us down read back within 1 %, each on its own edge."""
    t_up, v_up = step_response(4e-9, 40e6, 0.3, 1.575, 100e-9, 500e-9)
    t_dn, v_dn = step_response(4e-9, 55e6, 1.575, 0.3, 100e-9, 500e-9)
    assert model.slew_rate(t_up, v_up, 100e-9, 490e-9) == pytest.approx(40e6, rel=0.01)
    assert model.slew_rate(t_dn, v_dn, 100e-9, 490e-9) == pytest.approx(55e6, rel=0.01)


def test_slew_rate_fails_without_a_step():
    t = [k * 1e-9 for k in range(100)]
    with pytest.raises(ValueError):
        model.slew_rate(t, [0.5] * 100, 10e-9, 90e-9)


def test_unity_frequency_of_a_single_pole_loop():
    """T = A0 / (1 + j f / fp) with A0 = 1000, fp = 40 kHz: |T| = 1 at 40 MHz (GBW)."""
    f = [10 ** (1 + k / 40) for k in range(320)]
    mag = [1000 / math.hypot(1, x / 40e3) for x in f]
    assert model.unity_frequency(f, mag) == pytest.approx(40e6, rel=0.01)


def loop_with_zero(f, a0=3000.0, fp=10e3, fz=50e6, fp2=150e6):
    """T = A0 (1 + j f/fz) / ((1 + j f/fp) (1 + j f/fp2)): magnitude and phase (deg)."""
    mag, phase = [], []
    for x in f:
        t = a0 * complex(1, x / fz) / (complex(1, x / fp) * complex(1, x / fp2))
        mag.append(abs(t))
        phase.append(math.degrees(math.atan2(t.imag, t.real)))
    return mag, phase


def test_gain_bandwidth_is_the_single_pole_product_not_the_raised_crossover():
    """A0 = 3000 at a 10 kHz pole is 30 MHz of gain-bandwidth; a zero at 50 MHz lifts the crossover above it."""
    f = [10 ** (1 + k / 40) for k in range(320)]
    mag, phase = loop_with_zero(f)
    ugf = model.unity_frequency(f, mag)
    assert ugf > 32e6
    assert model.gain_bandwidth(f, mag, phase, ugf) == pytest.approx(30e6, rel=0.01)


def test_gain_bandwidth_fails_outside_a_single_pole_range():
    """A second pole at 2 MHz turns the phase well past -90 deg a decade below the crossover."""
    f = [10 ** (1 + k / 40) for k in range(320)]
    mag, phase = loop_with_zero(f, fz=1e12, fp2=2e6)
    with pytest.raises(ValueError):
        model.gain_bandwidth(f, mag, phase, model.unity_frequency(f, mag))


def test_unity_frequency_fails_without_gain_or_crossing():
    f = [10.0, 100.0, 1000.0]
    with pytest.raises(ValueError):
        model.unity_frequency(f, [0.5, 0.4, 0.3])
    with pytest.raises(ValueError):
        model.unity_frequency(f, [50.0, 40.0, 30.0])


# ---- the agreement figure: the worse of rise and fall, in both orders ----

def test_settle_error_takes_the_worse_edge_in_both_orders():
    assert model.settle_error_pct((44.0, 40.0), (40.0, 40.0)) == pytest.approx(10.0)
    assert model.settle_error_pct((40.0, 44.0), (40.0, 40.0)) == pytest.approx(10.0)
    # relative to the transistors, not to the model: 30 against 40 is 25 %, not 33 %
    assert model.settle_error_pct((30.0, 40.0), (40.0, 40.0)) == pytest.approx(25.0)


def test_settle_error_fails_on_missing_figures():
    with pytest.raises(ValueError):
        model.settle_error_pct((40.0,), (40.0, 40.0))
    with pytest.raises(ValueError):
        model.settle_error_pct((40.0, 40.0), (0.0, 40.0))


# ---- inputs read from files ----

def test_model_points_hold_the_value_while_the_model_rests():
    """Printed changes at 1, 1.02 ns and after a rest at 5 ns: the rest holds 0.2 V until just before 5 ns."""
    text = "1e-09 0.1\n1.02e-09 0.2\n5e-09 0.3\n" + "".join(f"{5e-9 + k * 2e-11:.6e} 0.3\n" for k in range(1, 10))
    t, v = model.model_points(text, t_end=10e-9)
    assert model.value_at(t, v, 4.9e-9) == pytest.approx(0.2)
    assert model.value_at(t, v, 0.5e-9) == pytest.approx(0.1) and model.value_at(t, v, 9e-9) == pytest.approx(0.3)


def test_model_points_fail_on_a_short_or_garbled_output():
    with pytest.raises(RuntimeError):
        model.model_points("1e-09 0.1\nsim.sv:24: $finish called at 5000000 (1ps)\n")


def test_read_columns_of_a_wrdata_file():
    t, a, b = model.read_columns(CASES / "model_wrdata.txt", 2)
    assert t == [0.0, 1e-9, 2e-9] and a == [0.3, 0.31, 0.32] and b == [1.0, 1.0, 1.0]


def test_read_columns_fails_on_short_and_garbled_files():
    with pytest.raises(ValueError):
        model.read_columns(CASES / "model_wrdata_short.txt", 2)
    with pytest.raises(ValueError):
        model.read_columns(CASES / "model_wrdata_garbled.txt", 2)


def test_fixture_values_are_the_decks_own():
    found = model.fixture_values((ROOT / "bench/fixture.inc").read_text())
    assert found["VRL"] == pytest.approx(0.3) and found["VRH"] == pytest.approx(1.58)
    assert found["CL"] == pytest.approx(2e-12) and found["RL"] == pytest.approx(20e3)


def test_fixture_values_fail_when_an_element_is_missing():
    with pytest.raises(ValueError):
        model.fixture_values("VRH vrh_src 0 1.58\n")
    with pytest.raises(ValueError):
        model.spice_number("1.5volts!")


def test_trim_levels_follow_the_logic_convention():
    """T = -5 is trim[4] = 1 (TS high, TSB low) with magnitude 0101."""
    levels = model.trim_levels(3.3, 0, -5)
    assert levels["ts"] == 3.3 and levels["tsb"] == 0.0
    assert [levels[f"t{k}"] for k in (3, 2, 1, 0)] == [0.0, 3.3, 0.0, 3.3]
    assert levels["cal"] == 0.0 and levels["calb"] == 3.3
    with pytest.raises(ValueError):
        model.trim_levels(3.3, 0, 16)


def test_a_failed_run_fails(tmp_path):
    """A header that ngspice cannot read gives no figures, and the bench must exit non-zero."""
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.lib\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt",
           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "PATH": os.environ["PATH"]}
    done = subprocess.run([sys.executable, "-m", "iselda.model"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "settle_err_pct" not in done.stdout


# ---- the model's equations in Icarus ----

def run_model(tmp_path, bench, **params):
    """The model in Icarus with the given parameters; bench is a file under tests/cases or, with its folder, one
    of the project's own benches (model/tb_rnm_settle.sv)."""
    values = dict(VREFL=0.3, VREFH=1.58, VDD=3.3, SLEW_UP=40e6, SLEW_DN=50e6, GBW=40e6, OFFSET=0.0, STEP=1e-3)
    values.update(params)
    listed = ", ".join(f".{name}({value!r})" for name, value in values.items() if value is not None)
    (tmp_path / "params.svh").write_text(f"`define ISELDA_RNM_PARAMS #({listed})\n")
    vvp = tmp_path / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(vvp), str(ROOT / "model/iselda_rnm.sv"),
                            str(ROOT / bench if "/" in bench else CASES / bench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True)



def test_model_settles_as_its_equations(tmp_path):
    """Full-scale step in the model: slew 1.275 V at 40 V/us up to SR x tau from the goal, then the pole:
    t = (1.275 - SR tau) / SR + tau ln(SR tau / 2.5 mV); falling at 50 V/us likewise."""
    done = run_model(tmp_path, "model/tb_rnm_settle.sv")
    assert done.returncode == 0, done.stdout + done.stderr
    t, v = model.model_points(done.stdout)
    tau = 1 / (2 * math.pi * 40e6)
    dv = 255 * 1.28 / 256
    for edge, hold, sr in ((1e-6, 2.9e-6, 40e6), (3e-6, 4.9e-6, 50e6)):
        expect = (dv - sr * tau) / sr + tau * math.log(sr * tau / 2.5e-3)
        assert model.settle_time(t, v, edge, hold) == pytest.approx(expect, rel=0.02)
    assert model.value_at(t, v, 2.9e-6) == pytest.approx(0.3 + dv, abs=5e-6)


def test_model_comparator_polarity_and_trim(tmp_path):
    """With OFFSET = +2.6 mV and STEP = 1 mV: trim 0 gives cmp = 1 (OUT above INP); T = +2 leaves
    r = 2.6 - 2 + 0.5 > 0, cmp = 1; T = +3: r = -0.4 + 0.5 > 0, cmp = 1; T = +4: r = -1.4 + 0.5 < 0, cmp = 0;
    in closed loop at T = +3 the output is vlad + 2.6 mV - 3 mV."""
    done = run_model(tmp_path, "model_tb_cal.sv", OFFSET=2.6e-3)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert [found[f"cmp_t{k}"] for k in (0, 2, 3, 4)] == ["1", "1", "1", "0"]
    assert found["cmp_neg"] == "0"              # offset -2.6 mV set by hierarchical reference, trim 0
    assert float(found["closed_err"]) == pytest.approx(-0.4e-3, abs=5e-6)
    assert found["cmp_closed"] == "0"           # cmp gated off while cal = 0


def test_model_stops_on_an_unset_parameter(tmp_path):
    done = run_model(tmp_path, "model/tb_rnm_settle.sv", GBW=None)
    assert done.returncode != 0 or "unset" in done.stdout + done.stderr
    assert "GBW unset" in done.stdout + done.stderr
