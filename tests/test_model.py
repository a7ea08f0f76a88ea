"""Tests of the model bench's measurements (iselda/model.py) and of the real-number model's equations
(model/iselda_rnm.sv in Icarus): signals with known answers, worst-of picks in both orders, bad inputs."""

import math
import os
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


def miller_loop(vin, gbw, tau, slew_up, slew_dn, t_end, dt=0.01e-9):
    """The model's closed loop without lead or kick, in Python: u' = (2 pi gbw (vin(t) - x) - u) / tau,
    s = u limited, x' = s. Returns t, x, err = vin - x."""
    t, xs, errs = [], [], []
    x, u, now = vin(0.0), 0.0, 0.0
    a = 1 - math.exp(-dt / tau)
    while now <= t_end:
        e = vin(now) - x
        t.append(now)
        xs.append(x)
        errs.append(e)
        u += (2 * math.pi * gbw * e - u) * a
        x += max(-slew_dn, min(slew_up, u)) * dt
        now += dt
    return t, xs, errs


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


# ---- the integrator, its slope and the output's lead ----

def ramp_with_lead(slope, lead, ratio, v0=0.3, v1=1.575, edge=100.05e-9, t_end=200e-9, dt=0.1e-9):
    """x ramps from v0 to v1 at `slope` from `edge`; OUT = x + lead x slope while it ramps; the voltage
    across Cc is x / ratio (+ 1 V); the plate is OUT less that."""
    t, vout, plate, xs = [], [], [], []
    for k in range(int(t_end / dt) + 1):
        now = k * dt
        x = v0 + slope * min(max(now - edge, 0.0), (v1 - v0) / slope)
        moving = edge < now < edge + (v1 - v0) / slope
        out = x + (lead * slope if moving else 0.0)
        t.append(now)
        xs.append(x)
        vout.append(out)
        plate.append(out - (1.0 + x / ratio))
    return t, vout, plate, xs


def test_integrator_slope_and_lead_rising():
    """Integrator at 40 V/us with OUT 2 ns ahead of it, Cc's voltage 1/0.95 of OUT's: 40 V/us and 2 ns."""
    t, vout, plate, xs = ramp_with_lead(40e6, 2e-9, 0.95)
    x = model.integrator(t, vout, plate, 100e-9, 190e-9)
    assert model.value_at(t, x, 120e-9) == pytest.approx(model.value_at(t, xs, 120e-9), abs=1e-6)
    slope, lead = model.slew_and_lead(t, vout, x, 100e-9, 190e-9)
    assert slope == pytest.approx(40e6, rel=0.01)
    assert lead == pytest.approx(2e-9, rel=0.02)


def test_integrator_slope_and_lead_falling_keep_their_signs():
    """Falling at 50 V/us with OUT 3 ns ahead (below): slope -50 V/us, lead +3 ns."""
    t, vout, plate, _ = ramp_with_lead(-50e6, 3e-9, 0.95, v0=1.575, v1=0.3)
    x = model.integrator(t, vout, plate, 100e-9, 190e-9)
    slope, lead = model.slew_and_lead(t, vout, x, 100e-9, 190e-9)
    assert slope == pytest.approx(-50e6, rel=0.01)
    assert lead == pytest.approx(3e-9, rel=0.02)


def test_integrator_fails_without_a_step():
    t = [k * 1e-9 for k in range(100)]
    with pytest.raises(ValueError):
        model.integrator(t, [0.5] * 100, [0.1] * 100, 10e-9, 90e-9)


# ---- the first stage's lag ----

@pytest.mark.parametrize("tau", [1e-9, 2e-9, 3e-9])
def test_first_stage_lag_reads_back_its_time_constant(tau):
    """The model's own loop (GBW 40 MHz, limits 40 and 50 V/us) stepped by 1.275 V: the lag reads back."""
    def vin(now):
        return 1.575 if now >= 100e-9 else 0.3
    t, x, err = miller_loop(vin, 40e6, tau, 40e6, 50e6, 250e-9)
    found = model.first_stage_lag(t, x, err, 100e-9, 240e-9, 40e6, 40e6, 50e6)
    assert found == pytest.approx(tau, abs=0.06e-9)


