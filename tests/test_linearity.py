# ------------------------------------------------------------------------------
# test_linearity.py  DNL and INL of the ladder bench log
# ------------------------------------------------------------------------------

import pytest

from weybridge_cells import ROOT
from weybridge_cells.checks import linearity

CASES = ROOT / "tests" / "cases"
STEP  = 0.0142


def ramp(step=STEP, start=1.65):
    return [start + step * code for code in range(64)]


def log(values):
    return "\n".join(f"code {code} vset {value:.7f}" for code, value in enumerate(values)) + "\n"


def with_step(index, size):
    """A ramp whose step into code `index` is `size` mean steps, the rest equal."""
    others = (63.0 - size) / 62.0
    values = [1.65]
    for code in range(1, 64):
        values.append(values[-1] + STEP * (size if code == index else others))
    return values


# ---- good input --------------------------------------------------------------
def test_good_log_reads_64_codes():
    values = linearity.parse((CASES / "ladder_log_good.txt").read_text())
    assert len(values) == 64
    assert linearity.lsb(values) == pytest.approx(STEP, rel=1e-6)


def test_even_ramp_has_no_error():
    values = ramp()
    assert linearity.dnl(values)[0] == pytest.approx(0.0, abs=1e-9)
    assert linearity.inl(values)[0] == pytest.approx(0.0, abs=1e-9)


# ---- limits ------------------------------------------------------------------
def test_step_just_past_half_lsb():
    error, code = linearity.dnl(with_step(30, 1.51))
    assert error > 0.5
    assert code == 30


def test_step_just_inside_half_lsb():
    error, _ = linearity.dnl(with_step(30, 1.49))
    assert error < 0.5


def test_shorted_unit_is_one_lsb():
    error, code = linearity.dnl(with_step(40, 0.0))
    assert error == pytest.approx(1.0, rel=0.02)
    assert code == 40


# ---- worst found in either order ---------------------------------------------
@pytest.mark.parametrize("first, last", [(1.3, 0.6), (0.6, 1.3)])
def test_worst_step_first_or_last(first, last):
    values = [1.65]
    middle = (63.0 - first - last) / 61.0
    for code in range(1, 64):
        size = first if code == 1 else last if code == 63 else middle
        values.append(values[-1] + STEP * size)
    error, code = linearity.dnl(values)
    if abs(first - 1.0) > abs(last - 1.0):
        assert code == 1
    else:
        assert code == 63
    assert error == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("bow", [0.8, -0.8])
def test_inl_worst_in_either_sense(bow):
    values = ramp()
    values[20] += bow * STEP
    values[45] -= 0.5 * bow * STEP
    error, code = linearity.inl(values)
    assert code == 20
    assert error == pytest.approx(0.8, rel=1e-6)


# ---- bad input ---------------------------------------------------------------
def test_garbled_log_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.parse((CASES / "ladder_log_garbled.txt").read_text())


def test_truncated_log_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.parse((CASES / "ladder_log_truncated.txt").read_text())


def test_repeated_code_fails():
    text = log(ramp()).replace("code 12 ", "code 11 ")
    with pytest.raises(linearity.LinearityError):
        linearity.parse(text)


def test_nan_fails():
    text = log(ramp()).replace("code 5 vset 1.7210000", "code 5 vset nan")
    with pytest.raises(linearity.LinearityError):
        linearity.parse(text)


def test_falling_vset_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.dnl(list(reversed(ramp())))


def test_empty_log_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.parse("Circuit: ladder bench\n")


# ---- post script -------------------------------------------------------------
def test_post_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log(with_step(9, 1.2)))
    assert linearity.main([str(tmp_path / "run.log")]) == 0
    out = capsys.readouterr().out
    assert "dnl_lsb = " in out and "inl_lsb = " in out


def test_post_fails_on_missing_log(tmp_path, capsys):
    assert linearity.main([str(tmp_path / "none.log")]) != 0
    assert "dnl_lsb" not in capsys.readouterr().out


def test_post_fails_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main([]) != 0
