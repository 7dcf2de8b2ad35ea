# ------------------------------------------------------------------------------
# layout.py         Build cell layouts from their Magic Tcl scripts
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import ROOT, magic
from .primitives import gds_post, markers


def draw(cell, script, root=ROOT):
    """Run one Magic script that ends in wb::finish CELL, then mend the GDS."""
    gds = Path(root) / "build" / "gds" / f"{cell}.gds"
    gds.unlink(missing_ok=True)
    magic.run_script(script, Path(root) / "build" / "magic" / cell, root=root)
    if not gds.is_file():
        raise magic.MagicError(f"{Path(script).name} wrote no {gds}")
    gds_post.finish(gds)
    markers.add(gds)
    return gds


def draw_text(cell, text, root=ROOT):
    folder = Path(root) / "build" / "magic" / cell
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{cell}_script.tcl"
    script.write_text(text)
    return draw(cell, script, root)


def build(cell, root=ROOT):
    script = Path(root) / "layout" / f"{cell}.tcl"
    if not script.is_file():
        raise magic.MagicError(f"no layout script {script}")
    return draw(cell, script, root)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build cell layouts with Magic")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    for cell in args.cells:
        path = build(cell)
        print(f"layout {cell}: {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
