# ------------------------------------------------------------------------------
# test_trim_ladder.py    Tap selection of the trim ladder's schematic netlist
# ------------------------------------------------------------------------------

import re
import shutil

import pytest

from weybridge_cells import ROOT
from weybridge_cells.sizing import spice

NETLIST = ROOT / "build" / "netlists" / "trim_ladder.spice"
SYMBOL  = ROOT / "xschem" / "trim_ladder.sym"
CODES   = (0, 1, 21, 42, 62, 63)
BITS    = 6
TAPS    = 2 ** BITS

# ---- bench string ------------------------------------------------------------
# Bench-only resistors that place the taps where ladder_string puts them
# (units 118 to 181 of 189 from a 2.6 V reference).
VDDA       = 3.3
VREF       = 2.6
UNIT_OHMS  = 10e3
BELOW      = 118
ABOVE      = 8
STEP       = VREF / (BELOW + TAPS - 1 + ABOVE)
TOLERANCE  = 0.1e-3


def deck(netlist, codes):
    lines = [
        "* trim ladder tap selection",
        ".lib cornerMOShv.lib mos_tt",
        f".include {netlist}",
        f"VDDA vdda 0 {VDDA}",
        f"VREF vref 0 {VREF}",
        f"RB t0 0 {BELOW * UNIT_OHMS:g}",
        f"RA vref t{TAPS - 1} {ABOVE * UNIT_OHMS:g}",
    ]
    lines += [f"R{code} t{code + 1} t{code} {UNIT_OHMS:g}" for code in range(TAPS - 1)]
    lines += [f"VQ{bit} lq{bit} 0 0" for bit in range(BITS)]
    lines.append("XT vdda 0 vset " + " ".join(f"lq{bit}" for bit in range(BITS)) + " "
                 + " ".join(f"t{code}" for code in range(TAPS)) + " trim_ladder")

    vectors = ["v(vset)"] + [f"v(t{code})" for code in range(TAPS)]
    analyses = []
    for code in codes:
        levels = [f"alter vq{bit} dc={VDDA if code >> bit & 1 else 0}" for bit in range(BITS)]
        analyses.append(("\n".join(levels + ["op"]), f"code{code}", vectors))
    return "\n".join(lines + spice.control(analyses)) + "\n", vectors


def run_codes(folder, netlist, codes):
    """VSET and every tap voltage at each code, from one ngspice run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not netlist.is_file():
        pytest.fail(f"no netlist {netlist}; make netlists writes it")
    text, vectors = deck(netlist, codes)
    spice.run_ngspice(text, folder, "trim")
    results = {}
    for code in codes:
        table = spice.read_tables(folder, f"code{code}", vectors, rows=1)
        results[code] = {name: float(table[name][0]) for name in vectors}
    return results


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    return run_codes(tmp_path_factory.mktemp("trim_ladder"), NETLIST, CODES)


# ---- ports -------------------------------------------------------------------
PORTS = ["VDDA", "GND", "VSET"] + [f"LQ{bit}" for bit in range(BITS)] + [f"T{code}" for code in range(TAPS)]


def test_subckt_and_symbol_share_the_port_order():
    if not NETLIST.is_file():
        pytest.fail(f"no netlist {NETLIST}; make netlists writes it")
    text = NETLIST.read_text().replace("\n+", " ")
    line = re.search(r"^\.subckt trim_ladder (.*)$", text, re.MULTILINE)
    assert line, f"{NETLIST} holds no .subckt trim_ladder"
    assert line.group(1).split() == PORTS
    assert re.findall(r"\{name=(\w+) dir=inout\}", SYMBOL.read_text()) == PORTS


# ---- selection ---------------------------------------------------------------
@pytest.mark.ngspice
@pytest.mark.parametrize("code", CODES)
def test_vset_is_the_selected_tap(operating_points, code):
    point = operating_points[code]
    vset = point["v(vset)"]
    tap = point[f"v(t{code})"]
    assert tap == pytest.approx(VREF * (BELOW + code) / (BELOW + TAPS - 1 + ABOVE), abs=1e-6)
    assert abs(vset - tap) < TOLERANCE, f"code {code}: VSET {vset:.6f} V, tap {tap:.6f} V"

    # neighbours lie a step away
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour < TAPS:
            assert abs(vset - point[f"v(t{neighbour})"]) > STEP / 2, f"code {code} near tap {neighbour}"


@pytest.mark.ngspice
def test_vset_rises_with_the_code(operating_points):
    levels = [operating_points[code]["v(vset)"] for code in CODES]
    assert levels == sorted(levels)
    assert levels[-1] - levels[0] == pytest.approx((CODES[-1] - CODES[0]) * STEP, rel=1e-3)


@pytest.mark.ngspice
def test_bench_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text("* not the ladder\n.subckt other a b\n.ends\n")
    with pytest.raises(spice.NgspiceError):
        run_codes(tmp_path / "run", other, (0,))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no netlist"):
        run_codes(tmp_path / "run", tmp_path / "absent.spice", (0,))
