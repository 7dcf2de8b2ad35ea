# ------------------------------------------------------------------------------
# test_sizing_comparator.py     Hand analysis of the comparator
# ------------------------------------------------------------------------------

import math

import pytest

from weybridge_cells.sizing import comparator, comparator_cells
from weybridge_cells.sizing.spice import OutputError


# ---- offset -------------------------------------------------------------------
def test_pair_alone_by_hand():
    # 6 units of 7/6 um: sqrt(2) x 7 mV um / sqrt(252 um2)
    assert comparator.pelgrom_offset(1e-6, 0.0, 0.0) == pytest.approx(math.sqrt(2) * 7e-3 / math.sqrt(252))


def test_loads_add_by_their_gm_ratio():
    alone = comparator.pelgrom_offset(10e-6, 0.0, 0.0)
    loaded = comparator.pelgrom_offset(10e-6, 0.0, 5e-6)
    load = math.sqrt(2) * 7e-3 / math.sqrt(6 * 4.0 * 2.0) * 0.5
    assert loaded == pytest.approx(math.hypot(alone, load))


@pytest.mark.parametrize("args", [(0.0, 1e-6, 1e-6), (1e-6, -1e-9, 0.0), (1e-6, 0.0, -1e-9)])
def test_offset_refuses_bad_gm(args):
    with pytest.raises(ValueError):
        comparator.pelgrom_offset(*args)


def test_offset_line_is_015_percent_of_19_v():
    assert comparator.OFFSET_3SIGMA == pytest.approx(2.85e-3)


# ---- gain and lag -------------------------------------------------------------
def test_cascode_by_hand():
    # ro (1 + gm ro) over a 10 MOhm source: 1 MOhm x 51 x 10 MOhm + 1 MOhm
    g = comparator.cascode_conductance(50e-6, 0.0, 1e-6, 1e-7)
    assert 1.0 / g == pytest.approx((1 + 50) * 1e7 + 1e6)


def test_gain_by_hand():
    assert comparator.stage_gain(10e-6, 10e-9, 0.0) == pytest.approx(1000.0)
    assert comparator.stage_gain(10e-6, 5e-9, 5e-9) == pytest.approx(1000.0)


def test_lag_by_hand():
    # 30 fF on 100 MOhm
    assert comparator.lag(30e-15, 1e-8) == pytest.approx(3e-6)


@pytest.mark.parametrize("args", [(0.0, 1e-8), (1e-15, 0.0), (-1e-15, 1e-8)])
def test_lag_refuses(args):
    with pytest.raises(ValueError):
        comparator.lag(*args)


@pytest.mark.parametrize("args", [(0.0, 0.0, 1e-6, 1e-7), (1e-5, -1.0, 1e-6, 1e-7), (1e-5, 0.0, 0.0, 1e-7)])
def test_cascode_refuses(args):
    with pytest.raises(ValueError):
        comparator.cascode_conductance(*args)


# ---- saturation margin ----------------------------------------------------------
@pytest.mark.parametrize("margins, device", [({"MI1": 0.30, "MN2": 0.049}, "MN2"),
                                             ({"MI1": 0.049, "MN2": 0.30}, "MI1")])
def test_worst_margin_either_order(margins, device):
    name, value = comparator.worst_margin(margins)
    assert name == device
    assert value == pytest.approx(0.049)
    assert value < comparator.SATURATION_MIN


def test_worst_margin_refuses():
    with pytest.raises(ValueError):
        comparator.worst_margin({})
    with pytest.raises(ValueError):
        comparator.worst_margin({"MI1": float("nan")})


# ---- sweeps ---------------------------------------------------------------------
def test_crossing_by_hand():
    found = comparator.first_crossing([0.0, 1.0, 2.0, 3.0], [3.0, 3.0, 1.0, 0.0], 1.5, falling=True)
    assert found == (pytest.approx(1.75), 2)
    assert comparator.first_crossing([0.0, 1.0], [3.0, 3.0], 1.5, falling=True) is None
    with pytest.raises(OutputError):
        comparator.first_crossing([0.0, 1.0], [0.0, 3.0], 1.5, falling=True)


