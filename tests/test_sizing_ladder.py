# ------------------------------------------------------------------------------
# test_sizing_ladder.py  Trim window and switch tree arithmetic
# ------------------------------------------------------------------------------

import math

import pytest

from weybridge_cells.sizing import ladder
from weybridge_cells.sizing.spice import OutputError


# ---- bench figures -----------------------------------------------------------
def test_figure_read():
    assert ladder.read_figure("pm_deg = 77\nvref_cal_v = 2.3762\n") == pytest.approx(2.3762)


@pytest.mark.parametrize("text", ["", "vref_cal_v = 2.37l\n", "vref_cal_v = 2.3\nvref_cal_v = 2.4\n",
                                  "vref_cal_v = nan\n", "vref_cal_v = -1\n"])
def test_bad_figure_fails(text):
    with pytest.raises(OutputError):
        ladder.read_figure(text)


def test_samples_in_order():
    values = {f"tt_sample_{k}": 2.0 + 0.01 * k for k in range(1, 41)}
    values["tt"] = 9.0
    samples = ladder.sample_values(values)
    assert samples[0] == pytest.approx(2.01) and samples[-1] == pytest.approx(2.40)


def test_missing_sample_fails():
    values = {f"tt_sample_{k}": 2.0 for k in range(1, 40)}
    with pytest.raises(OutputError):
        ladder.sample_values(values)


def test_sigma_relative():
    assert ladder.relative_sigma([0.99, 1.01]) == pytest.approx(0.01 * math.sqrt(2), rel=1e-9)


def test_store_without_runs_fails(tmp_path):
    with pytest.raises(OutputError):
        ladder.collect("corners", runs=tmp_path / "none", store=tmp_path / "store")


def test_store_with_a_failed_run_fails(tmp_path):
    runs = tmp_path / "runs"
    (runs / "tt").mkdir(parents=True)
    (runs / "tt" / "run.log").write_text("vref_cal_v = 2.3762\n")
    (runs / "ss_cold").mkdir()
    (runs / "ss_cold" / "run.log").write_text("Error: no convergence\n")
    with pytest.raises(OutputError):
        ladder.collect("corners", runs=runs, store=tmp_path / "store")


# ---- window ------------------------------------------------------------------
def test_code_is_nearest_tap():
    # 1.700 V of a 2.4 V string of 168 units is tap 119.0
    assert ladder.code_for(1.700, 2.4, 168, 100) == 19
    assert ladder.code_for(1.700, 2.4 * 119.0 / 119.6, 168, 100) == 20


def test_window_keeps_margin():
    window = ladder.place_window(168, 2.712, 2.0685)
    assert window is not None
    assert window.feedback_tap == 64
    assert window.margin >= ladder.CODE_MARGIN
    low = ladder.code_for(ladder.SET_LOW, 2.712, 168, window.first_tap)
    high = ladder.code_for(ladder.SET_HIGH, 2.0685, 168, window.first_tap)
    assert (low, high) == (window.code_low, window.code_high)


def test_window_just_too_wide_fails():
    # The low end sits on tap 105; codes 2..61 then reach tap 164, so the high
    # end may round onto it (164.4) but not onto tap 165 (164.6).
    units = 168
    high = ladder.SET_LOW * units / 105.0
    assert ladder.place_window(units, high, ladder.SET_HIGH * units / 164.4) is not None
    assert ladder.place_window(units, high, ladder.SET_HIGH * units / 164.6) is None


def test_old_string_has_no_room_on_the_measured_spread():
    assert ladder.place_window(189, 2.712, 2.0685) is None


def test_longest_string_is_chosen():
    window = ladder.choose_window(2.712, 2.0685)
    assert window.units % 21 == 0
    assert ladder.place_window(window.units + 21, 2.712, 2.0685) is None


def test_no_string_fails():
    with pytest.raises(ValueError):
        ladder.choose_window(4.0, 1.0)


def test_inexact_gain_fails():
    with pytest.raises(ValueError):
        ladder.place_window(170, 2.7, 2.1)


def test_budget_total_with_half_step():
    assert ladder.budget_total(0.41) == pytest.approx(1.42)
    with pytest.raises(ValueError):
        ladder.budget_total(float("nan"))


def test_unit_length_keeps_resistance():
    offset, slope = 1500.0, 2700.0
    length = ladder.unit_length(168, offset, slope)
    old = 189 * (offset + slope * 4.9)
    assert 168 * (offset + slope * length) == pytest.approx(old, rel=2e-3)
    assert length > 4.9


