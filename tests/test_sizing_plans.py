# ------------------------------------------------------------------------------
# test_sizing_plans.py    Layout plans typed out from the sizing choice
# ------------------------------------------------------------------------------

import json

import pytest

from weybridge_cells.sizing import plans


def choice(**ladder):
    base = {"units": 189, "material": "rhigh", "unit_w_um": 0.5, "unit_l_um": 4.9,
            "feedback_tap": 72, "trim_taps": list(range(118, 182))}
    base.update(ladder)
    return {"ladder": base,
            "resistor": {"segments": [{"material": "rhigh", "w_um": 0.5, "l_um": 5.98, "units": 1},
                                      {"material": "rppd", "w_um": 0.5, "l_um": 76.31, "units": 13}]}}


def write(tmp_path, data):
    path = tmp_path / "choice.json"
    path.write_text(json.dumps(data))
    return path


def test_plans_follow_the_choice(tmp_path):
    data = plans.load(write(tmp_path, choice()), None)
    ladder = plans.ladder_plan(data)
    assert "set ladder_units     189" in ladder
    assert "set ladder_fb        72" in ladder
    assert "set ladder_trim0     118" in ladder
    resistor = plans.resistor_plan(data)
    assert "{{rppd 13 0.5 76.31} {rhigh 1 0.5 5.98}}" in resistor


@pytest.mark.parametrize("ladder", [
    {"trim_taps": list(range(118, 181))},
    {"trim_taps": list(range(118, 181)) + [183]},
    {"feedback_tap": 118},
    {"feedback_tap": 0},
    {"units": 181},
])
def test_bad_ladder_raises(tmp_path, ladder):
    with pytest.raises(ValueError):
        plans.load(write(tmp_path, choice(**ladder)), None)


def test_missing_or_garbled_choice_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plans.load(tmp_path / "absent.json", None)
    path = tmp_path / "garbled.json"
    path.write_text("{ladder")
    with pytest.raises(ValueError):
        plans.load(path, None)
    data = choice()
    data["resistor"]["segments"] = []
    with pytest.raises(ValueError):
        plans.load(write(tmp_path, data), None)


def test_ladder_choice_replaces_the_string(tmp_path):
    string = {"ladder": dict(choice()["ladder"], units=168, feedback_tap=64,
                             trim_taps=list(range(101, 165)), unit_l_um=5.53),
              "tree": {"switch_w_um": 1.0, "switch_l_um": 0.45}}
    path = tmp_path / "ladder.json"
    path.write_text(json.dumps(string))
    data = plans.load(write(tmp_path, choice()), path)
    ladder = plans.ladder_plan(data)
    assert "set ladder_units     168" in ladder
    assert "set ladder_trim0     101" in ladder
    assert "set ladder_length    5.53" in ladder
    tree = plans.tree_plan(data)
    assert "set switch_w        1" in tree
    assert "set switch_l        0.45" in tree


def test_missing_ladder_choice_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plans.load(write(tmp_path, choice()), tmp_path / "absent.json")
