# ------------------------------------------------------------------------------
# test_primitive_bitcell.py    Register-file bitcell entry points and check
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from weybridge_cells import ROOT, magic, netlist
from weybridge_cells.primitives import regfile

LEAST = regfile.least_pitch()
BENCH = ROOT / "benches" / "bitcell_check.sp"

# corner: process, temperature, supply
CORNERS = {
    "tt": ("mos_tt", 27, 3.3),
    "ss": ("mos_ss", 0, 3.0),
    "ff": ("mos_ff", 100, 3.6),
}


# ---- bad input ---------------------------------------------------------------
@pytest.mark.parametrize("change, words", [
    ({"ports": 1}, "only 2 read ports"),
    ({"ports": 3}, "only 2 read ports"),
    ({"ports": "2"}, "only 2 read ports"),
    ({"ports": True}, "only 2 read ports"),
    ({"ports": 2.0}, "only 2 read ports"),
    ({"width": LEAST[0] - 0.005}, "width .* below the least pitch"),
    ({"height": LEAST[1] - 0.005}, "height .* below the least pitch"),
    ({"width": 20.0001}, "grid"),
    ({"height": "7"}, "number"),
    ({"sizes": {"ln": 0.445}}, "ln 0.445 um is below the kit minimum 0.45"),
    ({"sizes": {"la": 0.40}}, "la 0.4 um is below the kit minimum 0.45"),
    ({"sizes": {"lr": 0.30}}, "lr 0.3 um is below the kit minimum 0.45"),
    ({"sizes": {"lp": 0.395}}, "lp 0.395 um is below the kit minimum 0.4"),
    ({"sizes": {"wn": 0.495}}, "wn 0.495 um is below the drawn least width 0.5"),
    ({"sizes": {"wa": 0.29}}, "wa 0.29 um is below"),
    ({"sizes": {"wp": 0.3}}, "wp 0.3 um is below"),
    ({"sizes": {"wr": 0.5001}}, "grid"),
    ({"sizes": {"wx": 1.0}}, "unknown device size"),
    ({"sizes": {"wa": "1"}}, "number"),
    ({"sizes": {"wa": float("nan")}}, "number"),
])
def test_bad_cell_raises_before_magic(no_magic, tmp_path, change, words):
    with pytest.raises(ValueError, match=words):
        regfile.regfile_bitcell("bad_bitcell", root=tmp_path, **change)


@pytest.mark.parametrize("rows, cols, words", [
    (0, 2, "row count must be at least 1"),
    (2, 0, "column count must be at least 1"),
    (-1, 2, "row count must be at least 1"),
    (1.5, 2, "row count must be a whole number"),
    (2, "2", "column count must be a whole number"),
    (True, 2, "row count must be a whole number"),
    (None, 2, "row count must be a whole number"),
])
def test_bad_tile_raises_before_magic(no_magic, tmp_path, rows, cols, words):
    with pytest.raises(ValueError, match=words):
        regfile.regfile_tile("bad_tile", rows, cols, root=tmp_path)


def test_bad_tile_pitch_raises_before_magic(no_magic, tmp_path):
    with pytest.raises(ValueError, match="height .* below the least pitch"):
        regfile.regfile_tile("bad_tile", 2, 2, height=LEAST[1] - 0.005, root=tmp_path)
    with pytest.raises(ValueError, match="only 2 read ports"):
        regfile.regfile_tile("bad_tile", 2, 2, ports=4, root=tmp_path)


def test_bad_cell_name_raises(no_magic, tmp_path):
    with pytest.raises(ValueError, match="not a name"):
        regfile.regfile_bitcell("2 cells", root=tmp_path)


# ---- least pitch -------------------------------------------------------------
def test_least_pitch_of_the_defaults():
    assert LEAST == pytest.approx((14.44, 6.50))


def test_least_pitch_follows_the_sizes():
    width, height = regfile.least_pitch({"la": 0.55, "wa": 1.5, "wp": 0.8})
    assert width == pytest.approx(LEAST[0] + 2 * 0.10)
    assert height == pytest.approx(LEAST[1] + 0.5 + 0.3)


def test_least_pitch_itself_passes():
    assert regfile.check_bitcell(2, *LEAST)[:2] == LEAST


