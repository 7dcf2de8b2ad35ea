# ------------------------------------------------------------------------------
# reference.py      Hand sizing of the MOSFET reference core
# ------------------------------------------------------------------------------

import argparse
import json
import math
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from .. import ROOT
from . import budget
from .spice import (KIT, NgspiceError, OutputError, Workers, control, parse_table,
                    read_tables, run_ngspice, spiceinit)

# ---- study conditions --------------------------------------------------------
COMMAND          = "python3 -m weybridge_cells.sizing.reference"
TEMPERATURES     = tuple(range(0, 101, 10))
ROOM             = 27.0
GAIN_RANGE       = (2.4, 3.0)
VREF_CEILING     = 2.75
DIODE_BUDGET     = 3.0e-6
STRING_BUDGET    = 1.2e-6
DRIFT_TARGET     = 1.0
SET_LOW          = 1.700
SET_HIGH         = 1.952
WINDOW           = 0.14
TRIM_TAPS        = 64
STRING_WIDTH     = 0.5
STRING_GRID      = 0.1
# The string is sized to 98 % of its budget, because VREF at the exact gain is
# only estimated when the unit length is picked.
STRING_MARGIN    = 0.98
LENGTH_GRID      = 0.01
MISMATCH_SAMPLES = 40
MISMATCH_SEED    = 20260
SPREAD_SEED      = 20300
FINALISTS        = 6
VREF_TARGET      = 2.40
WINDOW_MARGIN    = 0.005
BATCH            = 40

# ---- kit mismatch figures ----------------------------------------------------
# sg13g2_hv_nmos_delvto_mm, one sigma for 1 um2
NMOS_VT_SIGMA    = 0.007
# smm_rsh of rhigh, one sigma for 1 um2 of drawn body
RHIGH_SIGMA      = 0.05

# ---- limits of one unit ------------------------------------------------------
UNIT_MAX_LENGTH  = {"rhigh": 40.0, "rppd": 80.0}
UNIT_MIN_LENGTH  = 2.0
# string assumed while screening: units, feedback tap, unit length
SCREEN_STRING    = (190, 75, 6.0)


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str


CORNERS = (
    Corner("tt",      "mos_tt", "res_typ"),
    Corner("ss_cold", "mos_ss", "res_wcs"),
    Corner("ff_hot",  "mos_ff", "res_bcs"),
    Corner("ss_bcs",  "mos_ss", "res_bcs"),
    Corner("ff_wcs",  "mos_ff", "res_wcs"),
    Corner("sf_typ",  "mos_sf", "res_typ"),
    Corner("fs_typ",  "mos_fs", "res_typ"),
)
CORNER = {corner.name: corner for corner in CORNERS}
HEADROOM_CORNER = CORNER["ss_bcs"]
CURRENT_CORNER  = CORNER["ff_hot"]


# ==============================================================================
# devices
# ==============================================================================

@dataclass(frozen=True)
class Segment:
    material: str
    w: float
    l: float
    units: int

    def __post_init__(self):
        if self.material not in UNIT_MAX_LENGTH:
            raise ValueError(f"unknown resistor material {self.material!r}")
        if self.units < 1 or self.w <= 0.0 or self.l <= 0.0:
            raise ValueError(f"bad resistor segment {self}")


@dataclass(frozen=True)
class Resistor:
    segments: tuple

    @property
    def material(self):
        return "+".join(segment.material for segment in self.segments)

    def describe(self):
        return " + ".join(f"{s.units}x {s.material} {s.w:g}/{s.l:g}" for s in self.segments)

    def spice(self, name, top, bottom):
        units = [s for s in self.segments for _ in range(s.units)]
        nodes = [top] + [f"{name}_{index}" for index in range(1, len(units))] + [bottom]
        return [f"X{name}_{index} {nodes[index]} {nodes[index + 1]} 0 {unit.material} "
                f"w={unit.w:g}u l={unit.l:g}u m=1 b=0"
                for index, unit in enumerate(units)]


@dataclass(frozen=True)
class Diode:
    w: float
    l: float
    units: int

    def __post_init__(self):
        if self.w < 0.5 or self.l < 0.45 or self.units < 1:
            raise ValueError(f"diode unit {self.w}/{self.l} x{self.units} is below the limits")

    @property
    def ratio(self):
        return self.units * self.w / self.l

    @property
    def area(self):
        return self.units * self.w * self.l

    def describe(self):
        return f"{self.units}x {self.w:g}/{self.l:g}"

    def spice(self, name, drain, gate=None):
        return (f"X{name} {drain} {gate or drain} 0 0 sg13_hv_nmos w={self.w:g}u l={self.l:g}u "
                f"ng=1 m={self.units}")


@dataclass(frozen=True)
class String:
    units: int
    feedback_tap: int
    unit_l: float
    lumped: bool = False

    def spice(self, name, top, tap, sense):
        if self.lumped:
            upper = (self.units - self.feedback_tap) * self.unit_l
            lower = self.feedback_tap * self.unit_l
            return [f"X{name}_u {top} {tap} 0 rhigh w={STRING_WIDTH:g}u l={upper:g}u m=1 b=0",
                    f"X{name}_l {tap} {sense} 0 rhigh w={STRING_WIDTH:g}u l={lower:g}u m=1 b=0",
                    f"V{name} {sense} 0 0"]
        nodes = [sense] + [f"{name}_{k}" for k in range(1, self.units)] + [top]
        nodes[self.feedback_tap] = tap
        lines = [f"X{name}_{k} {nodes[k + 1]} {nodes[k]} 0 rhigh w={STRING_WIDTH:g}u "
                 f"l={self.unit_l:g}u m=1 b=0" for k in range(self.units)]
        return lines + [f"V{name} {sense} 0 0"]


@dataclass(frozen=True)
class Candidate:
    name: str
    family: str
    gain: float
    rhigh_share: float
    current: float
    diode: Diode
    resistor: Resistor
    string: String = None

    @property
    def key(self):
        return (round(self.gain, 4), round(self.rhigh_share, 4), round(self.current * 1e9, 1),
                self.diode)


# ==============================================================================
# ngspice
# ==============================================================================

