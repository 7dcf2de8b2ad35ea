# ------------------------------------------------------------------------------
# netlist.py        SPICE netlists from the xschem schematics
# ------------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from . import ROOT


class NetlistError(RuntimeError):
    pass


def xschemrc():
    root = os.environ.get("PDK_ROOT", "")
    rc = Path(root, "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
    if not rc.is_file():
        raise NetlistError(f"no xschemrc at {rc}")
    return rc


def build(cell, root=ROOT):
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    root = Path(root)
    schematic = root / "xschem" / f"{cell}.sch"
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}")
    out = root / "build" / "netlists"
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{cell}.spice"
    netlist.unlink(missing_ok=True)

    # xschem exits 1 without a netlist when HOME has no .xschem folder.
    Path(os.environ.get("HOME", "/root"), ".xschem").mkdir(parents=True, exist_ok=True)
    library = f"append XSCHEM_LIBRARY_PATH :{root / 'xschem'}"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()),
               "--tcl", f"set top_is_subckt 1; set undo_type memory; {library}",
               "-o", str(out), str(schematic)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=300,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not netlist.is_file():
        raise NetlistError(f"xschem gave no netlist for {cell}\n{result.stdout}{result.stderr}")
    text = netlist.read_text()
    if "IS MISSING" in text:
        raise NetlistError(f"{netlist}: a symbol was not found\n{text}")
    if f".subckt {cell} " not in text and f".subckt {cell}\n" not in text:
        raise NetlistError(f"{netlist} holds no .subckt {cell}")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="Netlist xschem schematics")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    for cell in args.cells:
        path = build(cell)
        print(f"netlist {cell}: {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
