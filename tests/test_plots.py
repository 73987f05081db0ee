import math

import pytest

from conftest import ROOT
from scout_zero import gmid, plots, sizing, study


@pytest.fixture(scope="module")
def tables():
    assert (ROOT / "build/tables/sg13_lv_nmos_tt_27.tab").is_file(), "no tables in build/tables: run make tables"
    return gmid.Tables(ROOT / "build/tables")


@pytest.fixture(scope="module")
def choices():
    return sizing.load_choices(ROOT / "design/tia.toml")


def evaluate(choices, tables, changes):
    return study.evaluate(study.vary(choices, changes), tables, extracted_m1_w=plots.EXTRACTED_M1_W)


# SWEEPS AGAINST THE STUDY
def test_retention_curves_match_the_study(choices, tables):
    curves = plots.retention_curves(choices, tables, c2_values=(40.0, 85.0), caps_ff=(100.0, 250.0))
    assert [c2 for c2, _ in curves] == [40.0, 85.0]
    for c2, samples in curves:
        assert [point.setting for point in samples] == [100.0, 250.0]
        for point in samples:
            result = evaluate(choices, tables, {"capacitors.C2.ff": c2, "stage.cap_ff": point.setting})
            retention = min(full.bw_mhz / half.bw_mhz for half, full, _, _ in result.corners.values())
            assert point.y == retention
            assert point.x == result.corners["ss_slow"][2].pole_hz / 1e9
            assert point.reasons == tuple(str(breach) for breach in result.refused)


def test_noise_curves_match_the_study(choices, tables):
    chosen = choices.bias["m1_current_ua"]
    curves = plots.noise_curves(choices, tables, levels_v=(0.254,), currents_ua=(chosen, 300.0))
    for point in curves[0][1]:
        result = evaluate(choices, tables, {"bias.in_level_v": 0.254, "bias.m1_current_ua": point.setting})
        assert point.x == point.setting
        assert point.y == max(full.core_pa for _, full, _, _ in result.corners.values())
        assert point.reasons == tuple(str(breach) for breach in result.refused)


def test_the_chosen_design_holds_every_rule(choices, tables):
    level = choices.bias["in_level_v"]
    curves = plots.noise_curves(choices, tables, levels_v=(level,), currents_ua=(choices.bias["m1_current_ua"],))
    assert curves[0][1][0].valid


# REFUSED POINTS
def test_a_refused_point_is_kept_with_its_reasons(choices, tables):
    # an IN level under the rule's 0.2 V still has a DC point
    curves = plots.noise_curves(choices, tables, levels_v=(0.19,), currents_ua=(200.0,))
    point = curves[0][1][0]
    assert not point.valid
    assert math.isfinite(point.y)
    assert any(reason.startswith("input_level_v fails") for reason in point.reasons)


def test_a_design_without_a_dc_point_is_kept_as_a_gap(choices, tables):
    # M1's drain at 0.71 V leaves M2 no room under the stage-1 output
    with pytest.raises(sizing.SizingError):
        evaluate(choices, tables, {"bias.in_level_v": 0.5})
    curves = plots.noise_curves(choices, tables, levels_v=(0.5,), currents_ua=(150.0, 200.0))
    assert len(curves[0][1]) == 2
    for point in curves[0][1]:
        assert not point.valid
        assert math.isnan(point.y)
        assert point.reasons[0].startswith("no DC point: ")


def test_a_sweep_without_a_valid_point_fails():
    refused = plots.Sample(150.0, 150.0, 11.0, ("m1_headroom_v fails",))
    missing = plots.Sample(200.0, math.nan, math.nan, ("no DC point: KCL",))
    with pytest.raises(plots.PlotError, match="noise: no point"):
        plots.check([(0.254, [refused, missing])], "noise")


# GRID AND COMMAND
def test_the_grid_passes_the_chosen_value():
    values = plots.grid(150.0, 400.0, 10, 205.5)
    assert len(values) == 10
    assert 205.5 in values
    assert values[0] == 150.0 and values[-1] == 400.0


def test_missing_tables_fail(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main(["--tables", str(tmp_path / "tables"), "--out", str(tmp_path / "plots")])
    assert "no such table; run make tables" in str(stop.value.code)
    assert not (tmp_path / "plots").exists()
