# ------------------------------------------------------------------------------
# test_sizing_crosscheck.py  Closed-loop drift against separate sweeps
# ------------------------------------------------------------------------------

import json
from dataclasses import replace

import numpy as np
import pytest

from weybridge_cells import ROOT
from weybridge_cells.sizing import reference as ref

CHOICE = ROOT / "weybridge_cells" / "sizing" / "reference_choice.json"

# Loose enough for the interpolation of Id(Vgs), tight enough for a factor of 2
# in R or a sign error in the drift.
CURVE_TOLERANCE_V = 0.5e-3
DRIFT_TOLERANCE   = 0.02


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    data = json.loads(CHOICE.read_text())
    core = ref.core_from_choice(data)
    corner = ref.CORNER[data["worst_corner"]]
    workers = ref.Workers(tmp_path_factory.mktemp("crosscheck"), count=1)
    guess = data["vref_tt_27c_v"] / data["gain"]
    closed = ref.simulate(workers, [core], [guess], corners=[corner])[0].vref[corner.name]
    return data, core, corner, workers, closed


@pytest.mark.ngspice
def test_closed_loop_matches_the_committed_figure(setup):
    data, core, corner, workers, closed = setup
    assert ref.drift_pct(closed) == pytest.approx(data["drift_pct"][corner.name], abs=0.01)


@pytest.mark.ngspice
def test_separate_sweeps_give_the_same_drift(setup):
    data, core, corner, workers, closed = setup
    solved, _ = ref.crosscheck(workers, core, corner)
    assert np.max(np.abs(solved - closed)) <= CURVE_TOLERANCE_V
    assert ref.drift_pct(solved) == pytest.approx(ref.drift_pct(closed), abs=DRIFT_TOLERANCE)
    slope_closed = np.sign(closed[-1] - closed[0])
    assert np.sign(solved[-1] - solved[0]) == slope_closed


@pytest.mark.ngspice
def test_doubled_resistor_is_caught(setup):
    data, core, corner, workers, closed = setup
    doubled = replace(core, resistor=ref.Resistor(tuple(
        replace(segment, units=2 * segment.units) for segment in core.resistor.segments)))
    solved, _ = ref.crosscheck(workers, doubled, corner)
    assert np.max(np.abs(solved - closed)) > CURVE_TOLERANCE_V
    assert abs(ref.drift_pct(solved) - ref.drift_pct(closed)) > DRIFT_TOLERANCE