def deck_header(title, mos, res, seed=None):
    lines = [f"* {title}",
             "* " + "-" * 76,
             f"* {title:<16}  generated by {COMMAND}",
             "* " + "-" * 76,
             f".lib cornerMOShv.lib {mos}",
             f".lib cornerRES.lib {res}",
             ".option reltol=1e-6 abstol=1e-15 vntol=1e-9"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


# ==============================================================================
# pure arithmetic
# ==============================================================================

def drift_pct(values):
    """Peak-to-peak spread of a curve in percent of its mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("drift needs a curve of at least two points")
    if not np.all(np.isfinite(values)) or np.any(values <= 0.0):
        raise ValueError("drift needs finite positive values")
    return float((values.max() - values.min()) / values.mean() * 100.0)


def worst_drift(curves):
    """(worst drift, corner name) over a mapping of corner name to curve."""
    if not curves:
        raise ValueError("no corner curves")
    drifts = {name: drift_pct(curve) for name, curve in curves.items()}
    name = max(drifts, key=lambda corner: drifts[corner])
    return drifts[name], name


def log_interpolant(vgs, current):
    """Vgs as a function of ln Id, and ln Id as a function of Vgs."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = current > 1e-13
    vgs, logi = vgs[keep], np.log(current[keep])
    if vgs.size < 4 or np.any(np.diff(logi) <= 0.0):
        raise ValueError("diode sweep is not monotonic")
    return (interpolate.PchipInterpolator(logi, vgs, extrapolate=False),
            interpolate.PchipInterpolator(vgs, logi, extrapolate=False))


def units_for(ohms, offset, slope, longest):
    """Equal units of one material making up ohms; unit R = offset + slope * l."""
    if ohms <= 0.0 or slope <= 0.0:
        raise ValueError("resistor segment needs positive ohms")
    count = max(1, math.ceil(ohms / (offset + slope * longest)))
    length = round((ohms / count - offset) / slope / LENGTH_GRID) * LENGTH_GRID
    return count, round(max(length, UNIT_MIN_LENGTH), 2)


def window_taps(units, vref):
    """First trim tap range so that 64 taps cover SET_LOW..SET_HIGH over VREF +-WINDOW."""
    low = math.ceil(SET_HIGH * units / ((1.0 - WINDOW) * vref) - 1e-9) - (TRIM_TAPS - 1)
    high = math.floor(SET_LOW * units / ((1.0 + WINDOW) * vref) + 1e-9)
    return low, high


def choose_string(vgs, gain, tolerance=0.01, largest=400):
    """Largest string with an exact tap ratio near gain whose trim window closes."""
    if not (vgs > 0.0 and GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]):
        raise ValueError(f"no string for Vgs {vgs} and gain {gain}")
    for units in range(largest, TRIM_TAPS, -1):
        tap = round(units / gain)
        exact = units / tap
        if abs(exact - gain) > tolerance * gain:
            continue
        if not GAIN_RANGE[0] - 1e-12 <= exact <= GAIN_RANGE[1] + 1e-12:
            continue
        low, high = window_taps(units, exact * vgs)
        if 0 < low <= high and high + TRIM_TAPS - 1 < units:
            return units, tap
    raise ValueError(f"no string closes the trim window for Vgs {vgs:.4f} V and gain {gain}")


def string_unit_length(units, vref_hot, offset_hot, slope_hot):
    """Shortest unit on the grid holding the string current at the budget."""
    if units < 1 or vref_hot <= 0.0 or slope_hot <= 0.0:
        raise ValueError("bad string sizing input")
    needed = (vref_hot / (STRING_MARGIN * STRING_BUDGET * units) - offset_hot) / slope_hot
    length = math.ceil(needed / STRING_GRID - 1e-9) * STRING_GRID
    return round(max(length, UNIT_MIN_LENGTH), 2)


def ladder_plan(units, tap, vref):
    low, high = window_taps(units, vref)
    if not (0 < low <= high and high + TRIM_TAPS - 1 < units):
        raise ValueError(f"{units} units do not close the trim window at VREF {vref:.4f} V")
    first = (low + high) // 2
    return {"units": units,
            "feedback_tap": tap,
            "gain": units / tap,
            "first_trim_tap": first,
            "trim_taps": list(range(first, first + TRIM_TAPS)),
            "step_pct_at_1v9": 100.0 * vref / (1.9 * units),
            "step_pct_bottom": 100.0 * (1.0 + WINDOW) * vref / (SET_LOW * units),
            "cover_low_v": (1.0 + WINDOW) * vref * first / units,
            "cover_high_v": (1.0 - WINDOW) * vref * (first + TRIM_TAPS - 1) / units}


def string_sigma(units, tap, unit_l):
    """Relative sigma of the tap ratio from the kit's rhigh figure."""
    unit = RHIGH_SIGMA / math.sqrt((STRING_WIDTH - 0.04) * unit_l)
    return unit * math.sqrt(1.0 / tap + 1.0 / (units - tap))


def screening_sigma(diode, vgs):
    """Relative VREF sigma used to screen candidates before the mismatch run."""
    return math.hypot(NMOS_VT_SIGMA / math.sqrt(diode.area) / vgs,
                      string_sigma(*SCREEN_STRING))


def gain_window(vgs, headroom_ratio, sigma):
    """G range closing the trim window at tt and the headroom at ss, bcs, 0 C.

    headroom_ratio is VREF at ss, bcs, 0 C over VREF at tt, 27 C, and sigma the
    relative VREF sigma. Both hold for any G once R sets the diode current.
    """
    if not (vgs > 0.0 and headroom_ratio > 0.0 and sigma >= 0.0):
        raise ValueError("bad gain window input")
    low = SET_HIGH / (1.0 - WINDOW) * (1.0 + WINDOW_MARGIN) / vgs
    high = VREF_CEILING / (headroom_ratio * (1.0 + 3.0 * sigma)) / vgs
    return max(GAIN_RANGE[0], low), min(GAIN_RANGE[1], high)


# ==============================================================================
# characterisation
# ==============================================================================

PROBE_LENGTHS = (10.0, 100.0)


def probe_resistors(workers, res, temperatures, specs):
    """R of each (material, w, l) alone, at each temperature: array [spec, temp]."""
    lines = deck_header("resistor probe", "mos_tt", res)
    lines.append("V1 top 0 1")
    vectors = []
    for index, (material, w, l) in enumerate(specs):
        lines.append(f"XP{index} top p{index} 0 {material} w={w:g}u l={l:g}u m=1 b=0")
        lines.append(f"VP{index} p{index} 0 0")
        vectors.append(f"i(vp{index})")
    analyses = [(f"option temp={t:g}\nop", f"probe_t{k}", vectors)
                for k, t in enumerate(temperatures)]
    text = "\n".join(lines + control(analyses)) + "\n"
    stem = f"probe_{res}"

    def job(folder):
        run_ngspice(text, folder, stem)
        return [read_tables(folder, f"probe_t{k}", vectors, rows=1)
                for k in range(len(temperatures))]

    tables = workers.map([job])[0]
    ohms = np.array([[1.0 / tables[k][v][0] for k in range(len(temperatures))] for v in vectors])
    if np.any(ohms <= 0.0):
        raise OutputError("resistor probe gave non-positive resistance")
    return ohms


