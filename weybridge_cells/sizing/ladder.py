# ------------------------------------------------------------------------------
# ladder.py         Trim window and switch tree of the tap ladder
# ------------------------------------------------------------------------------
"""Ladder plan of the trimmed tap ladder.

The window of the 64 trim taps is placed on VREF at 27 C and 3.3 V as the
reference bench prints it (``vref_cal_v``) on the extracted core, over the
lock corners, the crossings and three sigma of mismatch. The switch tree is
sized from one-device probes of the kit's sg13_hv_pmos. Run as
python3 -m weybridge_cells.sizing.ladder collect SET, after a signoff sim of
the reference bench, and python3 -m weybridge_cells.sizing.ladder plan.
"""

import argparse
import json
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ROOT
from ..checks import linearity
from . import budget
from .reference import SET_HIGH, SET_LOW, TRIM_TAPS
from .spice import OutputError, Workers, control, read_tables, run_ngspice

# ---- conditions --------------------------------------------------------------
COMMAND       = "python3 -m weybridge_cells.sizing.ladder"
CODE_MARGIN   = 2
SIGMAS        = 3.0
GAIN_UNITS    = (21, 8)
OLD_STRING    = {"units": 189, "feedback_tap": 72, "unit_l_um": 4.9}
UNIT_W        = 0.5
LENGTH_GRID   = 0.01
LEAST_UNITS   = 84
RUNS          = ROOT / "build" / "signoff" / "crossings.sim.reference" / "spec" / "reference"
STORE         = ROOT / "build" / "ladder_window"
CHOICE        = ROOT / "weybridge_cells" / "sizing" / "ladder_choice.json"
FIGURE        = "vref_cal_v"
CASES         = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold", "ss_bcs", "ff_wcs")
SAMPLE_SETS   = ("mc_tt", "mc_ss_bcs")
SAMPLES       = 40

# ---- set-point budget, other lines (%) ---------------------------------------
# The trim line is the half step at the bottom of the window, which the plan
# works out; the others are the budget's own lines.
BUDGET_LINES  = {"reference drift": 0.63, "comparator offset": budget.OFFSET_PCT,
                 "comparator delay": 0.03, "supply sensitivity": budget.SUPPLY_PCT,
                 "string ratio mismatch": budget.STRING_PCT}

# ---- switch tree -------------------------------------------------------------
LEVELS        = 6
SWITCH_L      = 0.45
SWITCH_WIDTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
SETTLE_US     = 10.0
SETTLE_LSB    = 0.1
LEAK_LSB      = 0.05
TREE_SHARE    = 0.10
VDDA_LOW      = 2.5
HEADROOM      = 0.25
# Comparator input device of the plan (about 250 um2), and the VSET pin: a
# bond pad of the kit's 80 um size with every metal stacked, about 0.22 pF
# from its Metal1 area to the substrate, and its route. A tester on the pin
# adds its own load and waits for it.
GATE_W        = 25.0
GATE_L        = 10.0
PIN_F         = 0.25e-12


# ==============================================================================
# measured VREF
# ==============================================================================

