# ------------------------------------------------------------------------------
# resistor_ladder.py    Python entry point of the resistor string
# ------------------------------------------------------------------------------

import re

from .. import ROOT, layout

# ---- kit limits --------------------------------------------------------------
# Least width and length from the kit's Magic generator defaults
MATERIALS = ("rhigh", "rppd")
MIN_SIZE  = 0.50
GRID      = 0.005
NAME      = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def _count(value, what, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{what} must be a whole number, not {value!r}")
    if value < least:
        raise ValueError(f"{what} must be at least {least}, not {value}")
    return value


def _size(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise ValueError(f"{what} must be a number of um, not {value!r}")
    if value < MIN_SIZE:
        raise ValueError(f"{what} {value} um is below the kit minimum {MIN_SIZE} um")
    if abs(round(value / GRID) * GRID - value) > 1e-9:
        raise ValueError(f"{what} {value} um is off the 5 nm grid")
    return float(value)


def _name(value, what):
    if not isinstance(value, str) or not NAME.match(value):
        raise ValueError(f"{what} {value!r} is not a port name")
    return value


def _tap_pairs(taps):
    if isinstance(taps, dict):
        return list(taps.items())
    pairs = []
    for entry in taps:
        if not isinstance(entry, (tuple, list)) or len(entry) != 2:
            raise ValueError(f"tap {entry!r} must be a (name, index) pair")
        pairs.append(tuple(entry))
    return pairs


def check_ladder(material, units, width, length, dummies=1, taps=(),
                 top="TOP", bottom="BOT", sub="SUB"):
    """Check the arguments of a string; return its taps as (name, index) pairs."""
    if material not in MATERIALS:
        raise ValueError(f"unknown material {material!r}; known: {', '.join(MATERIALS)}")
    _count(units, "unit count", 1)
    _count(dummies, "dummy count", 0)
    _size(width, "width")
    _size(length, "length")
    _name(top, "top end")
    _name(bottom, "bottom end")
    _name(sub, "substrate net")
    if top == bottom:
        raise ValueError(f"both ends are named {top}")

    pairs = _tap_pairs(taps)
    used = {top, bottom, sub}
    for name, index in pairs:
        _name(name, "tap")
        if name in used:
            raise ValueError(f"tap name {name} is used twice")
        used.add(name)
        if isinstance(index, bool) or not isinstance(index, int):
            raise ValueError(f"tap {name} index must be a whole number, not {index!r}")
        if not 0 <= index <= units:
            raise ValueError(f"tap {name} index {index} is outside 0..{units}")
    return pairs


def resistor_ladder(cell, material, units, width, length, dummies=1, taps=(),
                    top="TOP", bottom="BOT", sub="SUB", root=ROOT):
    """Draw a string of equal resistor units and write build/gds/CELL.gds.

    taps maps port names to node indices, counted in units from the bottom end.
    """
    _name(cell, "cell")
    pairs = check_ladder(material, units, width, length, dummies, taps, top, bottom, sub)
    tap_list = " ".join(f"{name} {index}" for name, index in pairs)
    script = f"""source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/resistor_ladder.tcl
wb::start {cell}
wb::resistor_ladder R {material} {units} {width:g} {length:g} {dummies} {{{tap_list}}} \\
    -top {top} -bottom {bottom} -sub {sub}
wb::finish {cell}
"""
    return layout.draw_text(cell, script, root)