# ---- tree --------------------------------------------------------------------
def test_thevenin_at_the_middle():
    assert ladder.thevenin(4e6, 84, 168) == pytest.approx(1e6)
    with pytest.raises(ValueError):
        ladder.thevenin(4e6, 168, 168)


def test_settle_of_a_bare_load():
    time, tau = ladder.settle_time(1e6, 0.0, 0.0, 1e-12, 63)
    assert tau == pytest.approx(1e-6)
    assert time == pytest.approx(1e-6 * math.log(630))


def test_settle_grows_with_the_switches():
    bare, _ = ladder.settle_time(1e6, 0.0, 0.0, 1e-12, 63)
    slow, _ = ladder.settle_time(1e6, 20e3, 5e-15, 1e-12, 63)
    assert slow > bare * 1.12


def test_settle_below_the_target_fails():
    with pytest.raises(ValueError):
        ladder.settle_time(1e6, 0.0, 0.0, 1e-12, 0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(order):
    cases = ("a", "b", "c")
    values = dict(zip(cases[::order], (2.1, 2.4, 2.6)))
    low, high = ladder.extremes(values, cases)
    assert values[low] == 2.1 and values[high] == 2.6


# ---- extracted string --------------------------------------------------------
STRING = """* extracted
.subckt ladder_string VREF GND T0 T1
X0 GND T0__p1 GND rhigh l=5u w=0.5u
R0 T0__p1 T0 10
X1 T0 T1 GND__b rhigh l=5u w=0.5u
X2 T1 VREF__q GND__b rhigh l=5u
+ w=0.5u
R1 VREF__q VREF 10
C0 T1 GND 1f
.ends
"""


LINES = {"rhigh": (1000.0, 2000.0), "rppd": (100.0, 300.0)}


def test_taps_of_an_even_string():
    ports, branches = ladder.string_network(STRING, LINES)
    volts = ladder.tap_voltages(ports, branches, taps=2)
    assert volts == pytest.approx([11010.0 / 33020.0, 22010.0 / 33020.0], rel=1e-9)


def test_shorted_unit_in_the_extract():
    text = STRING.replace("X1 T0 T1 GND__b rhigh l=5u w=0.5u", "R9 T0 T1 0.001")
    ports, branches = ladder.string_network(text, LINES)
    low, high = ladder.tap_voltages(ports, branches, taps=2)
    assert high - low == pytest.approx(0.0, abs=1e-6)


def test_bridge_of_another_material():
    text = STRING.replace("C0 T1 GND 1f", "X9 T1 T0 GND rppd l=0.5u w=0.5u")
    ports, branches = ladder.string_network(text, LINES)
    low, high = ladder.tap_voltages(ports, branches, taps=2)
    bridged = 1.0 / (1.0 / 11000.0 + 1.0 / 250.0)
    assert (high - low) / (low - 0.0) == pytest.approx(bridged / 11010.0, rel=1e-3)


def test_unknown_element_fails():
    with pytest.raises(OutputError):
        ladder.string_network(STRING.replace("C0 T1 GND 1f", "Q0 T1 GND GND npn"), LINES)


def test_missing_tap_fails():
    ports, branches = ladder.string_network(STRING, LINES)
    with pytest.raises(OutputError):
        ladder.tap_voltages(ports, branches, taps=3)


def test_truncated_subcircuit_fails():
    with pytest.raises(OutputError):
        ladder.string_network(STRING.replace(".ends", ""), LINES)


def test_run_conditions():
    deck = "* run at tt\n.lib /x/cornerRES.lib res_typ\n.temp 27\n"
    assert ladder.run_conditions(deck) == ("res_typ", 27.0)
    with pytest.raises(OutputError):
        ladder.run_conditions("* nothing\n")


def test_hand_dnl_needs_runs_at_one_corner(tmp_path):
    ladder_run, string_run = tmp_path / "ladder", tmp_path / "reference"
    ladder_run.mkdir()
    string_run.mkdir()
    (ladder_run / "run.sp").write_text(".lib /x/cornerRES.lib res_typ\n.temp 27\n")
    (string_run / "run.sp").write_text(".lib /x/cornerRES.lib res_wcs\n.temp 0\n")
    with pytest.raises(OutputError):
        ladder.dnl_against_hand(ladder_run, string_run, build=tmp_path / "build")
