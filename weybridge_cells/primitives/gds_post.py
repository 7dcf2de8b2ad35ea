# ------------------------------------------------------------------------------
# gds_post.py       Fix-ups applied to every GDS that Magic writes
# ------------------------------------------------------------------------------

from pathlib import Path

# ---- layers ------------------------------------------------------------------
GATPOLY    = (5, 0)
NSD        = (7, 0)
PSD        = (14, 0)
ACTIV      = (1, 0)
SALBLOCK   = (28, 0)
EXTBLOCK   = (111, 0)
POLYRES    = (128, 0)
RHIGH_MARK = (5, 22)

# ---- enclosures (nm) ---------------------------------------------------------
# EXTBlock around the resistor poly, as the kit's PCell draws it
EXT_ACROSS = 200
EXT_ALONG  = 180
# EXTBlock pieces closer than EXTB.b (0.31 um) are merged
EXT_MERGE  = 160


class GdsPostError(RuntimeError):
    pass


def _region(layout, cell, layer):
    import klayout.db as db
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _drop_marks(layout):
    """Remove the rhigh marks that lie inside resistor bodies, cell by cell."""
    import klayout.db as db
    mark = layout.find_layer(*RHIGH_MARK)
    dropped = 0
    if mark is None:
        return dropped
    for cell in layout.each_cell():
        bodies = _region(layout, cell, POLYRES)
        shapes = cell.shapes(mark)
        doomed = [shape for shape in shapes.each()
                  if not db.Region(shape.polygon).inside(bodies).is_empty()]
        for shape in doomed:
            shapes.erase(shape)
        dropped += len(doomed)
    return dropped


def add_resistor_layers(layout):
    """Add EXTBlock over rppd and rhigh units, and nSD over rhigh units.

    Magic writes both resistors without EXTBlock, and rhigh without nSD. The
    resistor primitive marks every rhigh body with a small box of poly fill
    (5/22), which is removed here. Bodies already inside EXTBlock are left
    alone, so a second pass changes nothing. Returns the number of bodies and marks
    handled, zero for a GDS that needed nothing.
    """
    mended = 0
    for top in layout.top_cells():
        bodies = _region(layout, top, POLYRES).merged()
        bodies = bodies.overlapping(_region(layout, top, SALBLOCK))
        bodies = bodies.not_inside(_region(layout, top, EXTBLOCK))
        if bodies.is_empty():
            continue
        rhigh = bodies.interacting(_region(layout, top, RHIGH_MARK))

        # EXTBlock over the whole resistor poly, heads included
        poly = (_region(layout, top, GATPOLY) + _region(layout, top, POLYRES)).merged()
        poly = poly.interacting(bodies)
        extblock = poly.sized(EXT_ACROSS, EXT_ALONG).merged()
        extblock = extblock.sized(EXT_MERGE).sized(-EXT_MERGE)
        top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)

        # nSD identical to the pSD that Magic drew around the rhigh units
        if not rhigh.is_empty():
            psd = _region(layout, top, PSD).merged().interacting(rhigh)
            if not psd.interacting(_region(layout, top, ACTIV)).is_empty():
                raise GdsPostError(
                    f"{top.name}: the pSD around an rhigh unit runs into p+ diffusion, "
                    "so nSD cannot match it; keep ties 1 um from the resistor poly")
            top.shapes(layout.layer(*NSD)).insert(psd)
        mended += bodies.count()

    return mended + _drop_marks(layout)


def finish(path):
    """Mend a GDS written by Magic in place."""
    import klayout.db as db
    path = Path(path)
    layout = db.Layout()
    layout.read(str(path))
    if add_resistor_layers(layout):
        layout.write(str(path))
    return path
