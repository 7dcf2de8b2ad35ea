# ------------------------------------------------------------------------------
# test_sizing_reference.py  Reference sizing arithmetic, parsing and choice
# ------------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from weybridge_cells import ROOT
from weybridge_cells.sizing import reference as ref
from weybridge_cells.sizing import spice

CASES = Path(__file__).parent / "cases"
CHOICE = ROOT / "weybridge_cells" / "sizing" / "reference_choice.json"
VECTORS = ["v(vc0)", "i(vc0)"]


# ---- drift -------------------------------------------------------------------

def test_drift_of_a_known_curve():
    assert ref.drift_pct([2.0, 2.02, 1.98]) == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[2.0], [], [2.0, math.nan], [2.0, -1.0], [0.0, 2.0],
                                    [[2.0, 2.0]]])
def test_drift_of_a_bad_curve_raises(values):
    with pytest.raises(ValueError):
        ref.drift_pct(values)


@pytest.mark.parametrize("first", ["a", "b"])
def test_worst_corner_in_either_order(first):
    curves = {"a": [2.0, 2.01, 2.0], "b": [2.0, 2.03, 2.0]}
    if first == "b":
        curves = dict(reversed(list(curves.items())))
    drift, corner = ref.worst_drift(curves)
    assert corner == "b"
    assert drift == pytest.approx(0.03 / (6.03 / 3) * 100)


def test_worst_corner_of_nothing_raises():
    with pytest.raises(ValueError):
        ref.worst_drift({})


# ---- ngspice output ----------------------------------------------------------

def good_table():
    return (CASES / "sizing_wrdata_good.txt").read_text()


def test_parse_good_output():
    table = ref.parse_table(good_table(), VECTORS, rows=11)
    assert np.allclose(table["scale"], range(0, 101, 10))
    assert table["v(vc0)"][0] == pytest.approx(2.155812)
    assert table["i(vc0)"][-1] == pytest.approx(2.7e-6)


@pytest.mark.parametrize("name", ["sizing_wrdata_truncated.txt", "sizing_wrdata_garbled.txt",
                                  "sizing_wrdata_nan.txt", "sizing_wrdata_header.txt"])
def test_bad_output_raises(name):
    with pytest.raises(ref.OutputError):
        ref.parse_table((CASES / name).read_text(), VECTORS, rows=11)


def test_short_output_raises():
    text = "\n".join(good_table().splitlines()[:6])
    with pytest.raises(ref.OutputError):
        ref.parse_table(text, VECTORS, rows=11)


def test_cut_off_last_line_raises():
    text = good_table().rstrip()
    with pytest.raises(ref.OutputError):
        ref.parse_table(text[:-25], VECTORS, rows=11)


@pytest.mark.parametrize("text", ["", "   \n", " temp-sweep v(vc0) i(vc0)\n"])
def test_empty_output_raises(text):
    with pytest.raises(ref.OutputError):
        ref.parse_table(text, VECTORS)


def test_missing_output_file_raises(tmp_path):
    with pytest.raises(ref.OutputError):
        ref.read_tables(tmp_path, "sweep", VECTORS, rows=11)


def test_scale_mismatch_between_files_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CHUNK", 1)
    lines = good_table().splitlines()
    first = [" temp-sweep v(vc0)"] + [" ".join(line.split()[:2]) for line in lines[1:]]
    second = [" temp-sweep i(vc0)"] + [" ".join([str(float(line.split()[0]) + 1.0),
                                                 line.split()[2]]) for line in lines[1:]]
    (tmp_path / "sweep_0.txt").write_text("\n".join(first))
    (tmp_path / "sweep_1.txt").write_text("\n".join(second))
    with pytest.raises(ref.OutputError):
        ref.read_tables(tmp_path, "sweep", VECTORS, rows=11)


# ---- ladder plan -------------------------------------------------------------

@pytest.mark.parametrize("vref", [2.30, 2.40, 2.55, 2.70])
def test_ladder_covers_the_window(vref):
    vgs = vref / 2.6
    units, tap = ref.choose_string(vgs, 2.6)
    vref = units / tap * vgs
    plan = ref.ladder_plan(units, tap, vref)
    first, last = plan["trim_taps"][0], plan["trim_taps"][-1]
    assert len(plan["trim_taps"]) == 64 and last - first == 63
    assert plan["gain"] == units / tap
    assert abs(plan["gain"] - 2.6) <= 0.01 * 2.6
    assert 1.14 * vref * first / units <= 1.700 + 1e-12
    assert 0.86 * vref * last / units >= 1.952 - 1e-12
    assert last < units and first > tap


def test_ladder_steps_follow_the_plan():
    vgs = 2.40 / 2.625
    units, tap = ref.choose_string(vgs, 2.625)
    plan = ref.ladder_plan(units, tap, units / tap * vgs)
    assert plan["step_pct_at_1v9"] == pytest.approx(0.65, abs=0.02)
    assert plan["step_pct_bottom"] == pytest.approx(0.83, abs=0.02)


def test_choose_string_takes_the_largest():
    vgs, gain = 0.9, 2.6
    units, tap = ref.choose_string(vgs, gain)
    low, high = ref.window_taps(units + 1, (units + 1) / round((units + 1) / gain) * vgs)
    larger_closes = 0 < low <= high
    larger_near = abs((units + 1) / round((units + 1) / gain) - gain) <= 0.01 * gain
    assert not (larger_closes and larger_near)


def test_string_that_is_too_long_raises():
    with pytest.raises(ValueError):
        ref.ladder_plan(400, 160, 2.40)


@pytest.mark.parametrize("vgs, gain", [(0.5, 2.6), (0.9, 3.5), (0.9, 2.0), (-1.0, 2.6)])
def test_impossible_string_raises(vgs, gain):
    with pytest.raises(ValueError):
        ref.choose_string(vgs, gain)