def resistor_lines(workers, res, temperature):
    """Unit R = offset + slope * l per material at one corner and temperature."""
    specs = [(material, 0.5, length) for material in UNIT_MAX_LENGTH for length in PROBE_LENGTHS]
    ohms = probe_resistors(workers, res, [temperature], specs)[:, 0]
    lines = {}
    for index, material in enumerate(UNIT_MAX_LENGTH):
        short, long_ = ohms[2 * index], ohms[2 * index + 1]
        slope = (long_ - short) / (PROBE_LENGTHS[1] - PROBE_LENGTHS[0])
        lines[material] = (short - slope * PROBE_LENGTHS[0], slope)
    return lines


def sweep_diodes(workers, mos, diodes, temperatures, step=0.002):
    """Id(Vgs) of each diode alone: (vgs, array [diode, temp, vgs])."""
    lines = deck_header("diode sweep", mos, "res_typ")
    lines.append("VG g 0 0.5")
    vectors = []
    for index, diode in enumerate(diodes):
        lines.append(f"VD{index} g d{index} 0")
        lines.append(diode.spice(f"MD{index}", f"d{index}", "g"))
        vectors.append(f"i(vd{index})")
    analyses = [(f"option temp={t:g}\ndc vg 0.2 1.8 {step:g}", f"diode_t{k}", vectors)
                for k, t in enumerate(temperatures)]
    text = "\n".join(lines + control(analyses)) + "\n"
    rows = int(round(1.6 / step)) + 1
    stem = f"diodes_{mos}"

    def job(folder):
        run_ngspice(text, folder, stem)
        return [read_tables(folder, f"diode_t{k}", vectors, rows=rows)
                for k in range(len(temperatures))]

    tables = workers.map([job])[0]
    vgs = tables[0]["scale"]
    currents = np.array([[tables[k][v] for k in range(len(temperatures))] for v in vectors])
    return vgs, currents


@dataclass
class Characterisation:
    vgs_of_current: dict
    resistor_room: dict
    resistor_hot: dict

    def vgs(self, diode, current):
        value = float(self.vgs_of_current[diode](math.log(current)))
        if not np.isfinite(value):
            raise ValueError(f"{diode.describe()} was not swept to {current:.3g} A")
        return value


def characterise(workers, diodes):
    diodes = list(dict.fromkeys(diodes))
    vgs, currents = sweep_diodes(workers, "mos_tt", diodes, [ROOM])
    lookup = {diode: log_interpolant(vgs, currents[index, 0])[0]
              for index, diode in enumerate(diodes)}
    return Characterisation(lookup, resistor_lines(workers, "res_typ", ROOM),
                            resistor_lines(workers, CURRENT_CORNER.res, 100.0))


def size_resistor(char, gain, rhigh_share, current, diode):
    ohms = (gain - 1.0) * char.vgs(diode, current) / current
    segments = []
    for material, share in (("rhigh", rhigh_share), ("rppd", 1.0 - rhigh_share)):
        if share < 1e-6:
            continue
        offset, slope = char.resistor_room[material]
        count, length = units_for(ohms * share, offset, slope, UNIT_MAX_LENGTH[material])
        segments.append(Segment(material, 0.5, length, count))
    return Resistor(tuple(segments))


def resistor_ohms(char, resistor, lines=None):
    lines = lines or char.resistor_room
    return sum(s.units * (lines[s.material][0] + lines[s.material][1] * s.l)
               for s in resistor.segments)


def family_of(rhigh_share):
    if rhigh_share > 1.0 - 1e-6:
        return "rhigh"
    if rhigh_share < 1e-6:
        return "rppd"
    return "series"


def make_candidate(char, gain, rhigh_share, current, diode, name, family=None, string=None):
    if gain is None:
        vgs = char.vgs(diode, current)
        gain = round(min(max(VREF_TARGET / vgs, GAIN_RANGE[0]), GAIN_RANGE[1]), 2)
    return Candidate(name=name, family=family or family_of(rhigh_share), gain=gain,
                     rhigh_share=rhigh_share, current=current, diode=diode,
                     resistor=size_resistor(char, gain, rhigh_share, current, diode),
                     string=string)


# ==============================================================================
# corner runs
# ==============================================================================

def core_lines(index, candidate, vgs_guess):
    node = f"c{index}"
    lines = [f"* {candidate.name}"]
    if candidate.string is None:
        lines.append(f"E{node} v{node} 0 d{node} 0 {candidate.gain:.9g}")
    else:
        lines.append(f"E{node} v{node} 0 d{node} t{node} 1e6")
        lines += candidate.string.spice(f"S{node}", f"v{node}", f"t{node}", f"s{node}")
    lines += candidate.resistor.spice(f"R{node}", f"v{node}", f"d{node}")
    lines.append(f"V{node} d{node} m{node} 0")
    lines.append(candidate.diode.spice(f"M{node}", f"m{node}"))
    nodes = [f"v(d{node})={vgs_guess:.4f}", f"v(v{node})={candidate.gain * vgs_guess:.4f}"]
    if candidate.string is not None:
        nodes.append(f"v(t{node})={vgs_guess:.4f}")
    lines.append(".nodeset " + " ".join(nodes))
    return lines


def core_vectors(index, candidate):
    vectors = [f"v(vc{index})", f"i(vc{index})"]
    if candidate.string is not None:
        vectors.append(f"i(vsc{index})")
    return vectors


def corner_deck(corner, candidates, guesses, temperature=None, seed=None):
    title = f"reference {corner.name}"
    lines = deck_header(title, corner.mos, corner.res, seed)
    vectors = []
    for index, candidate in enumerate(candidates):
        lines += core_lines(index, candidate, guesses[index])
        vectors += core_vectors(index, candidate)
    if temperature is None:
        analyses = [(f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} "
                     f"{TEMPERATURES[1] - TEMPERATURES[0]}", "sweep", vectors),
                    (f"dc temp {ROOM:g} {ROOM:g} 1", "room", vectors)]
    else:
        analyses = [(f"dc temp {temperature:g} {temperature:g} 1", "point", vectors)]
    return "\n".join(lines + control(analyses)) + "\n", vectors


