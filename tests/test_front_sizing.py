import math

import pytest

from scout_zero import dummy_filter, dummy_input, passives, sizing, stage

STEP = 0.1
FINGER = 2.0


@pytest.fixture(scope="module")
def choices():
    return sizing.load_choices()


# DIFFERENTIAL STAGE

def test_pair_is_split_in_abba_units(choices):
    devices = stage.geometry(choices.stage, FINGER, STEP)
    assert set(devices) == set(stage.DEVICES)
    for name in ("M5a", "M5b", "M6a", "M6b"):
        assert devices[name]["w"] == pytest.approx(choices.stage["pair_w"] / 2)
        assert devices[name]["ng"] * FINGER == pytest.approx(devices[name]["w"])
    assert devices["MXL"] == devices["MXR"]


@pytest.mark.parametrize("share, refused", [(0.031, True), (0.029, False)])
def test_load_end_resistance_just_past_three_percent(choices, share, refused):
    values = dict(choices.stage)
    values["load_w"] = 2 * passives.kit().end / (share * values["load_ohms"])
    if refused:
        with pytest.raises(stage.StageError, match="end resistance"):
            stage.geometry(values, FINGER, STEP)
    else:
        stage.geometry(values, FINGER, STEP)


def test_pair_of_odd_fingers_is_refused(choices):
    values = dict(choices.stage, pair_w=3 * FINGER)
    with pytest.raises(stage.StageError, match="two equal units"):
        stage.geometry(values, FINGER, STEP)


def test_width_off_the_finger_grid_is_refused(choices):
    values = dict(choices.stage, tail_w=47.0)
    with pytest.raises(stage.StageError, match="whole number"):
        stage.geometry(values, FINGER, STEP)


# DUMMY FILTER

def test_split_matches_the_gain(choices):
    gain = 0.637
    devices, to_vdd = dummy_filter.geometry(choices.filter, gain, STEP)
    assert to_vdd == 6
    upper = sum(passives.cmim_farads(devices[f"CF{index}"]["w"], devices[f"CF{index}"]["l"]) for index in range(1, 7))
    total = dummy_filter.capacitance(choices.filter, devices=devices)
    assert upper / total == pytest.approx(gain, abs=0.005)
    ohms = passives.rppd_ohms(devices["RF"]["w"], devices["RF"]["l"])
    assert 1 / (2 * math.pi * ohms * total) == pytest.approx(choices.filter["corner_mhz"] * 1e6, rel=0.01)
    assert devices["MA"]["model"] == "sg13_lv_nmos"


@pytest.mark.parametrize("gain, to_vdd", [(0.6, 6), (0.661, 6), (0.699, 6), (0.7, 7)])
def test_the_vss_units_are_never_longer_than_the_vdd_units(choices, gain, to_vdd):
    devices, found = dummy_filter.geometry(choices.filter, gain, STEP)
    assert found == to_vdd
    assert max(devices[f"CF{index}"]["l"] for index in range(to_vdd + 1, 11)) <= choices.filter["unit_l"]


@pytest.mark.parametrize("gain", [0.0, 1.0, 1.42, -0.1])
def test_gain_a_split_cannot_give_is_refused(choices, gain):
    with pytest.raises(dummy_filter.FilterError, match="0 to 1"):
        dummy_filter.geometry(choices.filter, gain, STEP)


@pytest.mark.parametrize("key, margin", [("lowest_mhz", 1.01), ("highest_mhz", 0.99)])
def test_corner_just_outside_its_range_is_refused(choices, key, margin):
    devices, _ = dummy_filter.geometry(choices.filter, 0.637, STEP)
    spread = dummy_filter.corners(choices.filter, devices).values()
    edge = min(spread) if key == "lowest_mhz" else max(spread)
    values = dict(choices.filter, **{key: edge / 1e6 * margin})
    with pytest.raises(dummy_filter.FilterError, match="outside"):
        dummy_filter.geometry(values, 0.637, STEP)


def test_other_unit_count_is_refused(choices):
    with pytest.raises(dummy_filter.FilterError, match="10 MIM units"):
        dummy_filter.geometry(dict(choices.filter, units=8.0), 0.637, STEP)


# DUMMY INPUT

def test_dummy_input_holds_its_capacitance(choices):
    device = dummy_input.geometry(choices.dummy_input, STEP)["CDUM"]
    assert passives.cmim_farads(device["w"], device["l"]) == pytest.approx(choices.dummy_input["ff"] * 1e-15, rel=0.01)