def read_figure(text, name=FIGURE):
    """The one value printed as `name = number` in a bench log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise OutputError(f"{len(found)} lines of {name}, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise OutputError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value) or value <= 0.0:
        raise OutputError(f"{name} = {value} is not a positive voltage")
    return value


def collect(name, runs=RUNS, store=STORE):
    """Copy the run logs of one signoff sim of the reference bench into the store."""
    runs = Path(runs)
    logs = sorted(runs.glob("*/run.log"))
    if not logs:
        raise OutputError(f"no run logs under {runs}")
    target = Path(store) / name
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for log in logs:
        read_figure(log.read_text())
        shutil.copy(log, target / f"{log.parent.name}.log")
    return len(logs)


def load_set(folder):
    """Values of every log in one stored set, by run name."""
    folder = Path(folder)
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise OutputError(f"no stored runs in {folder}")
    return {log.stem: read_figure(log.read_text()) for log in logs}


def sample_values(values, count=SAMPLES):
    """The mismatch samples of a set, in sample order."""
    samples = {}
    for name, value in values.items():
        match = re.fullmatch(r".+_sample_(\d+)", name)
        if match:
            samples[int(match.group(1))] = value
    if len(samples) != count or sorted(samples) != list(range(1, count + 1)):
        raise OutputError(f"{len(samples)} mismatch samples, samples 1 to {count} expected")
    return [samples[key] for key in sorted(samples)]


def relative_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("sigma needs at least two finite values")
    return float(values.std(ddof=1) / values.mean())


# ==============================================================================
# trim window
# ==============================================================================

@dataclass(frozen=True)
class Window:
    units: int
    feedback_tap: int
    first_tap: int
    code_low: int
    code_high: int
    tap_low: float
    tap_high: float

    @property
    def margin(self):
        return min(self.code_low, TRIM_TAPS - 1 - self.code_high)

    @property
    def half_step_pct(self):
        return 50.0 / self.tap_low

    @property
    def trim_taps(self):
        return list(range(self.first_tap, self.first_tap + TRIM_TAPS))


def code_for(target, vref, units, first_tap):
    """Calibrated code: the tap whose voltage lies nearest the target."""
    return round(target * units / vref) - first_tap


def place_window(units, vref_high, vref_low, gain_units=GAIN_UNITS):
    """Trim taps of an N-unit string placed so that both set-point ends keep the margin.

    Returns None where no placement keeps CODE_MARGIN codes at both ends.
    """
    big, small = gain_units
    if units % big:
        raise ValueError(f"{units} units give no exact gain {big}/{small}")
    if not 0.0 < vref_low <= vref_high:
        raise ValueError(f"bad VREF range {vref_low} .. {vref_high}")
    feedback = units // big * small
    tap_low = SET_LOW * units / vref_high
    tap_high = SET_HIGH * units / vref_low
    choices = []
    for first in range(feedback + 1, units - TRIM_TAPS + 1):
        low = code_for(SET_LOW, vref_high, units, first)
        high = code_for(SET_HIGH, vref_low, units, first)
        if low >= CODE_MARGIN and high <= TRIM_TAPS - 1 - CODE_MARGIN:
            choices.append((min(low, TRIM_TAPS - 1 - high), -abs(low - (TRIM_TAPS - 1 - high)),
                            first, low, high))
    if not choices:
        return None
    _, _, first, low, high = max(choices)
    return Window(units, feedback, first, low, high, tap_low, tap_high)


def choose_window(vref_high, vref_low, largest=OLD_STRING["units"]):
    """The longest string of exact gain whose window keeps the margin at both ends."""
    big = GAIN_UNITS[0]
    for units in range(largest - largest % big, LEAST_UNITS - 1, -big):
        window = place_window(units, vref_high, vref_low)
        if window is not None:
            return window
    raise ValueError(f"no string closes the window over {vref_low:.4f} .. {vref_high:.4f} V")


def budget_total(half_step_pct):
    if not math.isfinite(half_step_pct) or half_step_pct < 0.0:
        raise ValueError("the half step must be a finite non-negative share")
    return half_step_pct + sum(BUDGET_LINES.values())


def unit_length(units, offset, slope, old=OLD_STRING):
    """Unit length that keeps the whole string's resistance, on the grid."""
    if units < 1 or slope <= 0.0:
        raise ValueError("bad string for the unit length")
    total = old["units"] * (offset + slope * old["unit_l_um"])
    length = (total / units - offset) / slope
    return round(round(length / LENGTH_GRID) * LENGTH_GRID, 2)


# ==============================================================================
# switch tree, hand figures
# ==============================================================================

def thevenin(total_ohms, tap, units):
    """Source resistance of the string at a tap."""
    if not 0 < tap < units:
        raise ValueError(f"tap {tap} is not inside a {units}-unit string")
    share = tap / units
    return total_ohms * share * (1.0 - share)


def settle_time(source_ohms, switch_ohms, node_farads, load_farads, step_lsb,
                levels=LEVELS, target_lsb=SETTLE_LSB):
    """Single-pole settling to target_lsb from a step, with the Elmore time constant.

    Each of the tree's nodes below VSET carries node_farads and is reached
    through the string and the switches below it.
    """
    values = (source_ohms, switch_ohms, node_farads, load_farads, step_lsb)
    if not all(math.isfinite(v) and v >= 0.0 for v in values) or step_lsb <= target_lsb:
        raise ValueError("settling needs finite non-negative figures and a step above the target")
    tau = (source_ohms + levels * switch_ohms) * load_farads
    tau += sum((source_ohms + k * switch_ohms) * node_farads for k in range(levels))
    return tau * math.log(step_lsb / target_lsb), tau


