# ------------------------------------------------------------------------------
# layout_check.py    Guard rings, LU.b and wide-line spacings
# ------------------------------------------------------------------------------
"""Own layout check on flattened GDS top cells.

Layers and derived regions follow the kit's KLayout DRC deck
(ihp-sg13g2.drc and rule_decks/layers_def.drc). N+ diffusion is Activ not
covered by pSD or nSD.block, P+ diffusion is Activ covered by pSD, and PWell is
the layout extent less NWell, PWell.block and the DigiSub boundary.
ThickGateOx does not change either diffusion type, so sg13_hv devices are
judged like the thin-oxide ones.

LU.b mirrors rule_decks/feol/7_2_latchup.drc. The deck grows the ties with
octagon sizing and flags an N+ area that does not touch the grown ties, so the
distance of an N+ area is its shortest distance to the nearest tie in the
octagonal metric max(|dx|, |dy|, (|dx| + |dy|) / sqrt 2). The deck grows in
0.5 um steps and this check grows in one step, which differs only by grid
rounding. A tie here is P+ diffusion in PWell with at least one Contact on
it, which is stricter than the deck's ptap.

The wide-line spacings take the wide part of a metal as the deck's M1.e,
M1.f, Mn.e, Mn.f and TM2.bR do (the layer shrunk and regrown by half the
width, so a line exactly at the width is not wide) and the run as the
projection of one edge onto the other. The deck separates the layer from its
own wide part, and KLayout shielding then hides every pair in which both lines
are wide. This check instead takes a single-layer space check, notches
included, and keeps the pairs in which one edge bounds the wide part over more
than the run.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# ---- layers ------------------------------------------------------------------
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
IND         = (27, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
METAL4      = (50, 0)
DIGISUB     = (60, 0)
TEXT        = (63, 0)
METAL5      = (67, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2   = (134, 0)

# ---- limits ------------------------------------------------------------------
MARKER_PREFIX = "wb_match="
LU_B_UM       = 20.0
OCTAGON       = 1

# rule, layer name, layer, wider than, run longer than, space (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",    METAL1,    0.30,  1.0, 0.22),
    ("Mn.e",   "Metal2",    METAL2,    0.39,  1.0, 0.24),
    ("Mn.e",   "Metal3",    METAL3,    0.39,  1.0, 0.24),
    ("Mn.e",   "Metal4",    METAL4,    0.39,  1.0, 0.24),
    ("Mn.e",   "Metal5",    METAL5,    0.39,  1.0, 0.24),
    ("M1.f",   "Metal1",    METAL1,    10.0, 10.0, 0.60),
    ("Mn.f",   "Metal2",    METAL2,    10.0, 10.0, 0.60),
    ("Mn.f",   "Metal3",    METAL3,    10.0, 10.0, 0.60),
    ("Mn.f",   "Metal4",    METAL4,    10.0, 10.0, 0.60),
    ("Mn.f",   "Metal5",    METAL5,    10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", TOPMETAL2,  5.0, 50.0, 5.00),
]

CHECKS = ("guard_ring", "lu_b", "wide_space")


@dataclass
class Result:
    check:  str
    cell:   str
    passed: bool
    text:   str
    figure: float = None
    where:  str = None

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.check} {self.cell}: {self.text}"


class LayoutError(Exception):
    pass


# ==============================================================================
# ---- loading -----------------------------------------------------------------
# ==============================================================================

class Cell:
    """Flattened view of the top cell of one GDS file."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise LayoutError(f"no such file {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as error:
            raise LayoutError(f"cannot read {path}: {str(error).splitlines()[0]}")

        tops = list(self.layout.top_cells())
        if not tops:
            raise LayoutError("no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise LayoutError(f"several top cells ({names})")
        self.top = tops[0]
        if self.top.bbox().empty():
            raise LayoutError(f"empty layout in top cell {self.top.name}")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def texts(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return list(db.Texts(self.top.begin_shapes_rec(index)).each())

    def dbu_of(self, microns):
        return int(round(microns / self.dbu))

    def um(self, value):
        return value * self.dbu

    def box_text(self, box):
        return (f"({self.um(box.left):.3f},{self.um(box.bottom):.3f};"
                f"{self.um(box.right):.3f},{self.um(box.top):.3f})")


def diffusions(cell):
    """Derived diffusion regions as the kit deck defines them."""
    activ = cell.region(ACTIV)
    psd = cell.region(PSD)
    nwell = cell.region(NWELL)
    digisub = cell.region(DIGISUB)

    extent = db.Region(cell.top.bbox())
    digisub_edge = digisub - digisub.sized(-1)
    pwell = extent - cell.region(PWELL_BLOCK) - nwell - digisub_edge

    nplus = activ - (psd + cell.region(NSD_BLOCK))
    pplus = activ & psd
    return {
        "nwell":      nwell,
        "pwell":      pwell,
        "nplus_sub":  nplus & pwell,
        "ptap":       pplus & pwell,
        "ptap_ring":  pplus - nwell,
        "ntap_ring":  nplus & nwell,
    }


# ==============================================================================
# ---- guard rings -------------------------------------------------------------
# ==============================================================================

def ring_around(region, point):
    """First merged polygon of region whose hole contains point."""
    for polygon in region.each_merged():
        if not polygon.bbox().contains(point):
            continue
        for hole in range(polygon.holes()):
            if db.Polygon(list(polygon.each_point_hole(hole))).inside(point):
                return polygon
    return None


def check_guard_rings(cell, name, layers):
    markers = [text for text in cell.texts(TEXT) if text.string.startswith(MARKER_PREFIX)]
    if not markers:
        return Result("guard_ring", name, True, "no wb_match marker, nothing to judge")

    found, missing = [], []
    for marker in markers:
        group = marker.string[len(MARKER_PREFIX):].strip()
        point = marker.trans.disp.to_p()
        if not group:
            missing.append(f"marker at ({cell.um(point.x):.3f},{cell.um(point.y):.3f}) has no group name")
            continue

        for kind, key in (("substrate", "ptap_ring"), ("n-well", "ntap_ring")):
            ring = ring_around(layers[key], point)
            if ring is not None:
                found.append(f"{group} ({kind} ring {cell.box_text(ring.bbox())})")
                break
        else:
            missing.append(f"group {group} has no ring")

    if missing:
        return Result("guard_ring", name, False, "; ".join(missing))
    return Result("guard_ring", name, True, f"{len(found)} ringed: " + ", ".join(found))


# ==============================================================================
# ---- LU.b --------------------------------------------------------------------
# ==============================================================================

def lu_b_distance(nplus, ties, limit):
    """Worst octagonal distance (dbu) from an N+ area to its nearest tie.

    Returns the distance, the worst area and the areas beyond limit. The
    distance is found by bisection on the tie growth, to one database unit.
    """
    def stranded(grow):
        return nplus.not_interacting(ties.sized(grow, grow, OCTAGON))

    beyond = stranded(limit)
    if beyond.is_empty():
        low, high = -1, limit
    else:
        span = (nplus + ties).bbox()
        low, high = limit, int(math.ceil(math.hypot(span.width(), span.height()))) + 1

    worst = beyond
    while high - low > 1:
        middle = (low + high) // 2
        left = stranded(middle)
        if left.is_empty():
            high = middle
        else:
            low, worst = middle, left

    # every area touches a tie
    if low < 0:
        worst = nplus
    area = next(iter(worst.each()))
    return high, area, beyond


def check_lu_b(cell, name, layers):
    nplus = layers["nplus_sub"]
    if nplus.is_empty():
        return Result("lu_b", name, True, "no N+ area outside NWell, nothing to judge")

    cont = cell.region(CONT)
    ties = layers["ptap"].overlapping(cont)
    areas = nplus.count()
    if ties.is_empty():
        return Result("lu_b", name, False,
                      f"{areas} N+ areas outside NWell and no contacted substrate tie")

    limit = cell.dbu_of(LU_B_UM)
    distance, area, beyond = lu_b_distance(nplus, ties, limit)
    distance_um = cell.um(distance)
    where = cell.box_text(area.bbox())
    figures = f"worst {distance_um:.3f} um at N+ area {where}, limit {LU_B_UM:g} um"

    if not beyond.is_empty():
        text = f"{beyond.count()} of {areas} N+ areas beyond the limit, {figures}"
        return Result("lu_b", name, False, text, distance_um, where)
    return Result("lu_b", name, True, f"{areas} N+ areas, {figures}", distance_um, where)


# ==============================================================================
# ---- wide-line spacings ------------------------------------------------------
# ==============================================================================

def line_key(edge):
    """Integer key of the infinite line through edge."""
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def collinear_overlaps(edge, index):
    """Parts of edge that lie on indexed wide-part edges, as point pairs."""
    if edge.is_degenerate():
        return []
    dx, dy, _ = key = line_key(edge)

    def along(point):
        return point.x * dx + point.y * dy

    low, high = sorted((along(edge.p1), along(edge.p2)))
    ends = {along(edge.p1): edge.p1, along(edge.p2): edge.p2}
    parts = []
    for wide in index.get(key, ()):
        for point in (wide.p1, wide.p2):
            ends.setdefault(along(point), point)
        start = max(low, min(along(wide.p1), along(wide.p2)))
        stop = min(high, max(along(wide.p1), along(wide.p2)))
        if stop > start:
            parts.append((ends[start], ends[stop]))
    return parts


def projection(part, edge):
    """Length of the part projected onto edge and clipped to it."""
    length = edge.length()
    ux, uy = edge.dx() / length, edge.dy() / length

    def along(point):
        return (point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy

    start, stop = sorted(along(point) for point in part)
    return max(0.0, min(stop, length) - max(start, 0.0))


def wide_violations(metal, wide, space, run):
    """Space and notch pairs under space that face a wide part over more than run.

    Pairs are taken from a shielded single-layer space check with the
    projection above run, then kept when either edge lies on the boundary of
    the wide part over a projected length above run.
    """
    index = {}
    for edge in (metal.edges() & wide.edges()).each():
        if not edge.is_degenerate():
            index.setdefault(line_key(edge), []).append(edge)

    pairs = metal.space_check(space, False, db.Region.Euclidian, None, run + 1, None)
    kept = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            if other.is_degenerate():
                continue
            if any(projection(part, other) > run for part in collinear_overlaps(edge, index)):
                kept.append(pair)
                break
    return kept


def check_wide_space(cell, name):
    failures, tightest, judged = [], None, 0
    metals = {}

    for rule, layer_name, layer, wider, run, space in WIDE_RULES:
        if layer not in metals:
            metals[layer] = cell.region(layer)
        metal = metals[layer]
        if metal.is_empty():
            continue

        # The deck leaves inductor TopMetal2 out of the wide part.
        source = metal - cell.region(IND) if layer == TOPMETAL2 else metal
        half = cell.dbu_of(wider / 2)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        judged += 1

        label = f"{rule} {layer_name}"
        run_dbu, space_dbu = cell.dbu_of(run), cell.dbu_of(space)
        near = wide_violations(metal, wide, 2 * space_dbu, run_dbu)
        if near:
            gap = cell.um(min(pair.distance() for pair in near))
            if tightest is None or gap - space < tightest[1] - tightest[2]:
                tightest = (label, gap, space)

        violations = wide_violations(metal, wide, space_dbu, run_dbu)
        if violations:
            worst = min(violations, key=lambda pair: pair.distance())
            failures.append(
                f"{label} {len(violations)} pairs under {space:g} um "
                f"(line > {wider:g} um, run > {run:g} um), tightest "
                f"{cell.um(worst.distance()):.3f} um at {cell.box_text(worst.bbox())}")

    if failures:
        return Result("wide_space", name, False, "; ".join(failures))
    if judged == 0:
        return Result("wide_space", name, True, "no wide metal line, nothing to judge")
    if tightest is None:
        return Result("wide_space", name, True,
                      f"{judged} rule layers with wide lines, no pair within twice the space")
    label, gap, space = tightest
    return Result("wide_space", name, True,
                  f"{judged} rule layers with wide lines, tightest {label} {gap:.3f} um "
                  f"(need {space:g} um)")


# ==============================================================================
# ---- driver ------------------------------------------------------------------
# ==============================================================================

def check_file(path):
    name = os.path.splitext(os.path.basename(path))[0] or path
    try:
        cell = Cell(path)
        layers = diffusions(cell)
    except Exception as error:
        reason = str(error) if isinstance(error, LayoutError) else f"cannot run ({error})"
        return [Result(check, name, False, reason) for check in CHECKS]

    results = []
    for check, run in (("guard_ring", lambda: check_guard_rings(cell, name, layers)),
                       ("lu_b",       lambda: check_lu_b(cell, name, layers)),
                       ("wide_space", lambda: check_wide_space(cell, name))):
        try:
            results.append(run())
        except Exception as error:
            results.append(Result(check, name, False, f"cannot run ({error})"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_check", description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    args = parser.parse_args(argv)

    results = []
    for path in args.gds:
        for result in check_file(path):
            print(result.line(), flush=True)
            results.append(result)

    failed = sum(not result.passed for result in results)
    if failed:
        print(f"layout_check FAIL: {failed} of {len(results)} checks failed "
              f"in {len(args.gds)} files")
        return 1
    print(f"layout_check PASS: {len(results)} checks passed in {len(args.gds)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