def test_first_stage_lag_falling():
    def vin(now):
        return 0.3 if now >= 100e-9 else 1.575
    t, x, err = miller_loop(vin, 40e6, 2.5e-9, 40e6, 50e6, 250e-9)
    assert model.first_stage_lag(t, x, err, 100e-9, 240e-9, 40e6, 40e6, 50e6) == pytest.approx(2.5e-9, abs=0.06e-9)


@pytest.mark.parametrize("tau", [1.0e-9, 1.2263e-9, 2.4731e-9])
@pytest.mark.parametrize("rising", [True, False])
def test_first_stage_lag_reads_back_between_grid_points(tau, rising):
    """Lags on the 0.05 ns grid (1 ns) and between its points (1.2263, 2.4731 ns) read back within 0.2 %,
    each way: a fit on the grid alone read 1.05, 1.25 and 2.5 ns (1.1 to 5 % off)."""
    def vin(now):
        return (1.575 if now >= 100e-9 else 0.3) if rising else (0.3 if now >= 100e-9 else 1.575)
    t, x, err = miller_loop(vin, 40e6, tau, 40e6, 50e6, 250e-9)
    found = model.first_stage_lag(t, x, err, 100e-9, 240e-9, 40e6, 40e6, 50e6)
    assert found == pytest.approx(tau, rel=2e-3)


@pytest.mark.parametrize("tau", [0.02e-9, 8e-9])
def test_first_stage_lag_fails_at_either_end_of_its_range(tau):
    """A lag below the first grid point (0.05 ns) or above the last (6 ns) is no measurement."""
    def vin(now):
        return 1.575 if now >= 100e-9 else 0.3
    t, x, err = miller_loop(vin, 40e6, tau, 40e6, 50e6, 250e-9)
    with pytest.raises(ValueError, match="end of the range"):
        model.first_stage_lag(t, x, err, 100e-9, 240e-9, 40e6, 40e6, 50e6)


def test_first_stage_lag_fails_when_the_slope_never_leaves_its_plateau():
    t = [k * 0.1e-9 for k in range(2001)]
    x = [0.3 + 40e6 * max(0.0, a - 10e-9) for a in t]          # a ramp that never arrives
    with pytest.raises(ValueError):
        model.first_stage_lag(t, x, [1.0] * len(t), 10e-9, 200e-9, 40e6, 40e6, 50e6)


# ---- the ladder's delay, the input's kick, the trip and the decision ----

def test_ladder_delay():
    """Code input crossing 0.6 V at 100.1 ns, the ladder level half-way at 102.6 ns: 2.5 ns."""
    t = [k * 0.1e-9 for k in range(3001)]
    code = [0.0 if a < 100e-9 else min(1.2, (a - 100e-9) / 0.2e-9 * 1.2) for a in t]
    vlad = [0.3 if a < 101e-9 else min(1.575, 0.3 + (a - 101e-9) / 3.2e-9 * 1.275) for a in t]
    assert model.ladder_delay(t, code, vlad, 99e-9, 290e-9, 0.6) == pytest.approx(2.5e-9, abs=0.02e-9)
    with pytest.raises(ValueError):
        model.ladder_delay(t, code, [0.3] * len(t), 99e-9, 290e-9, 0.6)


def test_input_kick():
    """OUT rising at 40 V/us while the ladder level sits 40 mV above its final value: 1 ns."""
    t = [k * 0.1e-9 for k in range(3001)]
    vout = [min(1.575, 0.3 + 40e6 * max(0.0, a - 10e-9)) for a in t]
    rising = [10e-9 < a < 10e-9 + 1.275 / 40e6 for a in t]
    vlad = [1.575 + (0.04 if r else 0.0) for r in rising]
    assert model.input_kick(t, vlad, vout, 5e-9, 290e-9) == pytest.approx(1e-9, rel=0.01)
    # the ladder level below its final value while OUT rises is a negative kick, not a positive one
    assert model.input_kick(t, [1.575 - (0.04 if r else 0.0) for r in rising], vout, 5e-9, 290e-9) < 0