@dataclass
class Result:
    vref: dict
    diode_current: dict
    string_current: dict
    vref_room: dict
    current_room: dict


def simulate(workers, candidates, guesses, corners=CORNERS, batch=BATCH, seed=None):
    """Closed-loop VREF and branch currents of every candidate at every corner."""
    jobs = []
    for corner in corners:
        for start in range(0, len(candidates), batch):
            part = candidates[start:start + batch]
            text, vectors = corner_deck(corner, part, guesses[start:start + batch], seed=seed)

            def job(folder, corner=corner, text=text, vectors=vectors, start=start, count=len(part)):
                stem = f"corner_{corner.name}"
                run_ngspice(text, folder, stem)
                sweep = read_tables(folder, "sweep", vectors, rows=len(TEMPERATURES))
                if not np.allclose(sweep["scale"], TEMPERATURES):
                    raise OutputError(f"{stem}: temperature scale {sweep['scale']}")
                room = read_tables(folder, "room", vectors, rows=1)
                return corner.name, start, count, sweep, room

            jobs.append(job)
    results = [Result({}, {}, {}, {}, {}) for _ in candidates]
    for name, start, count, sweep, room in workers.map(jobs):
        for local in range(count):
            candidate, result = candidates[start + local], results[start + local]
            result.vref[name] = sweep[f"v(vc{local})"]
            result.diode_current[name] = sweep[f"i(vc{local})"]
            result.vref_room[name] = float(room[f"v(vc{local})"][0])
            result.current_room[name] = float(room[f"i(vc{local})"][0])
            if candidate.string is not None:
                result.string_current[name] = sweep[f"i(vsc{local})"]
    return results


def collapsed(result):
    """True where the loop sat in its zero state."""
    for name, curve in result.vref.items():
        if np.any(curve < 1.0) or np.any(result.diode_current[name] <= 0.0):
            return True
    return False


@dataclass
class Score:
    candidate: Candidate
    result: Result
    drifts: dict
    worst: float
    worst_corner: str
    vref_headroom: float
    diode_hot: float
    vref_hot: float
    gains: tuple
    note: str = ""

    @property
    def ok_current(self):
        return self.diode_hot <= DIODE_BUDGET

    @property
    def ok_gain(self):
        return self.gains[0] <= self.gains[1]

    @property
    def gain_inside(self):
        return self.gains[0] - 1e-9 <= self.candidate.gain <= self.gains[1] + 1e-9

    @property
    def feasible(self):
        return self.ok_current and self.ok_gain


def score(candidate, result):
    if collapsed(result):
        return Score(candidate, result, {}, math.inf, "-", math.nan, math.nan, math.nan,
                     (math.inf, -math.inf), "collapsed")
    drifts = {name: drift_pct(curve) for name, curve in result.vref.items()}
    worst, worst_corner = worst_drift(result.vref)
    first, last = TEMPERATURES.index(0), TEMPERATURES.index(100)
    vref_headroom = float(result.vref[HEADROOM_CORNER.name][first])
    diode_hot = float(result.diode_current[CURRENT_CORNER.name][last])
    vref_hot = float(result.vref[CURRENT_CORNER.name][last])
    vgs = result.vref_room["tt"] / candidate.gain
    gains = gain_window(vgs, vref_headroom / result.vref_room["tt"],
                        screening_sigma(candidate.diode, vgs))
    return Score(candidate, result, drifts, worst, worst_corner, vref_headroom, diode_hot,
                 vref_hot, gains)


def rank(scores):
    """Feasible first, then worst drift to 0.01 %, then larger MD, then lower current."""
    return sorted(scores, key=lambda s: (not s.feasible, round(s.worst, 2), -s.candidate.diode.area,
                                         s.candidate.current, s.candidate.name))


# ==============================================================================
# mismatch
# ==============================================================================

def mismatch_run(workers, entries, samples=MISMATCH_SAMPLES, seed=MISMATCH_SEED):
    """VREF of each (candidate, vgs guess) over fixed-seed samples at ss, bcs, 0 C.

    Every copy in a deck draws its own mismatch, so one seed per deck is enough.
    """
    corner = Corner("ss_bcs_mismatch", HEADROOM_CORNER.mos + "_mismatch",
                    HEADROOM_CORNER.res + "_mismatch")
    jobs = []
    for number, (candidate, guess) in enumerate(entries):
        text, vectors = corner_deck(corner, [candidate] * samples, [guess] * samples,
                                    temperature=0.0, seed=seed + number)

        def job(folder, text=text, vectors=vectors):
            run_ngspice(text, folder, "mismatch")
            table = read_tables(folder, "point", vectors, rows=1)
            return np.array([table[f"v(vc{index})"][0] for index in range(samples)])

        jobs.append(job)
    vref = np.array(workers.map(jobs))
    if np.any(vref < 1.0):
        raise OutputError("a mismatch sample sat in the zero state")
    return vref


# ==============================================================================
# cross-check
# ==============================================================================

def crosscheck(workers, candidate, corner):
    """VREF(T) from Id(Vgs, T) of MD alone and R(T) of R alone, solved with scipy."""
    if candidate.string is not None:
        raise ValueError("cross-check takes the ideal-gain core")
    vgs, currents = sweep_diodes(workers, corner.mos, [candidate.diode], TEMPERATURES, step=0.001)
    specs = [(s.material, s.w, s.l) for s in candidate.resistor.segments]
    ohms = probe_resistors(workers, corner.res, TEMPERATURES, specs)
    counts = np.array([s.units for s in candidate.resistor.segments])
    total = (counts[:, None] * ohms).sum(axis=0)
    gain = candidate.gain
    vref = []
    for k in range(len(TEMPERATURES)):
        logi = log_interpolant(vgs, currents[0, k])[1]

        def balance(v):
            return float(logi(v)) - math.log((gain - 1.0) * v / total[k])

        vref.append(gain * optimize.brentq(balance, 0.3, 1.75, xtol=1e-10))
    return np.array(vref), total


# ==============================================================================
# study
# ==============================================================================

GRID_SHARES   = (1.0, 0.75, 0.5, 0.35, 0.2, 0.1, 0.0)
GRID_CURRENTS = (0.8e-6, 1.2e-6, 1.6e-6, 2.0e-6, 2.4e-6, 2.8e-6)
GRID_DIODES   = (Diode(0.5, 0.45, 1), Diode(0.5, 1.0, 1), Diode(0.5, 2.0, 1), Diode(0.5, 2.0, 2),
                 Diode(0.5, 4.0, 2), Diode(0.5, 8.0, 4), Diode(1.0, 1.0, 1), Diode(1.0, 2.0, 2),
                 Diode(1.0, 4.0, 2), Diode(2.0, 2.0, 2), Diode(2.0, 4.0, 1))
