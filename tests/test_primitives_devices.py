# ------------------------------------------------------------------------------
# test_primitives_devices.py    Centroid row and guard ring entry points
# ------------------------------------------------------------------------------

import pytest

from weybridge_cells.primitives import devices

NETS = {"A": ("DA", "GA"), "B": ("DB", "GB")}


# ---- bad input ---------------------------------------------------------------
@pytest.mark.parametrize("device, w, l, words", [
    ("sg13_hv_nmos", 0.49, 1.0, "finger width"),
    ("sg13_hv_nmos", 1.0, 0.44, "length"),
    ("sg13_hv_pmos", 1.0, 0.39, "length"),
    ("nokit_nmos", 1.0, 1.0, "unknown device"),
    ("sg13_hv_nmos", 1.0, 1.0001, "grid"),
    ("sg13_hv_nmos", "1", 1.0, "number"),
])
def test_bad_device_raises(device, w, l, words):
    with pytest.raises(ValueError, match=words):
        devices.check_device(device, w, l)


def test_least_device_passes():
    assert devices.check_device("sg13_hv_nmos", 0.5, 0.45) == (0.5, 0.45)


@pytest.mark.parametrize("pattern, words", [
    ("", "non-empty"),
    ("ABBA", "dummy"),
    ("XABBX", "not centred"),
    ("XAABX", "not centred"),
    ("XXX", "no device"),
    ("XACAX", "no nets"),
    ("Xab1X", "capital"),
])
def test_bad_pattern_raises(pattern, words):
    with pytest.raises(ValueError, match=words):
        devices.check_pattern(pattern, NETS)


def test_centred_patterns_pass():
    assert devices.check_pattern("XABBAX", NETS) == ["A", "B"]
    assert devices.check_pattern("XABBAABBAX", NETS) == ["A", "B"]
    assert devices.check_pattern("XXAAAAXX", NETS) == ["A"]


def test_own_source_nets_pass():
    nets = {"A": ("DA", "G", "SA"), "B": ("DB", "G")}
    assert devices.check_pattern("XABBAX", nets) == ["A", "B"]


def test_own_source_needs_one_finger(tmp_path):
    with pytest.raises(ValueError, match="nf 1"):
        devices.centroid_pair("bad", "sg13_hv_pmos", 2.0, 1.0, "XABBAX",
                              {"A": ("DA", "G", "SA"), "B": ("DB", "G", "SB")}, "VPB", "VPB",
                              nf=2, root=tmp_path)
    assert not (tmp_path / "build").exists()


def test_off_centre_allowed_only_when_asked():
    assert devices.check_pattern("XAABX", NETS, centroid=False) == ["A", "B"]


@pytest.mark.parametrize("kind, box, words", [
    ("q", (0, 0, 5, 5), "kind"),
    ("p", (0, 0, 0.995, 5), "at least"),
    ("p", (0, 0, 5), "x1 y1 x2 y2"),
    ("n", (0, 0, 5.0001, 5), "grid"),
])
def test_bad_ring_raises(kind, box, words):
    with pytest.raises(ValueError, match=words):
        devices.check_ring(kind, box)


def test_bad_finger_count_raises(tmp_path):
    with pytest.raises(ValueError, match="nf"):
        devices.centroid_pair("bad", "sg13_hv_nmos", 1.0, 1.0, "XABBAX", NETS, "S", "GND",
                              nf=3, root=tmp_path)


def test_bad_input_stops_before_magic(tmp_path):
    with pytest.raises(ValueError):
        devices.centroid_pair("bad", "sg13_hv_nmos", 0.3, 1.0, "XAX", {"A": ("D", "G")},
                              "S", "GND", root=tmp_path)
    assert not (tmp_path / "build").exists()


# ---- builds ------------------------------------------------------------------
@pytest.mark.magic
def test_centroid_pair_builds(tmp_path):
    gds = devices.centroid_pair("t_pair", "sg13_hv_nmos", 1.0, 1.0, "XABBAX", NETS, "S", "GND",
                                root=tmp_path)
    assert gds.stat().st_size > 1000


@pytest.mark.magic
def test_single_finger_row_builds(tmp_path):
    gds = devices.centroid_pair("t_diode", "sg13_hv_nmos", 0.5, 1.0, "XXAXX", {"A": ("MD", "MD")},
                                "GND", "GND", nf=1, root=tmp_path)
    assert gds.stat().st_size > 1000


@pytest.mark.magic
def test_guard_ring_builds(tmp_path):
    gds = devices.guard_ring("t_ring", "n", (0, 0, 4, 3), root=tmp_path)
    assert gds.stat().st_size > 200


# ---- mirror ------------------------------------------------------------------
@pytest.mark.parametrize("reference, output, words", [
    (0, 2, "reference"),
    (1, 0, "output"),
    (1, 2.5, "output"),
    (True, 2, "reference"),
])
def test_bad_mirror_counts_raise(tmp_path, reference, output, words):
    with pytest.raises(ValueError, match=words):
        devices.centroid_mirror("bad", "sg13_hv_nmos", 1.0, 1.0, reference, output, root=tmp_path)
    assert not (tmp_path / "build").exists()


def test_mirror_nets_must_differ(tmp_path):
    with pytest.raises(ValueError, match="distinct"):
        devices.centroid_mirror("bad", "sg13_hv_nmos", 1.0, 1.0, 1, 2, gate="G", out="G",
                                root=tmp_path)


