# ------------------------------------------------------------------------------
# test_sizing_budget.py  Set-point error budget from a VSET curve
# ------------------------------------------------------------------------------

import math

import pytest

from weybridge_cells.sizing import budget

TEMPERATURES = [0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 90, 100]
OTHER_TERMS = budget.TRIM_PCT + budget.OFFSET_PCT + budget.SUPPLY_PCT + budget.STRING_PCT


def curve_with_departure(pct, at=100, vset=1.9):
    values = [vset] * len(TEMPERATURES)
    values[TEMPERATURES.index(at)] = vset * (1.0 + pct / 100.0)
    return list(TEMPERATURES), values


# ---- limit -------------------------------------------------------------------

def test_just_past_the_limit_fails():
    result = budget.evaluate(*curve_with_departure(1.5 - OTHER_TERMS + 0.01))
    assert result.total_pct == pytest.approx(1.51, abs=1e-9)
    assert not result.passed


def test_just_inside_the_limit_passes():
    result = budget.evaluate(*curve_with_departure(1.5 - OTHER_TERMS - 0.01))
    assert result.total_pct == pytest.approx(1.49, abs=1e-9)
    assert result.passed


def test_terms_add_linearly():
    result = budget.evaluate(*curve_with_departure(0.5), trim_pct=0.2, offset_pct=0.1,
                             supply_pct=0.05, string_pct=0.05)
    assert result.total_pct == pytest.approx(0.9)
    assert result.trim_pct == 0.2 and result.offset_pct == 0.1


# ---- worst point -------------------------------------------------------------

@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_worst_found_in_either_order(order):
    temperatures = list(TEMPERATURES)
    values = [1.9] * len(temperatures)
    values[temperatures.index(0)] = 1.9 * 1.005
    values[temperatures.index(100)] = 1.9 * (1 - 0.007)
    if order == "descending":
        temperatures, values = temperatures[::-1], values[::-1]
    result = budget.evaluate(temperatures, values)
    assert result.drift_pct == pytest.approx(0.7)
    assert result.worst_temperature == 100
    mean = sum(values) / len(values)
    assert result.peak_to_peak_pct == pytest.approx(1.9 * 0.012 / mean * 100)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_worst_found_with_larger_departure_cold(order):
    temperatures = list(TEMPERATURES)
    values = [1.9] * len(temperatures)
    values[temperatures.index(0)] = 1.9 * 1.009
    values[temperatures.index(100)] = 1.9 * (1 - 0.004)
    if order == "descending":
        temperatures, values = temperatures[::-1], values[::-1]
    result = budget.evaluate(temperatures, values)
    assert result.drift_pct == pytest.approx(0.9)
    assert result.worst_temperature == 0


def test_shuffled_order():
    temperatures = [50, 27, 100, 0, 80]
    values = [1.90, 1.91, 1.88, 1.92, 1.89]
    result = budget.evaluate(temperatures, values)
    assert result.worst_temperature == 100
    assert result.drift_pct == pytest.approx(0.03 / 1.91 * 100)
    assert result.peak_to_peak_pct == pytest.approx(0.04 / 1.90 * 100)


def test_flat_curve():
    result = budget.evaluate([0, 27, 100], [1.9, 1.9, 1.9])
    assert result.drift_pct == 0.0 and result.peak_to_peak_pct == 0.0
    assert result.total_pct == pytest.approx(OTHER_TERMS)


# ---- bad curves --------------------------------------------------------------

@pytest.mark.parametrize("temperatures, values", [
    ([0, 50, 100], [1.9, 1.9, 1.9]),
    ([0, 27, 100], [1.9, math.nan, 1.9]),
    ([0, 27, math.nan], [1.9, 1.9, 1.9]),
    ([0, 27, 100], [1.9, 0.0, 1.9]),
    ([0, 27, 100], [1.9, -1.9, 1.9]),
    ([0, 27, 100], [1.9, 1.9]),
    ([27], [1.9]),
    ([], []),
    ([0, 27, 27, 100], [1.9, 1.9, 1.91, 1.9]),
    ([0, 27, 100], [1.9, "x", 1.9]),
    (None, [1.9, 1.9]),
    ([[0, 27]], [[1.9, 1.9]]),
    ([0, 27, 100], [1.9, math.inf, 1.9]),
])
def test_garbled_curve_raises(temperatures, values):
    with pytest.raises(ValueError):
        budget.evaluate(temperatures, values)


def test_negative_term_raises():
    with pytest.raises(ValueError):
        budget.evaluate(*curve_with_departure(0.1), trim_pct=-0.1)