def test_trip_point_reads_the_closed_loop_at_the_crossing():
    """CMP falls through 0.6 V at d = 0.013 V; the closed loop is 0.2 - 10 x d mV there: 0.07 mV."""
    d = [k * 0.002 for k in range(-10, 11)]
    cmp = [1.2 if x < 0.012 else (0.0 if x > 0.014 else 1.2 - (x - 0.012) / 0.002 * 1.2) for x in d]
    closed = [0.2e-3 - 10e-3 * x for x in d]
    at, value = model.trip_point(d, cmp, closed, 0.6)
    assert at == pytest.approx(0.013, abs=1e-6)
    assert value == pytest.approx(0.07e-3, abs=1e-9)


def test_trip_point_fails_on_none_or_two_crossings():
    d = [k * 0.01 for k in range(10)]
    with pytest.raises(ValueError):
        model.trip_point(d, [1.2] * 10, [0.0] * 10, 0.6)
    with pytest.raises(ValueError):
        model.trip_point(d, [0, 0, 1.2, 1.2, 0, 0, 0, 0, 0, 0], [0.0] * 10, 0.6)


def test_decision_time_both_ways():
    """CMP wrong for 300 ns after the window's start (rising), or for 500 ns (falling)."""
    t = [k * 1e-9 for k in range(3001)]
    up = [0.0 if a < 1.3e-6 else 1.2 for a in t]
    assert model.decision_time(t, up, 1e-6, 2.5e-6, 0.6, True) == pytest.approx(300e-9, abs=1.5e-9)
    down = [1.2 if a < 1.5e-6 else 0.0 for a in t]
    assert model.decision_time(t, down, 1e-6, 2.5e-6, 0.6, False) == pytest.approx(500e-9, abs=1.5e-9)
    assert model.decision_time(t, [1.2] * len(t), 1e-6, 2.5e-6, 0.6, True) == 0.0


def test_decision_time_fails_without_a_decision():
    t = [k * 1e-9 for k in range(3001)]
    with pytest.raises(ValueError):
        model.decision_time(t, [0.0] * len(t), 1e-6, 2.5e-6, 0.6, True)


# ---- unity-gain frequency and gain-bandwidth product ----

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


# ---- inputs read from files and netlists ----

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


def test_mean_between():
    t = [0.0, 1.0, 2.0, 3.0]
    assert model.mean_between(t, [0.0, 1.0, 2.0, 3.0], 0.5, 2.5) == pytest.approx(1.5)
    assert model.mean_between(t, [1.0, 1.0, 3.0, 3.0], 1.0, 3.0) == pytest.approx(2.5)


def test_cc_node_extracted_and_schematic():
    """Cc's plate other than OUT: flat in the extracted core, under xbuf in the schematic."""
    assert model.cc_node((CASES / "model_core_extracted.spice").read_text()) == "xbuf_ccb"
    assert model.cc_node((CASES / "model_core_schematic.spice").read_text()) == "xbuf.ccb"


