# ------------------------------------------------------------------------------
# tap_switch_tree.py    Python entry points of the tap switch tree
# ------------------------------------------------------------------------------

import re
from pathlib import Path

from .. import ROOT, layout
from . import resistor_ladder

# ---- kit limits --------------------------------------------------------------
# The least sizes are read from the Tcl file, so that both sides refuse the
# same switches.
TCL  = Path(__file__).resolve().parent / "tap_switch_tree.tcl"
GRID = 0.005
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def _tcl_limits():
    text = TCL.read_text()
    values = dict(re.findall(r"^set wb::(tree_\w+)\s+([0-9.]+)\s*$", text, re.MULTILINE))
    return float(values["tree_kit_wmin"]), float(values["tree_least_w"]), float(values["tree_kit_lmin"])


KIT_WMIN, LEAST_W, KIT_LMIN = _tcl_limits()


def _size(value, what, limits):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise ValueError(f"{what} must be a number of um, not {value!r}")
    for least, why in limits:
        if value < least - 1e-9:
            raise ValueError(f"{what} {value} um is below {why} {least} um")
    if abs(round(value / GRID) * GRID - value) > 1e-9:
        raise ValueError(f"{what} {value} um is off the 5 nm grid")
    return float(value)


def _names(values, what):
    if isinstance(values, str) or not isinstance(values, (list, tuple)):
        raise ValueError(f"{what} must be a list of port names, not {values!r}")
    for value in values:
        if not isinstance(value, str) or not NAME.match(value):
            raise ValueError(f"{what} {value!r} is not a port name")
    return list(values)


def _lines(values, prefix, depth, what):
    if values is None:
        return [f"{prefix}{k}" for k in range(depth)]
    values = _names(values, what)
    if len(values) != depth:
        raise ValueError(f"{what} names {len(values)} lines, but a tree of depth {depth} has {depth}")
    return values


def check_tree(depth, w, l, inputs, bits=None, bars=None, out="OUT", well="WELL"):
    """Check the arguments of a tree; return its inputs, bit lines and complements."""
    if isinstance(depth, bool) or not isinstance(depth, int) or depth < 1:
        raise ValueError(f"depth must be a whole number of at least 1, not {depth!r}")
    inputs = _names(inputs, "input")
    if len(inputs) != 2 ** depth:
        raise ValueError(f"a tree of depth {depth} needs exactly {2 ** depth} inputs, not {len(inputs)}")
    bits = _lines(bits, "B", depth, "bits")
    bars = _lines(bars, "BB", depth, "bars")
    _size(w, "switch width", [(KIT_WMIN, "the kit minimum"), (LEAST_W, "the drawn least width")])
    _size(l, "switch length", [(KIT_LMIN, "the kit minimum")])
    ends = _names([out, well], "output or well net")

    seen = set()
    for name in inputs + bits + bars + ends:
        if name in seen:
            raise ValueError(f"port name {name} is used twice")
        seen.add(name)
    return inputs, bits, bars


def _tcl_list(names):
    return "{" + " ".join(names) + "}"


def _prelude():
    return "".join(f"source $::env(WB_PRIMITIVES)/{name}.tcl\n"
                   for name in ("common", "guard_ring", "resistor_ladder", "tap_switch_tree"))


def tap_switch_tree(cell, depth, w, l, inputs, bits=None, bars=None, out="OUT", well="WELL",
                    root=ROOT):
    """Draw a switch tree of 2^depth inputs and write build/gds/CELL.gds."""
    if not isinstance(cell, str) or not NAME.match(cell):
        raise ValueError(f"cell {cell!r} is not a name")
    inputs, bits, bars = check_tree(depth, w, l, inputs, bits, bars, out, well)
    script = _prelude() + f"""wb::start {cell}
wb::tap_switch_tree XT {depth} {w:g} {l:g} {_tcl_list(inputs)} \\
    -bits {_tcl_list(bits)} -bars {_tcl_list(bars)} -out {out} -well {well}
wb::finish {cell}
"""
    return layout.draw_text(cell, script, root)


def check_tapped_ladder(material, units, width, length, dummies, taps, depth, w, l, bits=None,
                        bars=None, out="OUT", well="WELL", top="TOP", bottom="BOT", sub="SUB"):
    """Check a string with its tree; return the taps, bit lines and complements."""
    pairs = resistor_ladder.check_ladder(material, units, width, length, dummies, taps,
                                         top, bottom, sub)
    inputs, bits, bars = check_tree(depth, w, l, [name for name, _ in pairs], bits, bars, out, well)
    for name in bits + bars + [out, well]:
        if name in (top, bottom, sub):
            raise ValueError(f"port name {name} is used twice")
    return pairs, bits, bars


def tapped_ladder(cell, material, units, width, length, dummies, taps, depth, w, l, bits=None,
                  bars=None, out="OUT", well="WELL", top="TOP", bottom="BOT", sub="SUB", root=ROOT):
    """Draw a string of equal units with a switch tree on its taps and write its GDS.

    taps lists (name, node) in code order, exactly 2^depth of them.
    """
    if not isinstance(cell, str) or not NAME.match(cell):
        raise ValueError(f"cell {cell!r} is not a name")
    pairs, bits, bars = check_tapped_ladder(material, units, width, length, dummies, taps, depth,
                                            w, l, bits, bars, out, well, top, bottom, sub)
    tap_list = " ".join(f"{name} {index}" for name, index in pairs)
    script = _prelude() + f"""wb::start {cell}
wb::tapped_ladder RL {material} {units} {width:g} {length:g} {dummies} {{{tap_list}}} \\
    {depth} {w:g} {l:g} -bits {_tcl_list(bits)} -bars {_tcl_list(bars)} -out {out} \\
    -well {well} -top {top} -bottom {bottom} -sub {sub}
wb::finish {cell}
"""
    return layout.draw_text(cell, script, root)