def test_sigma_refuses():
    with pytest.raises(ValueError):
        comparator.sigma([1.0])
    with pytest.raises(ValueError):
        comparator.sigma([1.0, float("inf")])


# ---- device table -----------------------------------------------------------------
def test_hysteresis_variant_holds_ms_off():
    held = {device.name: device for device in comparator.devices(hysteresis=False)}
    assert held["MS"].g == "VDDA"
    assert {device.name: device for device in comparator.devices()}["MS"].g == "OUT"


def test_output_stage_on_vddo():
    for device in comparator_cells.OUTPUT_STAGE:
        if device.kind == "pmos":
            assert device.s == "VDDO" and device.b == "VDDO"
    for device in comparator_cells.GAIN_STAGE:
        assert "VDDO" not in (device.d, device.g, device.s, device.b)


# ---- printed values -----------------------------------------------------------------
def test_printed_values(tmp_path):
    from weybridge_cells.sizing.spice import printed_values
    log = tmp_path / "op.log"
    log.write_text("v(aout) = 5.0e-01\ni(vcmp_a) = -1.2e-06\n")
    values = printed_values(log, ["v(aout)", "I(VCMP_A)"])
    assert values == {"v(aout)": 0.5, "i(vcmp_a)": -1.2e-06}
    with pytest.raises(OutputError, match="lacks"):
        printed_values(log, ["v(out)"])
    log.write_text("v(aout) = 5.0x-01\n")
    with pytest.raises(OutputError, match="garbled"):
        printed_values(log, ["v(aout)"])


# ---- lines of the study ---------------------------------------------------------------
def study_result(gain=1000.0, delay=3e-6, margin=0.2, hysteresis=4e-3, hand_scale=1.0):
    case = comparator.Case(comparator.amplifier.CORNER["tt"], 3.0)
    sweep = {"gain": gain, "gain_db": 20 * math.log10(gain), "hysteresis_mv": hysteresis * 1e3}
    hand = {"gain": gain * hand_scale, "tau_first": delay * hand_scale * 0.9, "tau_second": delay * hand_scale * 0.1,
            "hysteresis": hysteresis * hand_scale, "margins": {"MI1": 0.3, "MN2": margin}}
    return {"case": case, "sweep": sweep, "ac_gain": gain, "pole": 40e3, "hand": hand, "delay": delay}


def test_study_passes_inside_every_line():
    assert comparator.misses([study_result()], 1.37e-6, 0.1e-6, 2.5e-3) == []


@pytest.mark.parametrize("result, supply, names", [
    (dict(gain=310.0), (1.37e-6, 0.1e-6, 2.5e-3), ["gain"]),
    (dict(delay=5.01e-6), (1.37e-6, 0.1e-6, 2.5e-3), ["delay"]),
    (dict(margin=0.049), (1.37e-6, 0.1e-6, 2.5e-3), ["MN2"]),
    (dict(hand_scale=2.1), (1.37e-6, 0.1e-6, 2.5e-3), ["gain", "delay", "hysteresis"]),
    (dict(hand_scale=0.49), (1.37e-6, 0.1e-6, 2.5e-3), ["gain", "delay", "hysteresis"]),
    ({}, (1.81e-6, 0.1e-6, 2.5e-3), ["gain stage"]),
    ({}, (1.37e-6, 0.81e-6, 2.5e-3), ["output stage"]),
    ({}, (1.37e-6, 0.1e-6, 2.86e-3), ["offset"]),
])
def test_study_misses_just_past_each_line(result, supply, names):
    found = comparator.misses([study_result(**result)], *supply)
    assert len(found) == len(names)
    for line, name in zip(found, names):
        assert name in line


def test_agreement_by_a_factor_of_two():
    assert comparator.agrees(2.0, 1.0) and comparator.agrees(1.0, 2.0)
    assert not comparator.agrees(2.01, 1.0) and not comparator.agrees(1.0, 2.01)
    assert not comparator.agrees(0.0, 1.0)