GAIN_VARIANTS = (2.4, 2.6, 2.8, 3.0)
REFINEMENTS   = (("r2", 4, 0.05, 0.10), ("r3", 2, 0.025, 0.05), ("r4", 1, 0.0125, 0.025))


def grid(char):
    candidates = []
    for share in GRID_SHARES:
        for diode in GRID_DIODES:
            for current in GRID_CURRENTS:
                candidates.append(make_candidate(char, None, share, current, diode,
                                                 f"r1-{len(candidates):03d}"))
    return candidates


def variants(diode):
    """Same W/L with four times the area, and shorter and longer units."""
    return (Diode(diode.w, diode.l * 2.0, diode.units * 2),
            Diode(diode.w * 2.0, diode.l * 2.0, diode.units),
            Diode(diode.w, round(max(diode.l * 0.75, 0.45), 2), diode.units),
            Diode(diode.w, round(diode.l * 1.5, 2), diode.units))


class Pool:
    """Candidates tried so far, without repeats."""

    def __init__(self, char):
        self.char = char
        self.seen = set()

    def make(self, found, prefix, gain, share, current, diode, family=None):
        share = round(share, 4)
        if not 0.0 <= share <= 1.0:
            return
        try:
            candidate = make_candidate(self.char, gain, share, current, diode,
                                       f"{prefix}-{len(found):03d}", family)
        except ValueError:
            return
        if candidate.key in self.seen:
            return
        self.seen.add(candidate.key)
        found.append(candidate)


def refine(pool, best, prefix, share_step, current_step):
    found = []
    for entry in best:
        c = entry.candidate
        for share in (c.rhigh_share - share_step, c.rhigh_share, c.rhigh_share + share_step):
            for scale in (1.0 - current_step, 1.0, 1.0 + current_step):
                pool.make(found, prefix, None, share, c.current * scale, c.diode)
    return found


def evaluate(workers, char, candidates):
    guesses = [char.vgs(c.diode, c.current) for c in candidates]
    return [score(c, r) for c, r in zip(candidates, simulate(workers, candidates, guesses))]


def finalise(char, entry):
    """Exact tap ratio in the middle of the gain window, R resized, and the string."""
    candidate = entry.candidate
    vgs = char.vgs(candidate.diode, candidate.current)
    low, high = entry.gains
    units, tap = choose_string(vgs, 0.5 * (low + high))
    exact = units / tap
    core = make_candidate(char, exact, candidate.rhigh_share, candidate.current,
                          candidate.diode, "chosen", candidate.family)
    offset, slope = char.resistor_hot["rhigh"]
    unit_l = string_unit_length(units, entry.vref_hot * exact / candidate.gain, offset, slope)
    return core, String(units, tap, unit_l)


def study(build=None, log=print):
    started = time.monotonic()
    build = Path(build or ROOT / "build" / "sizing")
    workers = Workers(build)

    def elapsed():
        return f"{time.monotonic() - started:.0f} s"

    # characterisation
    diodes = list(GRID_DIODES)
    for diode in GRID_DIODES:
        diodes += variants(diode)
    char = characterise(workers, diodes)
    pool = Pool(char)
    log(f"characterised {len(set(diodes))} diodes, {elapsed()}")

    # coarse grid
    candidates = grid(char)
    pool.seen.update(c.key for c in candidates)
    scores = evaluate(workers, char, candidates)
    log(f"r1: {len(candidates)} candidates, {elapsed()}")

    # refinements, with gain and MD variants of the best after the first
    for prefix, count, share_step, current_step in REFINEMENTS:
        best = rank(scores)[:count]
        extra = refine(pool, best, prefix, share_step, current_step)
        if prefix == REFINEMENTS[0][0]:
            c = best[0].candidate
            for gain in GAIN_VARIANTS:
                pool.make(extra, prefix, gain, c.rhigh_share, c.current, c.diode, "gain")
            for diode in variants(c.diode):
                pool.make(extra, prefix, None, c.rhigh_share,
                          c.current * diode.ratio / c.diode.ratio, diode)
        if extra:
            scores += evaluate(workers, char, extra)
        log(f"{prefix}: {len(extra)} candidates, {elapsed()}")

    # finalists with an exact tap ratio
    finalists = []
    for entry in rank(scores):
        if not entry.feasible or len(finalists) == FINALISTS:
            break
        try:
            core, string = finalise(char, entry)
        except ValueError as error:
            log(f"{entry.candidate.name} dropped: {error}")
            continue
        finalists.append(dict(score=entry, core=core, string=string))
    if not finalists:
        raise RuntimeError("no candidate meets the current budget and closes the gain window")

    # mismatch at ss, bcs, 0 C, exact gain and with the string
    entries = []
    for item in finalists:
        guess = char.vgs(item["core"].diode, item["core"].current)
        lumped = replace(item["core"], name="chosen-string",
                         string=replace(item["string"], lumped=True))
        entries += [(item["core"], guess), (lumped, guess)]
    samples = mismatch_run(workers, entries)
    log(f"mismatch: {len(entries)} x {MISMATCH_SAMPLES} samples, {elapsed()}")

    # every corner again, exact gain and with the string drawn unit by unit
    checks, guesses = [], []
    for item in finalists:
        guess = char.vgs(item["core"].diode, item["core"].current)
        checks += [item["core"], replace(item["core"], name="chosen-string", string=item["string"])]
        guesses += [guess, guess]
    verified = simulate(workers, checks, guesses)
    log(f"verification: {elapsed()}")

    chosen = None
    for index, item in enumerate(finalists):
        ideal, real = verified[2 * index], verified[2 * index + 1]
        item["final"] = score(item["core"], ideal)
        item["ideal"], item["real"] = ideal, real
        item["samples"] = samples[2 * index + 1]
        item["seed"] = MISMATCH_SEED + 2 * index + 1
        item["sigma_core"] = float(np.std(samples[2 * index], ddof=1))
        item["sigma"] = float(np.std(samples[2 * index + 1], ddof=1))
        item["vref_headroom"] = float(real.vref[HEADROOM_CORNER.name][0])
        item["vref_3sigma"] = item["vref_headroom"] + 3.0 * item["sigma"]
        item["string_hot"] = float(real.string_current[CURRENT_CORNER.name][-1])
        item["passed"] = (item["vref_3sigma"] <= VREF_CEILING and item["final"].ok_current
                          and item["string_hot"] <= STRING_BUDGET)
        log(f"finalist {item['score'].candidate.name}: drift {item['final'].worst:.3f} %, "
            f"VREF + 3 sigma {item['vref_3sigma']:.3f} V, string {item['string_hot'] * 1e6:.3f} uA, "
            f"{'pass' if item['passed'] else 'fail'}")
        if item["passed"] and chosen is None:
            chosen = item
    if chosen is None:
        raise RuntimeError("no finalist meets the headroom with 3 sigma of mismatch")

    # drift over mismatch samples at tt
    spread = Corner("tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch")
    lumped = replace(chosen["core"], name="chosen-string",
                     string=replace(chosen["string"], lumped=True))
    guess = char.vgs(lumped.diode, lumped.current)
    runs = simulate(workers, [lumped] * MISMATCH_SAMPLES, [guess] * MISMATCH_SAMPLES,
                    corners=[spread], seed=SPREAD_SEED)
    chosen["spread"] = [(drift_pct(run.vref[spread.name]),
                         budget.evaluate(list(TEMPERATURES) + [ROOM],
                                         list(run.vref[spread.name]) + [run.vref_room[spread.name]]))
                        for run in runs]
    log(f"tt mismatch drift, {elapsed()}")

    # cross-check at the worst corner
    corner = CORNER[chosen["final"].worst_corner]
    solved, _ = crosscheck(workers, chosen["core"], corner)
    chosen["crosscheck"] = dict(corner=corner.name, solved=solved,
                                simulated=chosen["ideal"].vref[corner.name])
    log(f"cross-check at {corner.name}, {elapsed()}")
    return dict(char=char, scores=scores, finalists=finalists, chosen=chosen,
                elapsed=time.monotonic() - started)


