# ------------------------------------------------------------------------------
# test_core_startup.py    Start-up hand checks at their limits
# ------------------------------------------------------------------------------

import math

import pytest

from weybridge_cells.sizing import startup


# ---- I1 strength ratio -------------------------------------------------------
def test_strength_ratio_in_both_orders():
    assert startup.strength_ratio(8e-9, 1e-9) == pytest.approx(8.0)
    assert startup.strength_ratio(1e-9, 8e-9) == pytest.approx(0.125)


@pytest.mark.parametrize("nmos, pmos", [(0.0, 1e-9), (1e-9, 0.0), (-1e-9, 1e-9),
                                        (float("nan"), 1e-9), (1e-9, float("nan"))])
def test_strength_ratio_rejects_non_positive(nmos, pmos):
    with pytest.raises(ValueError):
        startup.strength_ratio(nmos, pmos)


def test_strength_ratio_rejects_text():
    with pytest.raises(TypeError):
        startup.strength_ratio("8e-9", 1e-9)


# ---- trip point --------------------------------------------------------------
def test_trip_point_thresholds_in_both_orders():
    assert startup.trip_point(3.3, 0.5, 0.9, 1.0) == pytest.approx(1.45)
    assert startup.trip_point(3.3, 0.9, 0.5, 1.0) == pytest.approx(1.85)


def test_trip_point_falls_as_nmos_grows():
    points = [startup.trip_point(3.0, 0.7, 0.8, ratio) for ratio in (1.0, 6.0, 8.0, 10.0)]
    assert points == sorted(points, reverse=True)
    assert points[2] == pytest.approx((3.0 - 0.8 + math.sqrt(8.0) * 0.7) / (1.0 + math.sqrt(8.0)))


def test_trip_point_just_past_supply_limit():
    assert startup.trip_point(1.5001, 0.7, 0.8, 8.0) > 0.7
    with pytest.raises(ValueError):
        startup.trip_point(1.5, 0.7, 0.8, 8.0)


@pytest.mark.parametrize("args", [(3.3, 0.7, 0.8, 0.0), (3.3, 0.7, 0.8, -8.0),
                                  (3.3, 0.7, 0.8, float("nan")), (float("inf"), 0.7, 0.8, 8.0),
                                  (3.3, float("nan"), 0.8, 8.0)])
def test_trip_point_rejects_bad_values(args):
    with pytest.raises(ValueError):
        startup.trip_point(*args)


# ---- static current of I1 ----------------------------------------------------
def test_i1_budget_edge():
    assert startup.check_i1(startup.I1_BUDGET)
    assert not startup.check_i1(startup.I1_BUDGET * (1.0 + 1e-9))
    assert startup.check_i1(0.0)


def test_i1_budget_argument_order():
    assert startup.check_i1(0.05e-6, budget=0.1e-6)
    assert not startup.check_i1(0.1e-6, budget=0.05e-6)


@pytest.mark.parametrize("value", [float("inf"), float("nan"), -1e-12])
def test_i1_rejects_bad_currents(value):
    with pytest.raises(ValueError):
        startup.check_i1(value)


def test_i1_rejects_text():
    with pytest.raises(TypeError):
        startup.check_i1("0.1e-6")


# ---- injector off in normal operation ----------------------------------------
def test_injector_share_edge():
    assert startup.check_injector(2.8e-9, 2.8e-6)
    assert not startup.check_injector(2.8e-9 * (1.0 + 1e-6), 2.8e-6)
    assert startup.check_injector(-2.8e-9, 2.8e-6)
    assert not startup.check_injector(-2.81e-9, 2.8e-6)


def test_injector_currents_in_both_orders():
    assert startup.check_injector(4e-12, 2.8e-6)
    assert not startup.check_injector(2.8e-6, 4e-12)


@pytest.mark.parametrize("current, diode", [(1e-12, 0.0), (1e-12, -2.8e-6),
                                            (float("nan"), 2.8e-6), (1e-12, float("inf"))])
def test_injector_rejects_bad_values(current, diode):
    with pytest.raises(ValueError):
        startup.check_injector(current, diode)


# ---- device table ------------------------------------------------------------
def test_device_lookup():
    injector = startup.device("MPI")
    assert (injector.kind, injector.d, injector.g, injector.s) == ("pmos", "INJ", "i2", "VDDA")
    with pytest.raises(KeyError):
        startup.device("MPX")
