# ------------------------------------------------------------------------------
# test_comparator_figures.py    Comparator bench post script
# ------------------------------------------------------------------------------

import math
import re

import pytest

from weybridge_cells import ROOT
from weybridge_cells.checks import comparator

VDDA = 3.0
VSET = 1.9


# ---- a model comparator on the bench's schedule ------------------------------
# A single-pole stage of gain `gain` and lag `lag` whose output stage trips
# where AOUT reaches 0.5 V, with the falling trip `hysteresis` lower.
def schedule_value(schedule, time):
    points = schedule.points
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (time - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def model_run(path, schedule=comparator.COMPARATOR, stop=None, gain=1000.0, lag=3e-6, offset=0.2e-3,
              hysteresis=5e-3, step=0.5e-6, i_gain=1.1e-6, i_output=0.09e-6, never_trips=False):
    stop = schedule.points[-1][0] + 5e-6 if stop is None else stop
    rising = VSET + offset
    falling = rising - hysteresis
    high = True
    rows = []
    count = int(round(stop / step))
    for index in range(count + 1):
        time = index * step
        vcell = VSET + schedule_value(schedule, time)
        seen = VSET + schedule_value(schedule, max(time - lag, 0.0))
        if not never_trips:
            if high and seen >= rising:
                high = False
            elif not high and seen <= falling:
                high = True
        aout = min(max(0.5 + gain * (seen - rising), 0.0), VDDA - 0.3) if high else VDDA - 0.3
        out = VDDA if high else 0.0
        rows.append([time, vcell, VSET, aout, out, VDDA, i_gain, i_output])
    header = " ".join(comparator.COLUMNS)
    text = header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    path.write_text(text)
    return path


def log(folder, *cases):
    lines = ["Circuit: * run"] + [f"case {tag} vdda {VDDA} vset {vset}" for tag, vset in cases]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def printed(capsys):
    out = capsys.readouterr().out
    values = {}
    for name, number in re.findall(r"^(\w+) = (\S+)$", out, re.M):
        values.setdefault(name, []).append(float(number))
    return values


# ---- figures of a model run ---------------------------------------------------
def test_model_figures(tmp_path, capsys):
    model_run(tmp_path / "run_supply.txt")
    log(tmp_path, ("supply", VSET))
    assert comparator.main([str(tmp_path)]) == 0
    values = printed(capsys)
    assert values["gain_db"][0] == pytest.approx(60.0, abs=0.2)
    assert values["offset_mv"][0] == pytest.approx(0.2, abs=0.02)
    assert values["hysteresis_mv"][0] == pytest.approx(5.0, abs=0.05)
    assert values["delay_us"][0] == pytest.approx(3.0, abs=0.6)
    assert values["i_gain_ua"] == pytest.approx([1.1, 1.1])
    assert values["i_output_ua"] == pytest.approx([0.09, 0.09])


def test_lag_moves_only_the_delay(tmp_path):
    short = comparator.case_figures(comparator.read_columns(model_run(tmp_path / "a.txt", lag=1e-6)), VSET)
    long = comparator.case_figures(comparator.read_columns(model_run(tmp_path / "b.txt", lag=4e-6)), VSET)
    assert long["delay_us"] - short["delay_us"] == pytest.approx(3.0, abs=0.6)
    assert long["offset_mv"] == pytest.approx(short["offset_mv"], abs=0.02)
    assert long["hysteresis_mv"] == pytest.approx(short["hysteresis_mv"], abs=0.05)


def test_lag_correction_by_hand():
    # 10 V/s reads 30 uV high with a 3 us lag; the fast ramp then shows 2.717 us
    trip, lag = comparator.lag_corrected(1.90003, 3e-6 * (1 - 10.0 / 106.0), 10.0, 106.0)
    assert lag == pytest.approx(3e-6)
    assert trip == pytest.approx(1.9, abs=1e-9)
    with pytest.raises(comparator.ComparatorError):
        comparator.lag_corrected(1.9, 1e-6, 106.0, 10.0)


@pytest.mark.parametrize("gains", [(316.0, 3162.0), (3162.0, 316.0)])
def test_every_case_printed_in_order(tmp_path, capsys, gains):
    model_run(tmp_path / "run_first.txt", gain=gains[0])
    model_run(tmp_path / "run_second.txt", gain=gains[1])
    log(tmp_path, ("first", VSET), ("second", VSET))
    assert comparator.main([str(tmp_path)]) == 0
    values = printed(capsys)
    expected = [20 * math.log10(gain) for gain in gains]
    assert values["gain_db"] == pytest.approx(expected, abs=0.3)


def test_gain_just_below_50_db(tmp_path):
    figures = comparator.case_figures(comparator.read_columns(model_run(tmp_path / "r.txt", gain=310.0)), VSET)
    assert figures["gain_db"] == pytest.approx(49.83, abs=0.1)
    assert figures["gain_db"] < 50.0


def test_rising_only_case(tmp_path):
    path = model_run(tmp_path / "r.txt", stop=245e-6)
    figures = comparator.case_figures(comparator.read_columns(path), VSET)
    assert "delay_us" not in figures and "hysteresis_mv" not in figures
    # the trip point of a 10 V/s ramp is read one lag high
    assert figures["offset_mv"] == pytest.approx(0.2 + 10.0 * 3e-6 * 1e3, abs=0.02)


def test_offset_schedule(tmp_path, capsys):
    model_run(tmp_path / "run_offset.txt", schedule=comparator.OFFSET, offset=-2.5e-3)
    log(tmp_path, ("offset", VSET))
    assert comparator.main(["--offset", str(tmp_path)]) == 0
    values = printed(capsys)
    assert values["offset_mv"][0] == pytest.approx(-2.5 + 20.0 * 3e-6 * 1e3, abs=0.02)


# ---- failures -----------------------------------------------------------------
def failed(capsys, code):
    assert code == 1
    values = printed(capsys)
    assert values["gain_db"] == [-999.0]
    assert values["offset_mv"] == [999.0]
    assert values["delay_us"] == [1e6]


def test_never_trips(tmp_path, capsys):
    model_run(tmp_path / "run_supply.txt", never_trips=True)
    log(tmp_path, ("supply", VSET))
    failed(capsys, comparator.main([str(tmp_path)]))


def test_trips_past_the_sweep(tmp_path, capsys):
    model_run(tmp_path / "run_supply.txt", offset=1.5e-3)
    log(tmp_path, ("supply", VSET))
    failed(capsys, comparator.main([str(tmp_path)]))


def test_missing_run_file(tmp_path, capsys):
    log(tmp_path, ("supply", VSET))
    failed(capsys, comparator.main([str(tmp_path)]))


def test_missing_log(tmp_path, capsys):
    model_run(tmp_path / "run_supply.txt")
    failed(capsys, comparator.main([str(tmp_path)]))


def test_log_without_cases(tmp_path, capsys):
    model_run(tmp_path / "run_supply.txt")
    (tmp_path / "run.log").write_text("Circuit: * run\n")
    failed(capsys, comparator.main([str(tmp_path)]))


def test_garbled_case_line(tmp_path, capsys):
    model_run(tmp_path / "run_supply.txt")
    (tmp_path / "run.log").write_text("case supply vdda three vset 1.9\n")
    failed(capsys, comparator.main([str(tmp_path)]))


def test_case_named_twice(tmp_path, capsys):
    model_run(tmp_path / "run_supply.txt")
    log(tmp_path, ("supply", VSET), ("supply", VSET))
    failed(capsys, comparator.main([str(tmp_path)]))


@pytest.mark.parametrize("damage", ["truncate", "garble", "nan", "header"])
def test_damaged_run_file(tmp_path, capsys, damage):
    path = model_run(tmp_path / "run_supply.txt")
    lines = path.read_text().splitlines()
    if damage == "truncate":
        lines[400] = " ".join(lines[400].split()[:5])
    elif damage == "garble":
        lines[400] = lines[400].replace("e", "x", 1)
    elif damage == "nan":
        parts = lines[400].split()
        parts[3] = "nan"
        lines[400] = " ".join(parts)
    else:
        lines[0] = lines[0].replace("v(aout)", "v(out2)")
    path.write_text("\n".join(lines) + "\n")
    log(tmp_path, ("supply", VSET))
    failed(capsys, comparator.main([str(tmp_path)]))


def test_not_settled_high(tmp_path):
    path = model_run(tmp_path / "r.txt")
    lines = path.read_text().splitlines()
    columns = comparator.read_columns(path)
    index = next(k for k, t in enumerate(columns["time"]) if t >= 25e-6)
    parts = lines[index + 1].split()
    parts[4] = "0.0"
    lines[index + 1] = " ".join(parts)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(comparator.ComparatorError, match="not high"):
        comparator.case_figures(comparator.read_columns(path), VSET)


def test_unknown_schedule(tmp_path):
    assert comparator.main(["--nokit", str(tmp_path)]) == 2


def test_no_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert comparator.main([]) == 2


# ---- the decks drive the schedules the script reads --------------------------
def deck_schedule(name):
    text = (ROOT / "benches" / name).read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^vcell vcell vset pwl\(([^)]*)\)", joined, re.M)
    assert match, f"{name} has no VCELL schedule"
    numbers = match.group(1).split()
    scale = {"u": 1e-6, "m": 1e-3, "": 1.0}
    values = [float(re.match(r"([-0-9.]+)", item).group(1)) * scale[re.sub(r"[-0-9.]", "", item)]
              for item in numbers]
    return tuple(zip(values[0::2], values[1::2]))


@pytest.mark.parametrize("deck, schedule", [("comparator.sp", comparator.COMPARATOR),
                                            ("comparator_offset.sp", comparator.OFFSET)])
def test_deck_schedule(deck, schedule):
    points = deck_schedule(deck)
    assert len(points) == len(schedule.points)
    for (t0, v0), (t1, v1) in zip(points, schedule.points):
        assert t0 == pytest.approx(t1, abs=1e-12)
        assert v0 == pytest.approx(v1, abs=1e-9)