# ==============================================================================
# reports
# ==============================================================================

def choice(outcome):
    chosen, char = outcome["chosen"], outcome["char"]
    core, string, final = chosen["core"], chosen["string"], chosen["final"]
    plan = ladder_plan(string.units, string.feedback_tap, final.result.vref_room["tt"])
    offset, slope = char.resistor_room["rhigh"]
    return {
        "generated": f"reference_choice.json, generated by {COMMAND}; do not edit",
        "amplifier": "ideal gain block, estimate",
        "gain": plan["gain"],
        "resistor": {
            "material": core.resistor.material,
            "rhigh_share": core.rhigh_share,
            "segments": [{"material": s.material, "w_um": s.w, "l_um": s.l, "units": s.units}
                         for s in core.resistor.segments],
            "ohms_typ": round(resistor_ohms(char, core.resistor), 1),
        },
        "diode": {"w_um": core.diode.w, "l_um": core.diode.l, "units": core.diode.units},
        "vref_tt_27c_v": round(final.result.vref_room["tt"], 5),
        "diode_current_tt_27c_ua": round(final.result.current_room["tt"] * 1e6, 4),
        "ladder": {
            "units": string.units,
            "material": "rhigh",
            "unit_w_um": STRING_WIDTH,
            "unit_l_um": string.unit_l,
            "unit_ohms_typ": round(offset + slope * string.unit_l, 1),
            "feedback_tap": string.feedback_tap,
            "gain": plan["gain"],
            "first_trim_tap": plan["first_trim_tap"],
            "trim_taps": plan["trim_taps"],
            "step_pct_at_1v9": round(plan["step_pct_at_1v9"], 4),
            "step_pct_bottom": round(plan["step_pct_bottom"], 4),
            "string_current_ff_hot_100c_ua": round(chosen["string_hot"] * 1e6, 4),
        },
        "drift_pct": {name: round(value, 4) for name, value in final.drifts.items()},
        "worst_drift_pct": round(final.worst, 4),
        "worst_corner": final.worst_corner,
        "diode_current_ff_hot_100c_ua": round(final.diode_hot * 1e6, 4),
        "drift_mismatch_tt_pct": {
            "samples": MISMATCH_SAMPLES,
            "seed": SPREAD_SEED,
            "worst": round(max(item[0] for item in chosen["spread"]), 4),
            "worst_budget": round(max(item[1].total_pct for item in chosen["spread"]), 4),
        },
        "headroom": {
            "vref_ss_bcs_0c_v": round(chosen["vref_headroom"], 5),
            "sigma_v": round(chosen["sigma"], 5),
            "vref_plus_3sigma_v": round(chosen["vref_3sigma"], 5),
            "samples": MISMATCH_SAMPLES,
            "seed": chosen["seed"],
            "libraries": [f"{HEADROOM_CORNER.mos}_mismatch", f"{HEADROOM_CORNER.res}_mismatch"],
        },
    }


def core_from_choice(data):
    """The chosen core, ideal gain, rebuilt from reference_choice.json."""
    try:
        segments = tuple(Segment(s["material"], s["w_um"], s["l_um"], s["units"])
                         for s in data["resistor"]["segments"])
        diode = Diode(data["diode"]["w_um"], data["diode"]["l_um"], data["diode"]["units"])
        return Candidate(name="chosen", family="chosen", gain=float(data["gain"]),
                         rhigh_share=float(data["resistor"]["rhigh_share"]),
                         current=float(data["diode_current_tt_27c_ua"]) * 1e-6,
                         diode=diode, resistor=Resistor(segments))
    except (KeyError, TypeError) as error:
        raise ValueError(f"reference choice is incomplete: {error}") from None


def write_json(data, path):
    Path(path).write_text(json.dumps(data, indent=2) + "\n")


def table(header, rows):
    """reStructuredText simple table."""
    cells = [list(header)] + [[str(item) for item in row] for row in rows]
    widths = [max(len(row[col]) for row in cells) for col in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule, ""]


def section(number, title):
    heading = f"{number} {title}"
    return [heading, "-" * len(heading), ""]


def duration(seconds):
    minutes = max(1, math.ceil(seconds / 60.0))
    return "under one minute" if minutes == 1 else f"under {minutes} minutes"


def yes(flag):
    return "yes" if flag else "no"


