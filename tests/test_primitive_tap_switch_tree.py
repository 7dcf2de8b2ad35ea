# ------------------------------------------------------------------------------
# test_primitive_tap_switch_tree.py    Switch tree and tapped ladder entry points
# ------------------------------------------------------------------------------

import re

import pytest

from weybridge_cells import magic
from weybridge_cells.primitives import tap_switch_tree as tree

TAPS4 = [("T0", 2), ("T1", 5), ("T2", 8), ("T3", 11)]
GOOD_TREE = dict(depth=2, w=1.0, l=0.45, inputs=["I0", "I1", "I2", "I3"])
GOOD_LADDER = dict(material="rhigh", units=12, width=0.5, length=3.0, dummies=1, taps=TAPS4,
                   depth=2, w=1.0, l=0.45)


# ---- kit limits --------------------------------------------------------------
def test_limits_are_the_generators():
    fet = magic.pdk_root() / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-fet.tcl"
    text = fet.read_text()
    defaults = re.search(r"proc sg13g2::sg13_hv_pmos_defaults \{\} \{(.*?)\n\}", text, re.DOTALL).group(1)
    assert float(re.search(r"\blmin ([0-9.]+)", defaults).group(1)) == tree.KIT_LMIN
    assert float(re.search(r"\bwmin ([0-9.]+)", defaults).group(1)) == tree.KIT_WMIN


# ---- bad input ---------------------------------------------------------------
@pytest.mark.parametrize("change, words", [
    ({"depth": 0}, "depth must be a whole number of at least 1"),
    ({"depth": 2.0}, "depth must be a whole number"),
    ({"depth": True}, "depth must be a whole number"),
    ({"inputs": ["I0", "I1", "I2"]}, "depth 2 needs exactly 4 inputs, not 3"),
    ({"depth": 3}, "depth 3 needs exactly 8 inputs, not 4"),
    ({"inputs": "I0 I1 I2 I3"}, "list of port names"),
    ({"w": 0.1}, "switch width 0.1 um is below the kit minimum 0.15 um"),
    ({"w": 0.45}, "switch width 0.45 um is below the drawn least width 0.5 um"),
    ({"l": 0.35}, "switch length 0.35 um is below the kit minimum 0.4 um"),
    ({"l": 0.4501}, "grid"),
    ({"w": "1"}, "number"),
    ({"w": float("nan")}, "number"),
    ({"bits": ["S0"]}, "bits names 1 lines, but a tree of depth 2 has 2"),
    ({"bars": ["S0B", "S1B", "S2B"]}, "bars names 3 lines, but a tree of depth 2 has 2"),
    ({"bits": ["S0", "S0"]}, "port name S0 is used twice"),
    ({"inputs": ["I0", "I1", "I1", "I3"]}, "port name I1 is used twice"),
    ({"out": "I2"}, "port name I2 is used twice"),
    ({"well": "B1"}, "port name B1 is used twice"),
    ({"out": "2OUT"}, "not a port name"),
])
def test_bad_tree_raises_before_magic(no_magic, tmp_path, change, words):
    arguments = dict(GOOD_TREE, **change)
    with pytest.raises(ValueError, match=words):
        tree.tap_switch_tree("bad_tree", root=tmp_path, **arguments)
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("change, words", [
    ({"taps": TAPS4[:3] + [("T3", 13)]}, "tap T3 index 13 is outside 0..12"),
    ({"taps": TAPS4[:3] + [("T3", -1)]}, "outside 0..12"),
    ({"taps": TAPS4[:3]}, "depth 2 needs exactly 4 inputs, not 3"),
    ({"depth": 3}, "depth 3 needs exactly 8 inputs, not 4"),
    ({"w": 0.1}, "below the kit minimum 0.15 um"),
    ({"l": 0.3}, "switch length 0.3 um is below the kit minimum 0.4 um"),
    ({"width": 0.45}, "width 0.45 um is below the kit minimum 0.5 um"),
    ({"length": 0.4}, "length 0.4 um is below the kit minimum 0.5 um"),
    ({"material": "rsil"}, "unknown material"),
    ({"taps": TAPS4[:3] + [("T2", 11)]}, "tap name T2 is used twice"),
    ({"bits": ["T1", "B1"]}, "port name T1 is used twice"),
    ({"out": "TOP"}, "port name TOP is used twice"),
    ({"well": "SUB"}, "port name SUB is used twice"),
    ({"bars": ["BB0"]}, "bars names 1 lines, but a tree of depth 2 has 2"),
])
def test_bad_tapped_ladder_raises_before_magic(no_magic, tmp_path, change, words):
    arguments = dict(GOOD_LADDER, **change)
    with pytest.raises(ValueError, match=words):
        tree.tapped_ladder("bad_ladder", root=tmp_path, **arguments)
    assert not (tmp_path / "build").exists()