@pytest.mark.magic
def test_mirror_patterns_are_centred(tmp_path):
    from weybridge_cells import magic

    counts = [(1, 1), (1, 2), (1, 3), (2, 3), (1, 8), (3, 5), (2, 1)]
    script = tmp_path / "patterns.tcl"
    script.write_text(
        "source $::env(WB_PRIMITIVES)/common.tcl\n"
        "source $::env(WB_PRIMITIVES)/mirror.tcl\n"
        + "".join(f"puts \"PAT {a} {b} [wb::mirror_pattern {a} {b}]\"\n" for a, b in counts))
    output = magic.run_script(script, tmp_path, root=tmp_path)
    patterns = {}
    for line in output.splitlines():
        if line.startswith("PAT "):
            _, a, b, pattern = line.split()
            patterns[(int(a), int(b))] = pattern
    assert set(patterns) == set(counts)
    for (a, b), pattern in patterns.items():
        letters = devices.check_pattern(pattern, {"A": ("G", "G"), "B": ("OUT", "G")})
        assert letters == ["A", "B"]
        ratio = pattern.count("B") / pattern.count("A")
        assert ratio == pytest.approx(b / a), pattern


@pytest.mark.magic
def test_mirror_builds(tmp_path):
    gds = devices.centroid_mirror("t_mirror", "sg13_hv_nmos", 1.0, 1.0, 1, 2, root=tmp_path)
    assert gds.stat().st_size > 1000


# ---- capacitor ---------------------------------------------------------------
@pytest.mark.parametrize("w, l, words", [
    (1.995, 5.0, "outside"),
    (5.0, 30.005, "outside"),
    (5.0, 5.0001, "grid"),
    ("5", 5.0, "number"),
])
def test_bad_cap_raises(tmp_path, w, l, words):
    with pytest.raises(ValueError, match=words):
        devices.mim_cap("bad", w, l, root=tmp_path)
    assert not (tmp_path / "build").exists()


def test_cap_plates_must_differ(tmp_path):
    with pytest.raises(ValueError, match="distinct"):
        devices.mim_cap("bad", 5.0, 5.0, top="A", bottom="A", root=tmp_path)


@pytest.mark.magic
def test_cap_builds(tmp_path):
    gds = devices.mim_cap("t_cap", 2.0, 30.0, root=tmp_path)
    assert gds.stat().st_size > 500


# ---- stacks, blocks and joins ------------------------------------------------
def _tcl(tmp_path, body):
    from weybridge_cells import magic

    script = tmp_path / "case.tcl"
    script.write_text("source $::env(WB_PRIMITIVES)/common.tcl\n"
                      "source $::env(WB_PRIMITIVES)/guard_ring.tcl\n"
                      "source $::env(WB_PRIMITIVES)/centroid.tcl\n"
                      "wb::start case\n" + body)
    return magic.run_script(script, tmp_path, root=tmp_path)


@pytest.mark.magic
@pytest.mark.parametrize("body", [
    "wb::device_row sg13_hv_nmos 0.5 1.0 2 XAAX {A {D G}} S GND 0 0 0 1\n",
    "wb::device_row sg13_hv_nmos 0.5 1.0 1 XABX {A {D G} B {E G}} S GND 0 0 0 1\n",
    "wb::device_row sg13_hv_nmos 0.5 1.0 3 XAX {A {D G}} S GND\n",
    "wb::join_rows [list [wb::device_row sg13_hv_nmos 0.5 1.0 1 XAX {A {D G}} S GND]] {NONE} -2\n",
    "wb::device_row sg13_hv_nmos 0.5 1.0 2 XAX {A {D G T}} S GND\n",
    "wb::device_row sg13_hv_nmos 0.5 1.0 1 XAAX {A {D G T}} S GND 0 0 0 1\n",
])
def test_bad_row_calls_fail_in_magic(tmp_path, body):
    from weybridge_cells import magic

    with pytest.raises(magic.MagicError):
        _tcl(tmp_path, body)


@pytest.mark.magic
def test_own_sources_rise_to_tracks(tmp_path):
    output = _tcl(tmp_path, "set row [wb::device_row sg13_hv_pmos 2.0 1.0 1 XABCX "
                            "{A {D1 G S1} B {D2 G S2} C {D3 G}} S VPB]\n"
                            "puts \"TRACKS [dict keys [dict get $row tracks]]\"\n"
                            "puts \"BUS [dict get $row source_bus]\"\n")
    tracks = next(line for line in output.splitlines() if line.startswith("TRACKS ")).split()[1:]
    assert tracks == ["D1", "G", "S1", "D2", "S2", "D3", "VPB"]
    bus = next(line for line in output.splitlines() if line.startswith("BUS ")).split()[1:]
    assert float(bus[2]) - float(bus[0]) == pytest.approx(0.26)


@pytest.mark.magic
def test_own_source_pair_builds(tmp_path):
    gds = devices.centroid_pair("t_own", "sg13_hv_pmos", 2.0, 1.0, "XABBAX",
                                {"A": ("DA", "G", "SA"), "B": ("DB", "G", "SB")}, "VPB", "VPB",
                                nf=1, root=tmp_path)
    assert gds.stat().st_size > 1000


@pytest.mark.magic
def test_stack_and_join_draw(tmp_path):
    output = _tcl(tmp_path, "set a [wb::device_row sg13_hv_nmos 0.5 1.0 1 XAAAX {A {D G}} GND GND 0 0 0 1]\n"
                            "set b [wb::device_row sg13_hv_nmos 0.5 1.0 1 XAX {A {D G}} GND GND 0 [wb::above $a]]\n"
                            "set c [wb::join_rows [list $a $b] {D G} -2.0]\n"
                            "puts \"COLUMNS [dict keys $c]\"\n")
    assert "COLUMNS D G" in output
