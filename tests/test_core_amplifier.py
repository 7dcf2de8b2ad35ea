# ------------------------------------------------------------------------------
# test_core_amplifier.py    Hand analysis of A1 and the start-up
# ------------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from weybridge_cells.sizing import amplifier, startup
from weybridge_cells.sizing.devices import Mos

ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


# ---- device table ------------------------------------------------------------
def test_mos_below_limits_raises():
    with pytest.raises(ValueError):
        Mos("M", "nmos", 0.4, 1.0, "d", "g", "s", "b")
    with pytest.raises(ValueError):
        Mos("M", "nmos", 0.5, 0.44, "d", "g", "s", "b")
    with pytest.raises(ValueError):
        Mos("M", "bjt", 0.5, 1.0, "d", "g", "s", "b")


def test_mos_stack_expands_in_series():
    rows = Mos("M", "pmos", 0.5, 5.0, "d", "g", "s", "b", series=3).instances()
    assert [row[1] for row in rows] == ["d", "M_s1", "M_s2"]
    assert [row[3] for row in rows] == ["M_s1", "M_s2", "s"]


# ---- arithmetic --------------------------------------------------------------
def test_feedback_factor_sign_and_limits():
    assert amplifier.feedback_factor(2.625, 525e3, 13e3) == pytest.approx(0.381 - 0.0242, abs=1e-3)
    with pytest.raises(ValueError):
        amplifier.feedback_factor(1.0, 525e3, 13e3)
    with pytest.raises(ValueError):
        amplifier.feedback_factor(2.625, -1.0, 13e3)


def test_two_stage_loop_matches_single_pole_estimate():
    loop = amplifier.two_stage_loop(3e-6, 1e9, 50e-6, 4e5, 0.5e-12, 20e-15, 0.2e-12, 0.357)
    assert loop.unity_hz == pytest.approx(0.357 * 3e-6 / 0.5e-12 / 2 / math.pi, rel=0.05)
    assert 60.0 < loop.pm_deg < 95.0


def test_two_stage_loop_rejects_bad_input():
    with pytest.raises(ValueError):
        amplifier.two_stage_loop(3e-6, 1e9, 50e-6, 4e5, 0.0, 20e-15, 0.2e-12, 0.357)
    with pytest.raises(ValueError):
        amplifier.two_stage_loop(float("nan"), 1e9, 50e-6, 4e5, 0.5e-12, 20e-15, 0.2e-12, 0.357)


def single_pole(pm_target):
    """Integrator and one pole, placed so that the margin at unity is pm_target."""
    frequency = np.logspace(0, 9, 4000)
    unity = 1e5
    pole = unity / math.tan(math.radians(90.0 - pm_target))
    scale = unity * math.sqrt(1.0 + (unity / pole) ** 2)
    s = 1j * frequency
    return frequency, scale / s / (1 + s / pole)


def test_phase_margin_of_known_loop():
    frequency, gain = single_pole(60.0)
    pm, unity = amplifier.phase_margin(frequency, gain)
    assert pm == pytest.approx(60.0, abs=0.2)


def test_phase_margin_just_past_the_limit():
    frequency, gain = single_pole(59.0)
    pm, _ = amplifier.phase_margin(frequency, gain)
    assert pm < amplifier.PM_MIN


def test_phase_margin_garbled_input_raises():
    with pytest.raises(ValueError):
        amplifier.phase_margin([1.0, 2.0], [10.0, float("nan")])
    with pytest.raises(ValueError):
        amplifier.phase_margin([1.0, 2.0], [10.0, 5.0])
    with pytest.raises(ValueError):
        amplifier.phase_margin([1.0, 2.0, 3.0], [10.0, 5.0])


def test_worst_picks_in_both_orders():
    assert amplifier.worst({"a": 61.0, "b": 75.0}) == ("a", 61.0)
    assert amplifier.worst({"b": 75.0, "a": 61.0}) == ("a", 61.0)
    assert amplifier.worst({"a": 0.08, "b": 0.11}, lower_is_worse=False) == ("b", 0.11)
    assert amplifier.worst({"b": 0.11, "a": 0.08}, lower_is_worse=False) == ("b", 0.11)
    with pytest.raises(ValueError):
        amplifier.worst({})
    with pytest.raises(ValueError):
        amplifier.worst({"a": float("nan")})


def test_pelgrom_sigma():
    assert amplifier.pelgrom_sigma("pmos", 2.0, 2.0, 4) == pytest.approx(0.0045 / 4.0)
    with pytest.raises(ValueError):
        amplifier.pelgrom_sigma("pmos", 0.0, 2.0, 4)


# ---- start-up arithmetic -----------------------------------------------------
def test_i1_budget_edges():
    assert startup.check_i1(0.1e-6)
    assert not startup.check_i1(0.1001e-6)
    with pytest.raises(ValueError):
        startup.check_i1(float("nan"))
    with pytest.raises(ValueError):
        startup.check_i1(-1e-9)


def test_injector_off_edges():
    assert startup.check_injector(2.8e-9, 2.8e-6)
    assert not startup.check_injector(2.9e-9, 2.8e-6)
    with pytest.raises(ValueError):
        startup.check_injector(1e-9, 0.0)


def test_trip_point_falls_with_stronger_nmos():
    balanced = startup.trip_point(3.3, 0.7, 0.7, 1.0)
    assert balanced == pytest.approx(1.65)
    assert startup.trip_point(3.3, 0.7, 0.7, 8.0) < balanced
    with pytest.raises(ValueError):
        startup.trip_point(1.0, 0.7, 0.7, 8.0)


# ---- hand figures against the schematic --------------------------------------
@ngspice
@pytest.mark.ngspice
def test_tt_loop_hand_against_simulation(tmp_path):
    corner = amplifier.CORNER["tt"]
    values = amplifier.operating_point(corner, tmp_path / "op")
    hand = amplifier.hand_loop(corner, values)
    frequency, gain = amplifier.loop_gain_ac(corner, tmp_path / "ac")
    pm, unity = amplifier.phase_margin(frequency, gain)
    assert hand["loop"].unity_hz == pytest.approx(unity, rel=0.3)
    assert pm >= amplifier.PM_MIN
    assert hand["loop"].pm_deg == pytest.approx(pm, abs=15.0)
    branches = amplifier.branch_currents(values)
    assert branches["diode"] == pytest.approx(2.80e-6, rel=0.02)
    assert 0.5e-6 < branches["a1"] < 1.5e-6
    assert startup.check_injector(values["i(vdi)"] - values["i(vr)"], values["i(vdi)"])