def test_window_taps_by_hand():
    low, high = ref.window_taps(200, 2.5)
    assert high == math.floor(1.700 * 200 / (1.14 * 2.5))
    assert low == math.ceil(1.952 * 200 / (0.86 * 2.5)) - 63


def test_string_unit_length_fits_the_budget():
    offset, slope = 270.0, 2048.0
    units, vref = 189, 2.30
    length = ref.string_unit_length(units, vref, offset, slope)
    current = vref / (units * (offset + slope * length))
    shorter = vref / (units * (offset + slope * (length - ref.STRING_GRID)))
    assert current <= ref.STRING_BUDGET
    assert shorter > ref.STRING_MARGIN * ref.STRING_BUDGET
    assert round(length / ref.STRING_GRID, 6) == round(length / ref.STRING_GRID)


def test_resistor_units_hold_the_total():
    count, length = ref.units_for(1.0e6, 140.0, 507.8, 80.0)
    assert length <= 80.0
    assert count * (140.0 + 507.8 * length) == pytest.approx(1.0e6, rel=1e-4)


def test_gain_window_narrows_with_sigma():
    wide = ref.gain_window(0.9, 1.08, 0.0)
    narrow = ref.gain_window(0.9, 1.08, 0.02)
    assert wide[0] == narrow[0] and narrow[1] < wide[1]
    assert wide[0] == pytest.approx(1.952 / 0.86 * 1.005 / 0.9)


def test_device_limits_raise():
    with pytest.raises(ValueError):
        ref.Diode(0.4, 1.0, 1)
    with pytest.raises(ValueError):
        ref.Diode(0.5, 0.4, 1)
    with pytest.raises(ValueError):
        ref.Segment("rsil", 0.5, 10.0, 1)


def test_resistor_netlist_chains_units():
    resistor = ref.Resistor((ref.Segment("rhigh", 0.5, 6.0, 1), ref.Segment("rppd", 0.5, 70.0, 2)))
    lines = resistor.spice("R0", "top", "bottom")
    assert len(lines) == 3
    assert lines[0].split()[1] == "top" and lines[-1].split()[2] == "bottom"
    assert all(line.split()[3] == "0" for line in lines)
    assert [line.split()[4] for line in lines] == ["rhigh", "rppd", "rppd"]


def test_string_netlist_puts_the_tap():
    lines = ref.String(10, 4, 5.0).spice("S", "top", "tap", "sense")
    nodes = [line.split()[1:3] for line in lines[:-1]]
    assert nodes[0][1] == "sense" and nodes[-1][0] == "top"
    assert nodes[3][0] == "tap" and nodes[4][1] == "tap"


# ---- committed choice --------------------------------------------------------

def test_choice_is_consistent():
    data = json.loads(CHOICE.read_text())
    ladder = data["ladder"]
    assert "generated by python3 -m weybridge_cells.sizing.reference" in data["generated"]
    assert data["gain"] == pytest.approx(ladder["units"] / ladder["feedback_tap"], abs=1e-12)
    assert ref.GAIN_RANGE[0] <= data["gain"] <= ref.GAIN_RANGE[1]
    taps = ladder["trim_taps"]
    assert taps == list(range(ladder["first_trim_tap"], ladder["first_trim_tap"] + 64))
    plan = ref.ladder_plan(ladder["units"], ladder["feedback_tap"], data["vref_tt_27c_v"])
    assert plan["trim_taps"] == taps
    assert ladder["unit_w_um"] == 0.5 and ladder["material"] == "rhigh"
    assert ladder["string_current_ff_hot_100c_ua"] <= 1.2
    assert data["diode_current_ff_hot_100c_ua"] <= 3.0
    assert data["headroom"]["vref_plus_3sigma_v"] <= 2.75
    assert data["diode"]["w_um"] >= 0.5 and data["diode"]["l_um"] >= 0.45
    assert set(data["drift_pct"]) == {corner.name for corner in ref.CORNERS}
    assert data["worst_drift_pct"] == max(data["drift_pct"].values())
    core = ref.core_from_choice(data)
    assert core.gain == data["gain"]


def test_incomplete_choice_raises():
    data = json.loads(CHOICE.read_text())
    del data["diode"]
    with pytest.raises(ValueError):
        ref.core_from_choice(data)


# ---- ngspice -----------------------------------------------------------------

@pytest.mark.ngspice
def test_closed_loop_matches_gain_times_vgs(tmp_path):
    workers = ref.Workers(tmp_path, count=1)
    diode = ref.Diode(0.5, 1.0, 1)
    char = ref.characterise(workers, [diode])
    candidate = ref.make_candidate(char, 2.6, 0.0, 2.0e-6, diode, "probe")
    result = ref.simulate(workers, [candidate], [char.vgs(diode, 2.0e-6)],
                          corners=[ref.CORNER["tt"]])[0]
    assert result.current_room["tt"] == pytest.approx(2.0e-6, rel=0.01)
    assert result.vref_room["tt"] == pytest.approx(2.6 * char.vgs(diode, 2.0e-6), rel=0.002)
    assert not ref.collapsed(result)


@pytest.mark.ngspice
def test_failed_deck_raises(tmp_path):
    text = "* broken\n.lib cornerMOShv.lib mos_tt\nX1 a 0 nosuchmodel\n" + \
        "\n".join(ref.control([("op", "point", ["v(a)"])])) + "\n"
    with pytest.raises((ref.NgspiceError, ref.OutputError)):
        ref.run_ngspice(text, tmp_path, "broken")
        ref.read_tables(tmp_path, "point", ["v(a)"], rows=1)
