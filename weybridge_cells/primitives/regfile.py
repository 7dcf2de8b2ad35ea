# ------------------------------------------------------------------------------
# regfile.py        Python entry points of the register-file bitcell
# ------------------------------------------------------------------------------

import re
from pathlib import Path

from .. import ROOT, layout

# ---- kit limits --------------------------------------------------------------
# Least lengths from the kit's Magic generator, least finger width from the
# models (0.3 um) raised to 0.5 um, which the cell's contacts and vias need.
LMIN    = {"n": 0.45, "a": 0.45, "r": 0.45, "p": 0.40}
WMIN    = 0.50
PORTS   = (2,)
GRID    = 0.005
TCL     = Path(__file__).resolve().parent / "regfile_bitcell.tcl"
NAME    = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def _tcl_values():
    """Default sizes and plan constants, read from the Tcl file."""
    text = TCL.read_text()
    sizes = re.search(r"set wb::bitcell_sizes \{([^}]*)\}", text).group(1).split()
    plan = dict(re.findall(r"^set wb::(bc_\w+)\s+([0-9.]+)\s*$", text, re.MULTILINE))
    return ({key: float(value) for key, value in zip(sizes[0::2], sizes[1::2])},
            {key: float(value) for key, value in plan.items()})


DEFAULT_SIZES, PLAN = _tcl_values()


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise ValueError(f"{what} must be a number of um, not {value!r}")
    if abs(round(value / GRID) * GRID - value) > 1e-9:
        raise ValueError(f"{what} {value} um is off the 5 nm grid")
    return float(value)


def check_sizes(sizes=None):
    """Merge sizes over the defaults and check each against the kit limits."""
    merged = dict(DEFAULT_SIZES)
    for key, value in (sizes or {}).items():
        if key not in DEFAULT_SIZES:
            raise ValueError(f"unknown device size {key!r}; known: {', '.join(DEFAULT_SIZES)}")
        merged[key] = value
    for key in DEFAULT_SIZES:
        merged[key] = _number(merged[key], f"size {key}")
        device = key[1]
        if key[0] == "w" and merged[key] < WMIN:
            raise ValueError(f"size {key} {merged[key]} um is below the drawn least width {WMIN} um")
        if key[0] == "l" and merged[key] < LMIN[device]:
            raise ValueError(f"size {key} {merged[key]} um is below the kit minimum {LMIN[device]} um")
    return merged


def least_pitch(sizes=None):
    """Least cell width and height (um), as wb::bitcell_least_pitch works them out."""
    s = check_sizes(sizes)
    beyond = 2 * PLAN["bc_diff_beyond"]
    width = (2 * PLAN["bc_edge"] + 4 * (s["lr"] + beyond) + 2 * (s["ln"] + beyond)
             + 2 * (s["la"] + beyond) + 6 * PLAN["bc_gap"] + PLAN["bc_gap_write"])
    height = (PLAN["bc_tap_y1"] + PLAN["bc_tap_h"] + PLAN["bc_tap_to_n"]
              + max(s["wn"], s["wa"], s["wr"]) + PLAN["bc_n_to_p"] + s["wp"]
              + PLAN["bc_p_to_ntap"] + PLAN["bc_tap_h"] + PLAN["bc_well_enclose"]
              + PLAN["bc_top_margin"])
    return round(width / GRID) * GRID, round(height / GRID) * GRID


def check_bitcell(ports=2, width=None, height=None, sizes=None):
    """Check the arguments of one cell; return (width, height, sizes)."""
    if isinstance(ports, bool) or not isinstance(ports, int) or ports not in PORTS:
        raise ValueError(f"only {PORTS[0]} read ports are drawn, not {ports!r}")
    merged = check_sizes(sizes)
    least_w, least_h = least_pitch(merged)
    if width is not None:
        width = _number(width, "width")
        if width < least_w - 1e-9:
            raise ValueError(f"width {width} um is below the least pitch {least_w:.3f} um")
    if height is not None:
        height = _number(height, "height")
        if height < least_h - 1e-9:
            raise ValueError(f"height {height} um is below the least pitch {least_h:.3f} um")
    return width, height, merged


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{what} must be a whole number, not {value!r}")
    if value < 1:
        raise ValueError(f"{what} must be at least 1, not {value}")
    return value


def _options(ports, width, height, sizes):
    words = [f"-ports {ports}"]
    if width is not None:
        words.append(f"-width {width:g}")
    if height is not None:
        words.append(f"-height {height:g}")
    words += [f"-{key} {value:g}" for key, value in sizes.items()]
    return " ".join(words)


def _cell_name(cell):
    if not isinstance(cell, str) or not NAME.match(cell):
        raise ValueError(f"cell name {cell!r} is not a name")
    return cell


def regfile_bitcell(cell, ports=2, width=None, height=None, sizes=None, root=ROOT):
    """Draw one bitcell and write build/gds/CELL.gds."""
    _cell_name(cell)
    width, height, sizes = check_bitcell(ports, width, height, sizes)
    script = f"""source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/regfile_bitcell.tcl
wb::start {cell}
set bitcell [wb::regfile_bitcell 0 0 {_options(ports, width, height, sizes)}]
wb::regfile_pins [dict get $bitcell lines]
wb::finish {cell}
"""
    return layout.draw_text(cell, script, root)


def regfile_tile(cell, rows, cols, ports=2, width=None, height=None, sizes=None, root=ROOT):
    """Draw rows x cols bitcells by step and repeat and write build/gds/CELL.gds."""
    _cell_name(cell)
    _count(rows, "row count")
    _count(cols, "column count")
    width, height, sizes = check_bitcell(ports, width, height, sizes)
    script = f"""source $::env(WB_PRIMITIVES)/common.tcl
source $::env(WB_PRIMITIVES)/regfile_bitcell.tcl
wb::start {cell}
set tile [wb::regfile_array {rows} {cols} {_options(ports, width, height, sizes)}]
wb::regfile_pins [dict get $tile lines]
wb::finish {cell}
"""
    return layout.draw_text(cell, script, root)
