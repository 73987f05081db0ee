import math
import re
import shutil

import pytest

from conftest import ROOT, standin_bench
from scout_zero import gmid, sizing, smallsignal, spice, study, variants


@pytest.fixture(scope="module")
def tables():
    assert (ROOT / "build/tables/sg13_lv_nmos_tt_27.tab").is_file(), "no tables in build/tables: run make tables"
    return gmid.Tables(ROOT / "build/tables")


# VARYING THE CHOICES
def test_vary_replaces_dotted_keys_and_leaves_the_original():
    choices = sizing.load_choices()
    varied = study.vary(choices, {"M1.gm_id": 14.0, "resistors.R4.ohms": 3000.0, "bias.in_level_v": 0.3, "stage.cap_ff": 90.0})
    assert varied.mos["M1"] == {"l": 0.13, "gm_id": 14.0}
    assert varied.resistors["R4"]["ohms"] == 3000.0 and varied.bias["in_level_v"] == 0.3 and varied.stage["cap_ff"] == 90.0
    assert choices.mos["M1"]["w"] == 120.0 and choices.resistors["R4"]["ohms"] == 1650.0


def test_wiring_moves_with_m1():
    choices = study.vary(sizing.load_choices(), {"M1.w": 100.0})
    wiring = study.scaled_wiring(choices, 120.0)
    # 20 um less M1 takes 0.21 fF/um off IN and 0.23 fF/um off D1
    assert wiring["IN"] == pytest.approx(choices.wiring["IN"] - 4.2e-15, rel=1e-9, abs=0)
    assert wiring["D1"] == pytest.approx(choices.wiring["D1"] - 4.6e-15, rel=1e-9, abs=0)
    assert wiring["OUT"] == choices.wiring["OUT"]


def _result(figures):
    result = study.Result({}, [], [])
    for name, (retention, core, block, peak, bw) in figures.items():
        half = smallsignal.BlockFigures(60.0, bw, peak, core * 0.8, 1.0, block * 0.8, 30.0)
        full = smallsignal.BlockFigures(60.0, bw * retention, peak, core, 1.0, block, 30.0)
        result.corners[name] = (half, full, None, None)
    result.idd_ma = 1.0
    return result


@pytest.mark.parametrize("first, second", [((0.82, 10.0), (0.85, 11.0)), ((0.85, 11.0), (0.82, 10.0))])
def test_summary_takes_the_worst_corner_in_either_order(first, second):
    summary = study.summary(_result({"ss_slow": (first[0], first[1], 11.0, 0.2, 1100.0),
                                     "tt": (second[0], second[1], 10.0, 0.4, 1400.0)}))
    assert summary["retention"] == pytest.approx(0.82)
    assert summary["core_pa"] == pytest.approx(11.0)
    assert summary["peak_db"] == pytest.approx(0.4)
    assert summary["bw_05_ss_slow"] == pytest.approx(1100.0)


# THE CASCODELESS VARIANT
def test_cascodeless_core_against_ngspice(tmp_path, tables):
    choices = sizing.load_choices()
    devices = variants.cascodeless_geometry(choices, tables, 0.254, 2600.0)
    assert "M2" not in devices and "Rbleed" not in devices
    corner = sizing.locked_corners()[0]
    point = variants.solve_cascodeless(devices, corner, 1.2, tables)
    simulated = spice.bench(standin_bench("core_op.sp", tmp_path), variants.cascodeless_netlist(devices), tmp_path / "run")
    assert point.nodes["IN"] == pytest.approx(simulated.figure("in_v"), abs=0.015)
    assert point.nodes["S1"] == pytest.approx(simulated.figure("s1_v"), abs=0.015)
    assert point.nodes["OUT"] == pytest.approx(simulated.figure("out_v"), abs=0.015)
    assert abs(simulated.figure("f_in_mv")) < 1


def test_cascodeless_netlist_ties_d1_to_s1(tables):
    devices = variants.cascodeless_geometry(sizing.load_choices(), tables, 0.254)
    text = variants.cascodeless_netlist(devices)
    assert "XM2" not in text and "XRbleed" not in text
    assert "vtie D1 S1 0" in text and "XM1 S1 VB1 IN VSS" in text
    assert math.isfinite(devices["Rin"]["l"]) and devices["Rin"]["l"] > 0


# RANDOM SEARCH
def test_draw_is_fixed_by_its_seed_and_stays_in_range():
    first, again, other = study.draw(20, 5), study.draw(20, 5), study.draw(20, 6)
    assert first == again and first != other
    for changes in first:
        for key, (low, high) in study.RANGES.items():
            if key in changes:
                assert low - 1 <= changes[key] <= high + 1
        assert changes["M1.w"] % 2 == 0
        assert 2.0 <= changes["resistors.R1.ohms"] / changes["resistors.R2.ohms"] <= 4.0


BASE = {"retention": 0.85, "bw_05_ss_slow": 1100.0, "peak_db": 1.0, "idd_ma": 1.0}


@pytest.mark.parametrize("key, value, meets", [
    ("retention", 0.7999, False), ("retention", 0.8001, True),
    ("bw_05_ss_slow", 999.9, False), ("bw_05_ss_slow", 1000.1, True),
    ("peak_db", 1.5001, False), ("peak_db", 1.4999, True),
    ("idd_ma", 1.3001, False), ("idd_ma", 1.2999, True),
])
def test_targets_just_either_side(key, value, meets):
    assert study.meets({**BASE, key: value}) == meets


def test_search_scores_and_refuses(tables):
    results = study.search(sizing.load_choices(), 4, 3, jobs=2)
    assert len(results) == 4
    for changes, figures, reason in results:
        if figures is None:
            assert reason
        else:
            assert bool(reason) == (figures["refused"] > 0)
