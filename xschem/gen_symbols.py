#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_symbols.py    Types out the symbols of the core cells
# ------------------------------------------------------------------------------
"""Write the xschem symbols that ref_core places.

Every pin sits on the left edge, one grid step apart, in the port order of the
cell's .subckt line. The symbols are of type primitive, so a schematic that
places them references the cell by name and xschem does not write the cell's
.subckt again; signoff and the benches take each cell from its own netlist.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

# ---- geometry ----------------------------------------------------------------
PITCH     = 20
PIN_X     = -80
BODY_LEFT = -60
BODY_WIDTH = 160

# ---- cells -------------------------------------------------------------------
TAPS = [f"T{code}" for code in range(64)]
SYMBOLS = {
    "ref_amp":       ["VDDA", "GND", "INP", "INN", "OUT", "NBIAS", "X"],
    "ref_startup":   ["VDDA", "GND", "SENSE", "INJ"],
    "ref_diode":     ["MD", "GND"],
    "ref_resistor":  ["P", "M", "SUB"],
    "ladder_string": ["VREF", "GND", "FB"] + TAPS,
}


def pin_point(index):
    """Connection point of pin `index`, relative to the symbol origin."""
    return PIN_X, PITCH * index


def symbol(cell, pins):
    height = PITCH * len(pins)
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=primitive",
        'format="@name @pinlist @symname"',
        "template=\"name=x1\"",
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"B 4 {BODY_LEFT} -10 {BODY_LEFT + BODY_WIDTH} {height - 10} {{}}",
        f"T {{@symname}} {BODY_LEFT + 10} {height - 5} 0 0 0.3 0.3 {{}}",
        f"T {{@name}} {BODY_LEFT} -30 0 0 0.2 0.2 {{}}",
    ]
    for index, pin in enumerate(pins):
        x, y = pin_point(index)
        lines.append(f"L 4 {x} {y} {BODY_LEFT} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir=inout}}")
        lines.append(f"T {{{pin}}} {BODY_LEFT + 5} {y - 6} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main():
    for cell, pins in SYMBOLS.items():
        path = HERE / f"{cell}.sym"
        path.write_text(symbol(cell, pins))
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