def choose_switch(rows):
    """The narrowest width that settles in time, leaks within its share and adds
    at most TREE_SHARE to the bare load's settling."""
    fit = [row for row in rows if row["settle_us"] <= SETTLE_US and row["leak_lsb"] < LEAK_LSB
           and row["tree_share"] <= TREE_SHARE]
    if not fit:
        raise ValueError("no switch width settles within "
                         f"{SETTLE_US:g} us with its leakage below {LEAK_LSB:g} LSB")
    return min(fit, key=lambda row: row["w_um"])


# ==============================================================================
# device probes
# ==============================================================================

def pmos_probe(workers, mos, res, temperature, widths, vdda, vsource):
    """On resistance, drain capacitance and off current of one switch per width."""
    lines = [f"* switch probe {mos}", f".lib cornerMOShv.lib {mos}", f".lib cornerRES.lib {res}",
             ".option reltol=1e-6 abstol=1e-15", "vwell well 0 {0}".format(vdda),
             f"vs src 0 {vsource}", "vlow low 0 0"]
    vectors = []
    for index, w in enumerate(widths):
        # on: gate low, 10 mV across
        lines.append(f"von{index} src d{index} 0.01")
        lines.append(f"Xon{index} d{index} low src well sg13_hv_pmos w={w:g}u l={SWITCH_L:g}u ng=1 m=1")
        # off: gate at the well, 1 V across
        lines.append(f"voff{index} o{index} 0 {vsource - 1.0}")
        lines.append(f"Xoff{index} o{index} well src well sg13_hv_pmos w={w:g}u l={SWITCH_L:g}u ng=1 m=1")
        vectors += [f"i(von{index})", f"i(voff{index})",
                    f"@n.xon{index}.nsg13_hv_pmos[cdd]", f"@n.xon{index}.nsg13_hv_pmos[cgg]"]
    analyses = [(f"option temp={temperature:g}\nop", "switch", vectors)]
    text = "\n".join(lines + control(analyses)) + "\n"
    stem = f"switch_{mos}_{temperature:g}"

    def job(folder):
        run_ngspice(text, folder, stem)
        return read_tables(folder, "switch", vectors, rows=1)

    table = workers.map([job])[0]
    rows = []
    for index, w in enumerate(widths):
        on = abs(table[f"i(von{index})"][0])
        rows.append({"w_um": w, "on_ohms": 0.01 / on,
                     "off_amps": abs(table[f"i(voff{index})"][0]),
                     "drain_farads": abs(table[f"@n.xon{index}.nsg13_hv_pmos[cdd]"][0]),
                     "gate_farads": abs(table[f"@n.xon{index}.nsg13_hv_pmos[cgg]"][0])})
    return rows


def resistor_probe(workers, res, temperature, material="rhigh"):
    """(offset, slope) of a unit of the string's width, ohms and ohms per um."""
    lengths = (4.0, 8.0)
    lines = [f"* unit probe {res}", ".lib cornerMOShv.lib mos_tt", f".lib cornerRES.lib {res}",
             "vtop top 0 1"]
    vectors = []
    for index, length in enumerate(lengths):
        lines.append(f"XR{index} top p{index} 0 {material} w={UNIT_W:g}u l={length:g}u m=1 b=0")
        lines.append(f"VR{index} p{index} 0 0")
        vectors.append(f"i(vr{index})")
    text = "\n".join(lines + control([(f"option temp={temperature:g}\nop", "unit", vectors)])) + "\n"

    def job(folder):
        run_ngspice(text, folder, f"unit_{material}_{res}")
        return read_tables(folder, "unit", vectors, rows=1)

    table = workers.map([job])[0]
    ohms = [1.0 / table[v][0] for v in vectors]
    slope = (ohms[1] - ohms[0]) / (lengths[1] - lengths[0])
    return ohms[0] - slope * lengths[0], slope


def gate_probe(workers):
    """Gate capacitance of the comparator's input device, biased as a follower would be."""
    lines = ["* gate probe", ".lib cornerMOShv.lib mos_ss", "vg g 0 1.95", "vd d 0 2.5",
             "vs s 0 0.9",
             f"Xg d g s 0 sg13_hv_nmos w={GATE_W:g}u l={GATE_L:g}u ng=1 m=1"]
    vectors = ["@n.xg.nsg13_hv_nmos[cgg]"]
    text = "\n".join(lines + control([("option temp=0\nop", "gate", vectors)])) + "\n"

    def job(folder):
        run_ngspice(text, folder, "gate")
        return read_tables(folder, "gate", vectors, rows=1)

    return abs(workers.map([job])[0][vectors[0]][0])