def test_default_lines():
    inputs, bits, bars = tree.check_tree(**GOOD_TREE)
    assert (bits, bars) == (["B0", "B1"], ["BB0", "BB1"])


def test_good_tapped_ladder_passes():
    pairs, bits, bars = tree.check_tapped_ladder(bits=["S0", "S1"], bars=["S0B", "S1B"], **GOOD_LADDER)
    assert pairs == TAPS4
    assert bits == ["S0", "S1"]


# ---- the Tcl procedures ------------------------------------------------------
def run_tcl(tmp_path, body):
    script = ("source $::env(WB_PRIMITIVES)/common.tcl\n"
              "source $::env(WB_PRIMITIVES)/guard_ring.tcl\n"
              "source $::env(WB_PRIMITIVES)/resistor_ladder.tcl\n"
              "source $::env(WB_PRIMITIVES)/tap_switch_tree.tcl\n"
              "wb::start tcl_case\n" + body)
    return magic.run_text(script, tmp_path, root=tmp_path)


@pytest.mark.magic
@pytest.mark.parametrize("body, words", [
    ("wb::tap_switch_tree XT 2 1.0 0.45 {I0 I1 I2}", "depth 2 needs exactly 4 inputs, not 3"),
    ("wb::tap_switch_tree XT 0 1.0 0.45 {I0}", "depth must be a whole number of at least 1"),
    ("wb::tap_switch_tree XT 2 0.1 0.45 {I0 I1 I2 I3}", "switch width 0.1 um is below the kit minimum"),
    ("wb::tap_switch_tree XT 2 0.4 0.45 {I0 I1 I2 I3}", "below the drawn least width"),
    ("wb::tap_switch_tree XT 2 1.0 0.35 {I0 I1 I2 I3}", "switch length 0.35 um is below the kit minimum"),
    ("wb::tap_switch_tree XT 2 1.0 0.45 {I0 I1 I2 I3} -bits {S0}", "-bits names 1 lines"),
    ("wb::tap_switch_tree XT 2 1.0 0.45 {I0 I1 I2 I3} -bars {S0B S0B}", "port name S0B is used twice"),
    ("wb::tap_switch_tree XT 2 1.0 0.45 {I0 I1 I2 I3} -out I3", "port name I3 is used twice"),
    ("wb::tap_switch_tree XT 2 1.0 0.45 {I0 I1 I2 I3} -colour red", "unknown option -colour"),
    ("wb::tapped_ladder RL rhigh 12 0.5 3.0 1 {T0 2 T1 5 T2 8 T3 13} 2 1.0 0.45",
     "tap T3 at node 13 is outside the string"),
    ("wb::tapped_ladder RL rhigh 12 0.5 3.0 1 {T0 2 T1 5 T2 8} 2 1.0 0.45",
     "depth 2 needs exactly 4 inputs, not 3"),
    ("wb::tapped_ladder RL rhigh 12 0.4 3.0 1 {T0 2 T1 5 T2 8 T3 11} 2 1.0 0.45",
     "width must be at least 0.5"),
    ("wb::tapped_ladder RL rhigh 12 0.5 3.0 1 {T0 2 T1 5 T2 8 T3 11} 2 1.0 0.45 -out TOP",
     "port name TOP is used twice"),
])
def test_tcl_procedures_refuse_bad_input(tmp_path, body, words):
    with pytest.raises(magic.MagicError, match=words):
        run_tcl(tmp_path, body + "\n")


# ---- builds ------------------------------------------------------------------
def labels(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    found = {}
    for index in layout.layer_indexes():
        for shape in layout.top_cell().each_shape(index):
            if shape.is_text():
                found[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


@pytest.mark.magic
def test_tree_builds_with_inputs_in_code_order(tmp_path):
    inputs = [f"I{code}" for code in range(8)]
    gds = tree.tap_switch_tree("t_tree", 3, 0.5, 0.4, inputs, bits=["S0", "S1", "S2"], out="Y",
                               root=tmp_path)
    found = labels(gds)
    assert set(inputs + ["S0", "S1", "S2", "BB0", "BB1", "BB2", "Y", "WELL"]) <= set(found)
    xs = [found[name][0] for name in inputs]
    assert xs == sorted(xs) and len(set(xs)) == 8
    assert len({found[name][1] for name in inputs}) == 1
    assert found["Y"][1] > max(found[name][1] for name in inputs + ["S0", "S1", "S2"])


@pytest.mark.magic
def test_tapped_ladder_builds_with_taps_at_both_ends(tmp_path):
    gds = tree.tapped_ladder("t_tapped", "rppd", 6, 0.5, 1.0, 1, [("A", 0), ("B", 1), ("C", 5), ("D", 6)],
                             2, 1.0, 0.5, top="HI", bottom="LO", sub="GND", root=tmp_path)
    found = labels(gds)
    assert {"A", "B", "C", "D", "HI", "LO", "GND", "OUT", "WELL", "B0", "BB1"} <= set(found)