# ---- Magic -------------------------------------------------------------------
needs_magic = pytest.mark.skipif(shutil.which("magic") is None or "PDK_ROOT" not in os.environ,
                                 reason="magic or the kit is missing")


def top_box(gds):
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.read(str(gds))
    metal2 = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(10, 0)))
    return metal2.bbox().to_dtype(layout.dbu)


@needs_magic
@pytest.mark.magic
def test_tile_builds_on_its_pitch(tmp_path):
    width, height = LEAST[0] + 0.5, LEAST[1] + 0.25
    gds = regfile.regfile_tile("try_tile", 2, 1, width=width, height=height, root=tmp_path)
    box = top_box(gds)
    assert box.bottom == pytest.approx(0.0)
    assert box.top == pytest.approx(2 * height)
    text = gds.read_bytes()
    for port in (b"WWL_1", b"RWL0_0", b"RBL1_0", b"WBLB_0", b"VRF", b"GND"):
        assert port in text


@needs_magic
@pytest.mark.magic
@pytest.mark.parametrize("options, words", [
    ("-ports 3", "only 2 read ports are drawn, not 3"),
    (f"-width {LEAST[0] - 0.01:.3f}", "width .* is below the least pitch"),
    ("-lp 0.3", "lp 0.3 um is below the kit minimum"),
    ("-colour red", "unknown option -colour"),
])
def test_tcl_procedure_refuses_bad_options(tmp_path, options, words):
    script = ("source $::env(WB_PRIMITIVES)/common.tcl\n"
              "source $::env(WB_PRIMITIVES)/regfile_bitcell.tcl\n"
              "wb::start tcl_bad\n"
              f"wb::regfile_bitcell 0 0 {options}\n")
    with pytest.raises(magic.MagicError, match=words):
        magic.run_text(script, tmp_path, root=tmp_path)


# ---- write and read at schematic level ---------------------------------------
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("xschem") is None
                                   or "PDK_ROOT" not in os.environ,
                                   reason="ngspice, xschem or the kit is missing")


def run_bench(folder, corner, cell_netlist):
    process, temp, vrf = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    shutil.copy(cell_netlist, folder / "bitcell.spice")
    (folder / "corner.inc").write_text(f".lib cornerMOShv.lib {process}\n.temp {temp}\n.param vrf={vrf}\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(BENCH)], cwd=folder, env=env, capture_output=True,
                            text=True, timeout=60, stdin=subprocess.DEVNULL)
    figures = dict(re.findall(r"^BITCELL (\w+) (\S+)$", result.stdout, re.MULTILINE))
    if len(figures) < 15:
        raise AssertionError(f"bench gave {len(figures)} figures\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
    return {key: float(value) for key, value in figures.items()}


@pytest.fixture(scope="module")
def cell_netlist():
    return netlist.build("prim_bitcell_a")


@needs_ngspice
@pytest.mark.ngspice
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_write_flips_and_read_keeps(tmp_path, cell_netlist, corner):
    f = run_bench(tmp_path / corner, corner, cell_netlist)
    vdd = CORNERS[corner][2]
    assert f["vdd"] == pytest.approx(vdd)

    # writes flip the cell within a nanosecond of the word line
    assert f["q_write1"] > 0.95 * vdd and f["qb_write1"] < 0.05 * vdd
    assert f["q_write0"] < 0.05 * vdd and f["qb_write0"] > 0.95 * vdd
    assert 10e-9 < f["t_flip1"] < 11e-9
    assert 100e-9 < f["t_flip0"] < 101e-9

    # reads leave the cell within 1 % of the supply
    assert f["q_min_read1"] > 0.99 * vdd
    assert f["qb_max_read1"] < 0.01 * vdd
    assert f["q_max_read0"] < 0.01 * vdd
    assert f["q_end"] < 0.05 * vdd

    # both ports read Q
    for port in ("rbl0", "rbl1"):
        assert f[f"{port}_read1"] > 0.95 * vdd
        assert f[f"{port}_read0"] < 0.10 * vdd


@needs_ngspice
@pytest.mark.ngspice
def test_bench_without_the_cell_fails(tmp_path):
    missing = tmp_path / "none.spice"
    missing.write_text("* garbled\n.subckt other a b\n.ends\n")
    with pytest.raises(AssertionError, match="figures"):
        run_bench(tmp_path / "run", "tt", missing)
