# ------------------------------------------------------------------------------
# markers.py        Matched-group texts added to a built GDS
# ------------------------------------------------------------------------------

from pathlib import Path

MARK_LAYER = (63, 0)
PREFIX = "wb_match="


def read_marks(path):
    """Read the CELL.marks file that wb::finish writes beside the GDS."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no marks file {path}")
    marks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 4 or words[0] != "match":
            raise ValueError(f"{path}:{number}: cannot read {line!r}")
        try:
            marks.append((words[1], float(words[2]), float(words[3])))
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
    return marks


def add(gds, marks_path=None):
    """Write one wb_match=NAME text for each matched group into the top cell."""
    import klayout.db as db

    gds = Path(gds)
    marks = read_marks(marks_path or gds.with_suffix(".marks"))
    if not marks:
        return 0
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells")
    layer = layout.layer(*MARK_LAYER)
    top = tops[0]
    top.shapes(layer).clear()
    for name, x, y in marks:
        top.shapes(layer).insert(db.DText(PREFIX + name, db.DTrans(db.DVector(x, y))))
    layout.write(str(gds))
    return len(marks)