def test_cc_node_fails_without_cc_or_core():
    with pytest.raises(ValueError):
        model.cc_node(".subckt iselda_core INP FB OUT\nX0 OUT a VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        model.cc_node(".subckt other A B\n.ends\n")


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


def test_corner_header_takes_the_corners_sections_and_supplies():
    corner = {"name": "ss_hot", "process": "ss", "vdd": 3.0, "temp": 105, "res": "wcs", "cap": "wcs", "hbt": "wcs",
              "params": {"vddl": 1.08}}
    text = model.corner_header(corner, "reltol=1e-4 method=gear")
    for part in ("cornerMOShv.lib mos_ss", "cornerMOSlv.lib mos_ss", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs",
                 "cornerDIO.lib dio_ss", ".temp 105", ".param vdd=3 vddl=1.08", ".option reltol=1e-4 method=gear"):
        assert part in text
    typical = model.corner_header({"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27, "params": {"vddl": 1.2}}, "x=1")
    assert "cornerRES.lib res_typ" in typical and "cornerCAP.lib cap_typ" in typical


def test_decide_deck_follows_bench_decides_windows():
    """Seven windows: sign 1, 0, 1, 0, 0, 1, 1 and magnitude bit 0 on in the fourth and the sixth."""
    fixture = model.fixture_values((ROOT / "bench/fixture.inc").read_text())
    text = model.decide_deck("h.spice", ["c.spice"], fixture, Path("/tmp"))
    w = model.WINDOW
    assert f"VETS sets 0 PWL(0 {{vdd}} {w:g} {{vdd}} {w + 0.2e-9:g} 0 " in text
    assert f"VET0 set0 0 PWL(0 0 {3 * w:g} 0 {3 * w + 0.2e-9:g} {{vdd}} {4 * w:g} {{vdd}} {4 * w + 0.2e-9:g} 0 " in text
    assert [name for *_, name in model.DECIDE_WINDOWS if name] == ["decide_up_ns", "decide_dn_ns", "mag_up_ns", "mag_dn_ns"]


def test_a_failed_run_fails(tmp_path):
    """A header that ngspice cannot read gives no figures, and the bench must exit non-zero."""
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.lib\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_core_extracted.spice").read_text())
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt",
           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "PATH": os.environ["PATH"]}
    done = subprocess.run([sys.executable, "-m", "iselda.model"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "settle_err_pct" not in done.stdout


# ---- the model's equations in Icarus ----

PARAMS = dict(VREFL=0.3, VREFH=1.58, VDD=3.3, TD_UP=0.0, TD_DN=0.0, SLEW_UP=40e6, SLEW_DN=50e6, GBW=40e6,
              P2_UP=1e12, P2_DN=1e12, LEAD_UP=0.0, LEAD_DN=0.0, KICK=0.0, OFFSET=0.0, STEP=1e-3, TRIP=0.0,
              DECIDE=400e-9)


def run_model(tmp_path, bench, **params):
    """The model in Icarus with the given parameters; bench is a file under tests/cases or, with its folder, one
    of the project's own benches (model/tb_rnm_settle.sv)."""
    values = dict(PARAMS)
    values.update(params)
    listed = ", ".join(f".{name}({value!r})" for name, value in values.items() if value is not None)
    (tmp_path / "params.svh").write_text(f"`define ISELDA_RNM_PARAMS #({listed})\n")
    vvp = tmp_path / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(vvp), str(ROOT / "model/iselda_rnm.sv"),
                            str(ROOT / bench if "/" in bench else CASES / bench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True)


def settle_waveform(tmp_path, **params):
    done = run_model(tmp_path, "model/tb_rnm_settle.sv", **params)
    assert done.returncode == 0, done.stdout + done.stderr
    return model.model_points(done.stdout)


def test_model_settles_as_its_equations(tmp_path):
    """No lag, lead, kick or delay: the slew of 1.275 V at 40 V/us up to SR x tau from the goal, then the pole:
    t = (1.275 - SR tau) / SR + tau ln(SR tau / 2.5 mV); falling at 50 V/us likewise."""
    t, v = settle_waveform(tmp_path)
    tau = 1 / (2 * math.pi * 40e6)
    dv = 255 * 1.28 / 256
    for edge, hold, sr in ((model.EDGE_UP, model.HOLD_UP, 40e6), (model.EDGE_DN, model.HOLD_DN, 50e6)):
        expect = (dv - sr * tau) / sr + tau * math.log(sr * tau / 2.5e-3)
        assert model.settle_time(t, v, edge, hold) == pytest.approx(expect, rel=0.02)
    assert model.value_at(t, v, model.HOLD_UP) == pytest.approx(0.3 + dv, abs=5e-6)


def test_model_ladder_delay_each_way(tmp_path):
    """TD_UP = 5 ns and TD_DN = 2 ns shift each edge's settling by that much and no more."""
    t0, v0 = settle_waveform(tmp_path)
    t1, v1 = settle_waveform(tmp_path, TD_UP=5e-9, TD_DN=2e-9)
    for edge, hold, td in ((model.EDGE_UP, model.HOLD_UP, 5e-9), (model.EDGE_DN, model.HOLD_DN, 2e-9)):
        assert model.settle_time(t1, v1, edge, hold) - model.settle_time(t0, v0, edge, hold) == pytest.approx(td, abs=0.05e-9)


def test_model_lead_puts_the_output_ahead_while_it_slews(tmp_path):
    """LEAD_UP = 2 ns at 40 V/us: 80 mV ahead in the middle of the rise; LEAD_DN = 3 ns at 50 V/us: 150 mV
    ahead (below) in the middle of the fall; the settled levels are the same."""
    t0, v0 = settle_waveform(tmp_path)
    t1, v1 = settle_waveform(tmp_path, LEAD_UP=2e-9, LEAD_DN=3e-9)
    mid_up, mid_dn = model.EDGE_UP + 15e-9, model.EDGE_DN + 12e-9
    assert model.value_at(t1, v1, mid_up) - model.value_at(t0, v0, mid_up) == pytest.approx(0.08, abs=1e-3)
    assert model.value_at(t1, v1, mid_dn) - model.value_at(t0, v0, mid_dn) == pytest.approx(-0.15, abs=1e-3)
    assert model.value_at(t1, v1, model.HOLD_UP) == pytest.approx(model.value_at(t0, v0, model.HOLD_UP), abs=5e-6)


def test_model_second_pole_rings_as_a_two_pole_loop(tmp_path):
    """A small step without the slew limit: with P2 = GBW the closed loop is second order with damping 0.5,
    16.3 % overshoot; with P2 = 4 GBW, damping 1: none."""
    def overshoot(**params):
        done = run_model(tmp_path, "model_tb_small.sv", **params)
        assert done.returncode == 0, done.stdout + done.stderr
        found = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        return float(found["peak"]) / float(found["step"]) - 1.0
    assert overshoot(P2_UP=40e6, P2_DN=40e6) == pytest.approx(math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.005)
    assert overshoot(P2_UP=160e6, P2_DN=160e6) == pytest.approx(0.0, abs=0.002)


def test_model_kick_acts_while_the_current_rises(tmp_path):
    """KICK lifts the ladder level while the first stage's current is positive: in a loop without lag it
    speeds the rising arrival (the linear tail's time constant becomes (1 - 2 pi GBW KICK) / (2 pi GBW)); the
    falling edge, where the current is never positive, is unchanged."""
    t0, v0 = settle_waveform(tmp_path)
    t1, v1 = settle_waveform(tmp_path, KICK=1e-9)
    up, dn = (model.EDGE_UP, model.HOLD_UP), (model.EDGE_DN, model.HOLD_DN)
    assert model.settle_time(t1, v1, *up) < model.settle_time(t0, v0, *up) - 1e-9
    assert model.settle_time(t1, v1, *dn) == pytest.approx(model.settle_time(t0, v0, *dn), abs=1e-12)


def test_model_comparator_trips_at_trip_not_at_the_follower_offset(tmp_path):
    """OFFSET = +2.6 mV, TRIP = +1.6 mV, STEP = 1 mV: the comparator sees 1.6 mV at trim 0. T = 0 and +1:
    r > 0, cmp = 1; T = +2: r = 1.6 - 2 + 0.5 > 0, cmp = 1; T = +3: r = 1.6 - 3 + 0.5 < 0, cmp = 0 (on the
    follower's offset it would still be 1); the offset negated: cmp = 0; in closed loop at T = +3 the output
    is the follower's offset less 3 mV."""
    done = run_model(tmp_path, "model_tb_cal.sv", OFFSET=2.6e-3, TRIP=1.6e-3)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert [found[f"cmp_t{k}"] for k in (0, 2, 3, 4)] == ["1", "1", "0", "0"]
    assert found["cmp_neg"] == "0"              # offset -2.6 mV set by hierarchical reference, trim 0
    assert float(found["closed_err"]) == pytest.approx(-0.4e-3, abs=5e-6)
    assert found["cmp_closed"] == "0"           # cmp gated off while cal = 0


def test_model_comparator_decides_in_decide(tmp_path):
    """From the low rail, a trim change that makes r > 0 raises cmp DECIDE later (300 ns and 900 ns)."""
    for decide in (300e-9, 900e-9):
        done = run_model(tmp_path, "model_tb_decide.sv", DECIDE=decide, OFFSET=0.0, TRIP=0.0)
        assert done.returncode == 0, done.stdout + done.stderr
        found = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        assert float(found["rise_after_s"]) == pytest.approx(decide, abs=2e-9)


def test_model_stops_on_an_unset_parameter(tmp_path):
    for name in ("GBW", "TRIP", "DECIDE", "P2_UP", "KICK"):
        done = run_model(tmp_path, "model/tb_rnm_settle.sv", **{name: None})
        assert done.returncode != 0 or "unset" in done.stdout + done.stderr
        assert f"{name} unset" in done.stdout + done.stderr
