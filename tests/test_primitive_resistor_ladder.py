# ------------------------------------------------------------------------------
# test_primitive_resistor_ladder.py    Resistor string entry point and GDS fix-up
# ------------------------------------------------------------------------------

import shutil

import pytest

from weybridge_cells.primitives import gds_post, resistor_ladder as ladder

GOOD = dict(material="rhigh", units=4, width=0.5, length=2.0, dummies=1)


# ---- bad input ---------------------------------------------------------------
@pytest.mark.parametrize("change, words", [
    ({"width": 0.49}, "width 0.49 um is below"),
    ({"length": 0.3}, "length 0.3 um is below"),
    ({"width": 0.5001}, "grid"),
    ({"length": "2"}, "number"),
    ({"units": 0}, "unit count must be at least 1"),
    ({"units": -3}, "unit count must be at least 1"),
    ({"units": 2.5}, "unit count must be a whole number"),
    ({"units": True}, "unit count must be a whole number"),
    ({"dummies": 1.0}, "dummy count must be a whole number"),
    ({"dummies": -1}, "dummy count must be at least 0"),
    ({"material": "rsil"}, "unknown material"),
    ({"taps": {"A": -1}}, "outside 0..4"),
    ({"taps": {"A": 5}}, "outside 0..4"),
    ({"taps": {"A": 1.0}}, "whole number"),
    ({"taps": [("A", 1), ("A", 2)]}, "tap name A is used twice"),
    ({"taps": {"TOP": 2}}, "tap name TOP is used twice"),
    ({"taps": {"2X": 2}}, "not a port name"),
    ({"top": "BOT"}, "both ends"),
])
def test_bad_input_raises_before_magic(no_magic, tmp_path, change, words):
    arguments = dict(GOOD, **change)
    with pytest.raises(ValueError, match=words):
        ladder.resistor_ladder("bad_ladder", root=tmp_path, **arguments)


def test_good_taps_pass():
    pairs = ladder.check_ladder(taps={"LOW": 0, "MID": 2, "HIGH": 4}, **GOOD)
    assert pairs == [("LOW", 0), ("MID", 2), ("HIGH", 4)]


# ---- GDS fix-up --------------------------------------------------------------
def unit(db, layout, cell, x, marked):
    """One Magic-style unit: 0.5 x 2 um body with poly heads and pSD."""
    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.Box(x + x1, y1, x + x2, y2))
    box(gds_post.POLYRES, 0, 0, 500, 2000)
    box(gds_post.SALBLOCK, -200, 0, 700, 2000)
    box(gds_post.GATPOLY, 0, -430, 500, 0)
    box(gds_post.GATPOLY, 0, 2000, 500, 2430)
    box(gds_post.PSD, -180, -610, 680, 2610)
    if marked:
        box(gds_post.RHIGH_MARK, 150, 900, 350, 1100)


def area(db, layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return 0
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged().area()


@pytest.mark.klayout
def test_fixup_rhigh_and_rppd():
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    top = layout.create_cell("pair")
    unit(db, layout, top, 0, marked=True)
    unit(db, layout, top, 5000, marked=False)
    assert gds_post.add_resistor_layers(layout) == 3

    # nSD on the marked unit only, equal to its pSD
    nsd = db.Region(top.begin_shapes_rec(layout.find_layer(*gds_post.NSD)))
    assert nsd.count() == 1
    assert nsd.bbox() == db.Box(-180, -610, 680, 2610)

    # EXTBlock on both, as the kit PCell encloses the poly
    ext = db.Region(top.begin_shapes_rec(layout.find_layer(*gds_post.EXTBLOCK))).merged()
    assert ext.count() == 2
    assert sorted(p.bbox().left for p in ext.each()) == [-200, 4800]
    assert area(db, layout, gds_post.RHIGH_MARK) == 0

    # a second pass changes nothing
    before = [area(db, layout, layer) for layer in (gds_post.NSD, gds_post.EXTBLOCK)]
    assert gds_post.add_resistor_layers(layout) == 0
    assert [area(db, layout, layer) for layer in (gds_post.NSD, gds_post.EXTBLOCK)] == before


@pytest.mark.klayout
def test_fixup_leaves_plain_gds_alone(tmp_path):
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    top = layout.create_cell("plain")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "plain.gds"
    layout.write(str(path))
    stamp = path.read_bytes()
    gds_post.finish(path)
    assert path.read_bytes() == stamp


@pytest.mark.klayout
def test_fixup_refuses_merged_tie():
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    top = layout.create_cell("tied")
    unit(db, layout, top, 0, marked=True)
    top.shapes(layout.layer(*gds_post.ACTIV)).insert(db.Box(900, 0, 1200, 2000))
    top.shapes(layout.layer(*gds_post.PSD)).insert(db.Box(600, -610, 1230, 2610))
    with pytest.raises(gds_post.GdsPostError, match="p\\+ diffusion"):
        gds_post.add_resistor_layers(layout)


# ---- Magic build -------------------------------------------------------------
@pytest.mark.magic
@pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not on PATH")
def test_build_writes_gds(tmp_path):
    db = pytest.importorskip("klayout.db")
    gds = ladder.resistor_ladder("test_ladder", "rhigh", 3, 0.5, 1.0, dummies=1,
                                 taps={"MID": 1}, root=tmp_path)
    assert gds.is_file()
    layout = db.Layout()
    layout.read(str(gds))
    texts = {shape.text.string for shape in layout.top_cell().each_shape(layout.layer(8, 25))
             if shape.is_text()}
    assert texts == {"TOP", "BOT", "MID", "SUB"}
    assert area(db, layout, gds_post.NSD) > 0
    assert area(db, layout, gds_post.EXTBLOCK) > 0
    assert area(db, layout, gds_post.RHIGH_MARK) == 0