def write_doc(outcome, data, path):
    chosen = outcome["chosen"]
    core, string, final, real = chosen["core"], chosen["string"], chosen["final"], chosen["real"]
    ladder, headroom = data["ladder"], data["headroom"]
    lock = ("tt", "ss_cold", "ff_hot")
    missed = [(name, value) for name, value in final.drifts.items() if value > DRIFT_TARGET]
    lines = [".. " + "-" * 77,
             ".. reference_sizing.rst  Reference core sizing, generated",
             ".. " + "-" * 77,
             f".. Generated by {COMMAND}, do not edit.",
             "",
             "Reference core sizing",
             "=====================",
             ""]

    # design
    lines += section(1, "Design")
    count = "one sg13_hv_nmos unit" if core.diode.units == 1 else \
        f"an array of {core.diode.units} sg13_hv_nmos units"
    lines += [f"MD is {count} of W/L = {core.diode.w:g}/{core.diode.l:g} µm. "
              f"R is {core.resistor.describe()} µm "
              f"({data['resistor']['ohms_typ'] / 1e6:.4f} MΩ at typical passives and 27 °C), "
              f"and the string's tap ratio sets G = {string.units}/{string.feedback_tap} = "
              f"{data['gain']:.5f}. VREF is {data['vref_tt_27c_v']:.4f} V with "
              f"{data['diode_current_tt_27c_ua']:.3f} µA in MD at tt and 27 °C.",
              "",
              "Every figure in this file is an ideal-amplifier estimate. A1 is an ideal gain "
              "block in the study decks, while MD, R and the string use the kit's models. The "
              f"figures were made by ``{COMMAND}`` in {duration(outcome['elapsed'])} on two "
              "cores.",
              "",
              "The chosen values are listed below.",
              ""]
    lines += table(["quantity", "value"], [
        ["G, exact tap ratio", f"{data['gain']:.5f}"],
        ["R", f"{core.resistor.describe()} µm"],
        ["R at typ, 27 °C", f"{data['resistor']['ohms_typ'] / 1e6:.4f} MΩ"],
        ["share of R in rhigh at typ", f"{core.rhigh_share:.4f}"],
        ["MD", f"{core.diode.describe()} µm"],
        ["VREF at tt, 27 °C", f"{data['vref_tt_27c_v']:.4f} V"],
        ["diode current at tt, 27 °C", f"{data['diode_current_tt_27c_ua']:.3f} µA"],
        ["worst drift, seven corners", f"{final.worst:.3f} % at {final.worst_corner}"],
        ["worst drift, lock corners", f"{max(final.drifts[c] for c in lock):.3f} %"],
    ])

    # drift
    lines += section(2, "Drift by corner")
    lines += ["The drift of VREF from 0 °C to 100 °C in 10 °C steps is listed below as peak to "
              "peak in percent of the mean. Trimmed VSET drifts by the same fraction, because the "
              "trim only picks a tap ratio. The column with the string replaces the exact gain "
              "by a high-gain block fed from the feedback tap of the string, drawn unit by unit. "
              "The last two columns take the drift as the largest departure from the 27 °C value "
              "and add the other terms of the set-point budget (0.41 %, 0.15 %, 0.10 % and "
              "0.10 %), judged against 1.5 %.",
              ""]
    rows = []
    for corner in CORNERS:
        result = budget.evaluate(list(TEMPERATURES) + [ROOM],
                                 list(final.result.vref[corner.name])
                                 + [final.result.vref_room[corner.name]])
        rows.append([corner.name, corner.mos, corner.res, f"{final.drifts[corner.name]:.3f}",
                     f"{drift_pct(real.vref[corner.name]):.3f}",
                     f"{final.result.vref_room[corner.name]:.4f}",
                     f"{result.drift_pct:.3f}", f"{result.total_pct:.3f}"])
    lines += table(["corner", "MOS", "passives", "drift (%)", "with string (%)",
                    "VREF at 27 °C (V)", "from 27 °C (%)", "budget (%)"], rows)
    over = [row for row in rows if float(row[-1]) > budget.LIMIT_PCT]
    for row in over:
        lines.append(f"The set-point budget at {row[0]} comes to {row[-1]} %, over the "
                     f"{budget.LIMIT_PCT:.1f} % row.")
    if over:
        lines.append("")
    if missed:
        for name, value in missed:
            lines.append(f"At {name} the drift is {value:.3f} %, which misses the 1.0 % row.")
        worst_lock = max(final.drifts[c] for c in lock)
        verdict = "within" if worst_lock <= DRIFT_TARGET else "outside"
        lines += ["", f"At the lock corners (tt, ss_cold, ff_hot) the worst drift is "
                  f"{worst_lock:.3f} %, {verdict} the 1.0 % row.", ""]
    else:
        lines += ["Every corner is within the 1.0 % row in this estimate.", ""]

    # headroom and currents
    lines += section(3, "Headroom, currents and trim window")
    lines += [f"Mismatch was sampled at ss with bcs passives and 0 °C from the kit's mismatch "
              f"libraries ({', '.join(headroom['libraries'])}), with {MISMATCH_SAMPLES} copies "
              f"of the core in one deck (seed {headroom['seed']}). Each copy holds MD, R and the string, "
              "whose upper and lower parts are lumped, so the spread contains the diode, R and "
              "the tap ratio. The sample standard deviation is taken as sigma. Without the "
              f"string, with the exact gain, sigma is {chosen['sigma_core'] * 1e3:.2f} mV.",
              "",
              "The constraints are listed below.",
              ""]
    window = max(abs(final.result.vref_room[c.name] / data["vref_tt_27c_v"] - 1.0) * 100.0
                 for c in CORNERS)
    relative = headroom["sigma_v"] / headroom["vref_ss_bcs_0c_v"]
    lines += table(["constraint", "value", "limit"], [
        ["VREF at ss, bcs, 0 °C", f"{headroom['vref_ss_bcs_0c_v']:.4f} V", ""],
        ["sigma of mismatch there", f"{headroom['sigma_v'] * 1e3:.2f} mV", ""],
        ["VREF plus 3 sigma", f"{headroom['vref_plus_3sigma_v']:.4f} V",
         f"{VREF_CEILING:.2f} V"],
        ["diode current at ff, bcs, 100 °C", f"{data['diode_current_ff_hot_100c_ua']:.3f} µA",
         f"{DIODE_BUDGET * 1e6:.1f} µA"],
        ["string current at ff, bcs, 100 °C", f"{ladder['string_current_ff_hot_100c_ua']:.3f} µA",
         f"{STRING_BUDGET * 1e6:.1f} µA"],
        ["VREF at 27 °C, largest departure from tt", f"{window:.2f} %", ""],
        ["the same plus 3 sigma", f"{window + 300.0 * relative:.2f} %", f"{WINDOW * 100:.0f} %"],
    ])
    lines += [f"The last row takes sigma in proportion to VREF ({relative * 100:.2f} % of VREF "
              "at ss, bcs, 0 °C). It is the reach the 64 taps need at 27 °C.", ""]

    spread = chosen["spread"]
    worst_spread = max(item[0] for item in spread)
    worst_total = max(item[1].total_pct for item in spread)
    lines += [f"Mismatch also moves the drift. Over {len(spread)} samples at tt with typical "
              f"passives (mos_tt_mismatch, res_typ_mismatch, seed {SPREAD_SEED}), the drift "
              f"ranges from {min(item[0] for item in spread):.3f} % to {worst_spread:.3f} %, and "
              f"the set-point budget of section 2 reaches {worst_total:.3f} % in the worst "
              "sample.",
              ""]

    # ladder
    lines += section(4, "Trim ladder")
    lines += ["The string plan is listed below. Tap indices count units from ground. The 64 trim "
              f"taps cover {SET_LOW:.3f} V to {SET_HIGH:.3f} V for VREF within "
              f"±{WINDOW * 100:.0f} % of its tt value.",
              ""]
    lines += table(["quantity", "value"], [
        ["string units", str(ladder["units"])],
        ["unit", f"rhigh {ladder['unit_w_um']:g} × {ladder['unit_l_um']:g} µm"],
        ["unit resistance at typ, 27 °C", f"{ladder['unit_ohms_typ'] / 1e3:.2f} kΩ"],
        ["feedback tap", str(ladder["feedback_tap"])],
        ["trim taps", f"{ladder['trim_taps'][0]} to {ladder['trim_taps'][-1]}"],
        ["relative step at 1.9 V", f"{ladder['step_pct_at_1v9']:.3f} %"],
        ["relative step at the bottom of the window", f"{ladder['step_pct_bottom']:.3f} %"],
    ])

    # attempts
    lines += section(5, "Attempts")
    lines += ["R is sized at typical passives and 27 °C for a stated MD current at tt, so the "
              "drift of a candidate does not depend on G. G only scales VREF, and it is set "
              "afterwards inside the window that closes the trim range and the headroom. "
              "The best candidate of each kind of attempt is listed below. The gain variants "
              "keep the material, MD and current of the best round-one candidate.",
              ""]
    rows = []
    for label in ("rhigh", "rppd", "series", "gain"):
        group = [entry for entry in outcome["scores"]
                 if entry.candidate.family == label and math.isfinite(entry.worst)]
        if group:
            top = rank(group)[0]
            rows.append([label, top.candidate.name, f"{top.worst:.3f}", top.worst_corner,
                         f"{max(top.drifts[c] for c in lock):.3f}",
                         yes(top.feasible and top.gain_inside)])
    lines += table(["attempt", "best candidate", "worst drift (%)", "at", "lock corners (%)",
                    "constraints met"], rows)
    if final.worst > DRIFT_TARGET:
        lines += [f"No candidate reached 1.0 % at all seven corners. The best worst-case drift "
                  f"found is {final.worst:.3f} % at {final.worst_corner}.", ""]
    lines += ["Every candidate tried is listed below in rank order. The current column is the MD "
              "current at ff, bcs, 100 °C. The G window is the range of G that closes the trim "
              "range and keeps VREF at ss, bcs, 0 °C plus a screening 3 sigma below "
              f"{VREF_CEILING:.2f} V. The last two columns say whether the candidate's own G "
              "lies in that window, and whether the current fits and the window is open.",
              ""]
    rows = []
    for entry in rank(outcome["scores"]):
        c = entry.candidate
        finite = math.isfinite(entry.worst)
        rows.append([c.name, c.family, f"{c.rhigh_share:.4f}", c.diode.describe(),
                     f"{c.current * 1e6:.2f}", f"{c.gain:.2f}",
                     f"{entry.worst:.3f}" if finite else entry.note,
                     entry.worst_corner, f"{entry.diode_hot * 1e6:.2f}" if finite else "-",
                     f"{entry.gains[0]:.2f}-{entry.gains[1]:.2f}" if entry.ok_gain else "none",
                     yes(entry.gain_inside), yes(entry.feasible)])
    lines += table(["name", "R", "rhigh share", "MD (µm)", "I tt (µA)", "G", "worst drift (%)",
                    "at", "I hot (µA)", "G window", "G inside", "ok"], rows)

    # finalists
    lines += section(6, "Finalists")
    lines += ["The best feasible candidates were given an exact tap ratio near the middle of "
              "their G window, rerun at every corner and sampled for mismatch. They are listed "
              "below in rank order, and the first that passes is chosen.",
              ""]
    rows = []
    for item in outcome["finalists"]:
        rows.append([item["score"].candidate.name, f"{item['core'].gain:.5f}",
                     f"{item['string'].units}/{item['string'].feedback_tap}",
                     f"{item['final'].worst:.3f}", f"{item['vref_3sigma']:.4f}",
                     f"{item['string_hot'] * 1e6:.3f}", yes(item["passed"])])
    lines += table(["candidate", "exact G", "string", "worst drift (%)", "VREF + 3 sigma (V)",
                    "string hot (µA)", "passed"], rows)

    # cross-check
    check = chosen["crosscheck"]
    solved, simulated = check["solved"], check["simulated"]
    lines += section(7, "Cross-check")
    lines += [f"At {check['corner']}, the worst corner of the chosen core, VREF(T) was solved "
              "again with scipy from Id(Vgs, T) of MD alone and R(T) of R alone, each from its "
              "own ngspice sweep, using VREF = G·Vgs and I = (G − 1)·Vgs/R. The two results are "
              "compared below.",
              ""]
    rows = [[f"{t}", f"{a:.5f}", f"{b:.5f}", f"{(b - a) * 1e3:+.3f}"]
            for t, a, b in zip(TEMPERATURES, simulated, solved)]
    lines += table(["T (°C)", "closed loop (V)", "solved (V)", "difference (mV)"], rows)
    lines += [f"The drift is {drift_pct(simulated):.3f} % in the closed loop and "
              f"{drift_pct(solved):.3f} % when solved from the separate sweeps.", ""]
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference core sizing study")
    parser.add_argument("--build", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "reference_sizing.rst"))
    parser.add_argument("--json", default=str(ROOT / "weybridge_cells" / "sizing" /
                                              "reference_choice.json"))
    args = parser.parse_args(argv)
    outcome = study(args.build)
    data = choice(outcome)
    write_json(data, args.json)
    write_doc(outcome, data, args.doc)
    print(json.dumps({key: data[key] for key in ("gain", "worst_drift_pct", "worst_corner")}))


if __name__ == "__main__":
    main()