# ==============================================================================
# DNL from the extracted string
# ==============================================================================

def subcircuit(text, name):
    """Element lines of one subcircuit of a netlist, continuation lines joined."""
    lines, inside, header = [], False, None
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        if inside and line.lower().startswith(".ends"):
            return header, lines
        if inside and line and not line.startswith("*"):
            lines.append(line)
        if line.lower().startswith(".subckt") and line.split()[1] == name:
            inside, header = True, line.split()[2:]
    raise OutputError(f"no complete subcircuit {name}")


def _ohms(word):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmun])?", word.lower())
    if not match:
        raise OutputError(f"unreadable value {word}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def string_network(text, units, name="ladder_string"):
    """Conductance branches of the extracted string: resistor units from the
    unit lines of the corner, units = {material: (offset, slope)}, parasitic
    resistors as extracted."""
    ports, lines = subcircuit(text, name)
    branches = []
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            material = next((word for word in words[1:] if word in units), None)
            if material is None:
                raise OutputError(f"unexpected device in {name}: {line}")
            offset, slope = units[material]
            fields = dict(word.split("=", 1) for word in words if "=" in word)
            length_um = _ohms(fields["l"]) * 1e6
            branches.append((words[1], words[2], offset + slope * length_um))
        elif kind == "R":
            branches.append((words[1], words[2], _ohms(words[3])))
        elif kind != "C":
            raise OutputError(f"unexpected element in {name}: {line}")
    return ports, branches


def tap_voltages(ports, branches, top="VREF", bottom="GND", taps=TRIM_TAPS):
    """Node voltages of the string with 1 V across it, at T0 .. T63."""
    nodes = sorted({node for a, b, _ in branches for node in (a, b)} - {top, bottom})
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    rhs = np.zeros(len(nodes))
    for a, b, ohms in branches:
        if ohms <= 0.0:
            raise OutputError(f"non-positive resistance between {a} and {b}")
        g = 1.0 / ohms
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += g
                if there in index:
                    matrix[index[here], index[there]] -= g
                elif there == top:
                    rhs[index[here]] += g
    # nodes that reach no branch (bodies) are held by a tiny conductance
    matrix += np.eye(len(nodes)) * 1e-18
    solution = np.linalg.solve(matrix, rhs)
    missing = [f"T{code}" for code in range(taps) if f"T{code}" not in index]
    if missing:
        raise OutputError(f"the string has no node {missing[0]}")
    return [float(solution[index[f"T{code}"]]) for code in range(taps)]


def run_conditions(deck):
    """Passive corner and temperature of a signoff run deck."""
    res = re.search(r"^\.lib \S*cornerRES\.lib (\S+)", deck, flags=re.MULTILINE)
    temp = re.search(r"^\.temp (\S+)", deck, flags=re.MULTILINE)
    if not (res and temp):
        raise OutputError("the run deck names no resistor corner or temperature")
    return res.group(1), float(temp.group(1))


def dnl_against_hand(folder, string_folder, build=None):
    """(hand DNL, bench DNL) of one ladder bench run folder, both in LSB. The
    extracted string is read from the cells of a run that holds ladder_string
    as a cell of its own (a reference bench run at the same corner)."""
    folder = Path(folder)
    res, temperature = run_conditions((folder / "run.sp").read_text())
    if run_conditions((Path(string_folder) / "run.sp").read_text()) != (res, temperature):
        raise OutputError("the two runs are not at the same corner")
    workers = Workers(build or ROOT / "build" / "ladder_sizing")
    corner = res.replace("_mismatch", "")
    lines = {material: resistor_probe(workers, corner, temperature, material)
             for material in ("rhigh", "rppd")}
    ports, branches = string_network((Path(string_folder) / "cells.spice").read_text(), lines)
    hand = linearity.dnl(tap_voltages(ports, branches))
    bench = linearity.dnl(linearity.parse((folder / "run.log").read_text()))
    return hand, bench


# ==============================================================================
# schematic check of the tree
# ==============================================================================

NETLISTS = ROOT / "build" / "netlists"
RELEASE  = 1.01e-6
TAPS     = " ".join(f"t{code}" for code in range(TRIM_TAPS))
BITS     = " ".join(f"lq{bit}" for bit in range(LEVELS))


def code_levels(code, high):
    return [high if code >> bit & 1 else 0.0 for bit in range(LEVELS)]


def tree_deck(mos, res, temperature, vdda, vref, gate_farads, string, codes):
    """String and tree from the schematic netlists, fed from an ideal VREF, with
    the comparator's input capacitance and the pin's on VSET. codes is ("op",
    code) for an operating point or ("step", first, second) for VSET released
    at 1 us from the tap of the first code, with the tree set to the second.
    string is (units, first trim tap).

    The step is made by a bench-only conductance that holds VSET and fades out,
    not by switching the bits: the gate edges couple into the string, and the
    kit's rhigh model then stops the transient with a timestep too small at a
    string node.
    """
    lines = [f"* tree check {mos}", f".lib cornerMOShv.lib {mos}", f".lib cornerRES.lib {res}",
             ".option reltol=1e-4 klu"]
    for cell in ("ladder_string", "trim_ladder"):
        path = NETLISTS / f"{cell}.spice"
        if not path.is_file():
            raise OutputError(f"no netlist {path}: run make netlists")
        lines.append(f".include {path}")
    code = codes[1] if codes[0] == "op" else codes[2]
    lines += [f"vdda vdda 0 {vdda:g}", f"vref vref 0 {vref:g}",
              f"xstring vref 0 fb {TAPS} ladder_string",
              f"xtrim vdda 0 vset {BITS} {TAPS} trim_ladder",
              f"cgate vset 0 {gate_farads:g}", f"cpin vset 0 {PIN_F:g}"]
    for bit, level in enumerate(code_levels(code, vdda)):
        lines.append(f"vlq{bit} lq{bit} 0 {level:g}")
    if codes[0] == "op":
        analyses = [(f"option temp={temperature:g}\nop", "tree", ["v(vset)", f"v(t{code})"])]
    else:
        start = vref * (string[1] + codes[1]) / string[0]
        lines += ["vhold hold 0 pwl(0 1 1u 1 1.01u 0)",
                  f"bhold vset 0 i = v(hold) * 1m * (v(vset) - {start:.6f})",
                  f".save v(vset) v(t{codes[1]}) v(t{code})"]
        analyses = [(f"option temp={temperature:g}\ntran 20n 41u 0 20n", "tree",
                     ["v(vset)", f"v(t{codes[1]})", f"v(t{code})"])]
    return "\n".join(lines + control(analyses)) + "\n"


def simulated_settle(table, first, second, lsb, target=SETTLE_LSB):
    """Time from the code change until VSET stays within target LSB of the new tap."""
    time = table["scale"]
    error = np.abs(table["v(vset)"] - table[f"v(t{second})"]) / lsb
    outside = np.flatnonzero((error > target) & (time >= RELEASE))
    if outside.size == 0:
        raise OutputError("VSET never left the new tap: the step did not happen")
    last = outside[-1]
    if last == time.size - 1:
        raise OutputError("VSET had not settled at the end of the run")
    return float(time[last + 1] - RELEASE)


def check_tree(choice, build=None, log=print):
    """Schematic figures of the chosen tree beside the plan's hand figures."""
    workers = Workers(build or ROOT / "build" / "ladder_sizing")
    tree, ladder = choice["tree"], choice["ladder"]
    # VDDA at its lowest throttle point keeps the headroom above VREF
    cold_vref = VDDA_LOW - HEADROOM
    lsb = cold_vref / ladder["units"]
    chosen = next(row for row in tree["widths"] if row["w_um"] == tree["switch_w_um"])
    string = (ladder["units"], ladder["first_trim_tap"])
    results = {}
    for first, second in ((0, TRIM_TAPS - 1), (TRIM_TAPS - 1, 0)):
        text = tree_deck("mos_ss", "res_wcs", 0.0, VDDA_LOW, cold_vref,
                         tree["comparator_gate_farads"], string, ("step", first, second))
        stem = f"tree_step_{first}_{second}"

        def job(folder, text=text, stem=stem):
            run_ngspice(text, folder, stem)
            return read_tables(folder, "tree", ["v(vset)", f"v(t{first})", f"v(t{second})"])

        table = workers.map([job])[0]
        results[f"settle_{first}_{second}_us"] = simulated_settle(table, first, second, lsb) * 1e6
    hot_vref = choice["vref_cal_v"]["ff_hot"]
    hot_lsb = hot_vref / ladder["units"]
    shifts = []
    for code in (0, 31, 32, TRIM_TAPS - 1):
        text = tree_deck("mos_ff", "res_bcs", 100.0, 3.6, hot_vref,
                         tree["comparator_gate_farads"], string, ("op", code))

        def job(folder, text=text, code=code):
            run_ngspice(text, folder, f"tree_leak_{code}")
            return read_tables(folder, "tree", ["v(vset)", f"v(t{code})"], rows=1)

        table = workers.map([job])[0]
        shifts.append(abs(table["v(vset)"][0] - table[f"v(t{code})"][0]) / hot_lsb)
    results["leak_lsb"] = max(shifts)
    log(f"settling 0 -> 63: {results['settle_0_63_us']:.2f} us, 63 -> 0: "
        f"{results['settle_63_0_us']:.2f} us (hand {chosen['settle_us']:.2f} us)")
    log(f"leakage shift at ff, 100 C: {results['leak_lsb']:.2e} LSB "
        f"(hand {chosen['leak_lsb']:.2e} LSB)")
    return results


# ==============================================================================
# plan
# ==============================================================================

def spread(store=STORE):
    corners = load_set(Path(store) / "corners")
    missing = [case for case in CASES if case not in corners]
    if missing:
        raise OutputError(f"no VREF at {', '.join(missing)}")
    sigmas = {}
    for name in SAMPLE_SETS:
        sigmas[name] = relative_sigma(sample_values(load_set(Path(store) / name)))
    return corners, sigmas


def extremes(corners, cases=CASES):
    """(case of the lowest VREF, case of the highest)."""
    return (min(cases, key=lambda case: corners[case]),
            max(cases, key=lambda case: corners[case]))


def plan(store=STORE, build=None, log=print):
    corners, sigmas = spread(store)
    sigma = max(sigmas.values())
    low_case, high_case = extremes(corners)
    vref_high = corners[high_case] * (1.0 + SIGMAS * sigma)
    vref_low = corners[low_case] * (1.0 - SIGMAS * sigma)
    window = choose_window(vref_high, vref_low)
    log(f"VREF at 27 C, 3.3 V: {corners[low_case]:.4f} V ({low_case}) to "
        f"{corners[high_case]:.4f} V ({high_case}); sigma {100 * sigma:.3f} %")
    log(f"window over {vref_low:.4f} .. {vref_high:.4f} V: {window.units} units, feedback tap "
        f"{window.feedback_tap}, trim taps {window.first_tap}..{window.trim_taps[-1]}, "
        f"codes {window.code_low}..{window.code_high}")

    workers = Workers(build or ROOT / "build" / "ladder_sizing")
    hot_offset, hot_slope = resistor_probe(workers, "res_bcs", 100.0)
    length = unit_length(window.units, hot_offset, hot_slope)
    typical_offset, typical_slope = resistor_probe(workers, "res_typ", 27.0)
    typical_total = window.units * (typical_offset + typical_slope * length)

    # ---- switches at ss_cold, lowest throttle point ------------------------------
    cold_offset, cold_slope = resistor_probe(workers, "res_wcs", 0.0)
    cold_total = window.units * (cold_offset + cold_slope * length)
    worst_tap = min(window.trim_taps, key=lambda tap: abs(tap / window.units - 0.5))
    source = thevenin(cold_total, worst_tap, window.units)
    switches = pmos_probe(workers, "mos_ss", "res_wcs", 0.0, SWITCH_WIDTHS, VDDA_LOW,
                          SET_HIGH)
    gate = gate_probe(workers)
    load = gate + PIN_F
    step = TRIM_TAPS - 1
    rows = []
    for entry in switches:
        # two switch drains and one source on each node of the path, two drains on VSET
        node = 3.0 * entry["drain_farads"]
        settle, tau = settle_time(source, entry["on_ohms"], node,
                                  load + 2.0 * entry["drain_farads"], step)
        bare, _ = settle_time(source, 0.0, 0.0, load, step)
        rows.append(dict(entry, settle_us=settle * 1e6, tau_us=tau * 1e6,
                         tree_share=settle / bare - 1.0))

    # ---- leakage at ff, 100 C, 3.6 V ------------------------------------------
    hot = pmos_probe(workers, "mos_ff", "res_bcs", 100.0, SWITCH_WIDTHS, 3.6, SET_LOW)
    hot_total = window.units * (hot_offset + hot_slope * length)
    hot_source = thevenin(hot_total, worst_tap, window.units)
    lsb_hot = corners["ff_hot"] / window.units
    for row, entry in zip(rows, hot):
        # one off switch beside each of the six nodes of the path
        leak = LEVELS * entry["off_amps"]
        row["leak_lsb"] = leak * hot_source / lsb_hot

    chosen = choose_switch(rows)
    budget_pct = budget_total(window.half_step_pct)
    choice = {
        "generated": f"ladder_choice.json, generated by {COMMAND} plan; do not edit",
        "vref_cal_v": {case: round(corners[case], 5) for case in CASES},
        "sigma_pct": {name: round(100 * value, 4) for name, value in sigmas.items()},
        "vref_window_v": [round(vref_low, 5), round(vref_high, 5)],
        "ladder": {"units": window.units, "material": "rhigh", "unit_w_um": UNIT_W,
                   "unit_l_um": length, "feedback_tap": window.feedback_tap,
                   "gain": window.units / window.feedback_tap, "first_trim_tap": window.first_tap,
                   "trim_taps": window.trim_taps, "code_low": window.code_low,
                   "code_high": window.code_high, "code_margin": window.margin,
                   "half_step_pct": round(window.half_step_pct, 4),
                   "budget_total_pct": round(budget_pct, 4),
                   "string_ohms_typ": round(typical_total, 1)},
        "tree": {"levels": LEVELS, "switch_w_um": chosen["w_um"], "switch_l_um": SWITCH_L,
                 "source_ohms_ss_cold": round(source, 1), "load_farads": load,
                 "comparator_gate_farads": gate, "pin_farads": PIN_F,
                 "widths": [{key: (float(f"{value:.6g}") if isinstance(value, float) else value)
                             for key, value in row.items()} for row in rows]},
    }
    return choice


def write_choice(choice, path=CHOICE):
    Path(path).write_text(json.dumps(choice, indent=1) + "\n")


def report(choice, log=print):
    ladder, tree = choice["ladder"], choice["tree"]
    log(f"unit {ladder['unit_w_um']:g} x {ladder['unit_l_um']:g} um; half step at the bottom "
        f"{ladder['half_step_pct']:.3f} %; budget total {ladder['budget_total_pct']:.3f} %")
    log(f"string source at ss_cold {tree['source_ohms_ss_cold'] / 1e3:.0f} kohm; load "
        f"{tree['load_farads'] * 1e12:.3f} pF")
    for row in tree["widths"]:
        log(f"  w {row['w_um']:4.1f} um: Ron {row['on_ohms'] / 1e3:7.2f} kohm, Cdd "
            f"{row['drain_farads'] * 1e15:5.2f} fF, off {row['off_amps']:.2e} A, settle "
            f"{row['settle_us']:6.2f} us, tree share {100 * row['tree_share']:5.1f} %, "
            f"leak {row['leak_lsb']:.2e} LSB")
    log(f"switch w {tree['switch_w_um']:g} um, l {tree['switch_l_um']:g} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim window and switch tree of the ladder")
    commands = parser.add_subparsers(dest="command", required=True)
    store = commands.add_parser("collect", help="store the logs of the last reference sim")
    store.add_argument("name", choices=("corners",) + SAMPLE_SETS)
    commands.add_parser("plan", help="place the window and size the switches")
    commands.add_parser("tree", help="settling and leakage of the tree schematic")
    check = commands.add_parser("dnl", help="DNL of a ladder bench run against the extracted string")
    check.add_argument("folder", type=Path, help="ladder bench run folder")
    check.add_argument("string_folder", type=Path, help="reference bench run folder")
    args = parser.parse_args(argv)
    if args.command == "tree":
        check_tree(json.loads(CHOICE.read_text()))
        return 0
    if args.command == "dnl":
        (hand, hand_code), (bench, bench_code) = dnl_against_hand(args.folder, args.string_folder)
        print(f"hand DNL {hand:.4f} LSB at code {hand_code}; bench DNL {bench:.4f} LSB "
              f"at code {bench_code}")
        return 0
    if args.command == "collect":
        count = collect(args.name)
        print(f"stored {count} runs as {args.name}")
        return 0
    choice = plan()
    report(choice)
    write_choice(choice)
    print(f"wrote {CHOICE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
