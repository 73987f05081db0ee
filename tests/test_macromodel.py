import math

import numpy as np
import pytest

from scout_zero import cli, macromodel, paper, spice


def entry(error, figure="bandwidth", cpd=0.5e-12, gated=True):
    return macromodel.row(cpd, figure, 100.0 * (1 + error), 100.0, "Hz", gated)


# JUDGING
@pytest.mark.parametrize("error, missed", [(0.1501, True), (-0.1501, True), (0.1499, False), (-0.1499, False)])
def test_the_limit_holds_in_both_directions(error, missed):
    misses, _ = macromodel.judge([entry(0.01, "C2"), entry(error)])
    assert bool(misses) == missed
    if missed:
        assert misses[0]["figure"] == "bandwidth"


@pytest.mark.parametrize("errors, worst", [((0.02, -0.09), 1), ((-0.09, 0.02), 0), ((0.05, 0.12), 1), ((0.12, 0.05), 0)])
def test_the_worst_is_the_largest_error_in_either_order(errors, worst):
    rows = [entry(errors[0], "C2"), entry(errors[1], "flat gain")]
    assert macromodel.judge(rows)[1] is rows[worst]


def test_printed_rows_gate_nothing():
    misses, worst = macromodel.judge([entry(0.01), entry(3.0, "retention", gated=False)])
    assert not misses and worst["figure"] == "bandwidth"


def test_judge_refuses_an_empty_or_unfinished_table():
    with pytest.raises(spice.SpiceError, match="no prediction"):
        macromodel.judge([entry(3.0, "retention", gated=False)])
    with pytest.raises(spice.SpiceError, match="not a finite number"):
        macromodel.judge([macromodel.row(0.5e-12, "C2", math.nan, 1.0, "F", True)])


def test_a_miss_line_names_the_prediction_the_cpd_and_both_values():
    line = macromodel.miss_line(macromodel.row(0.75e-12, "C2", 15e-15, 190e-15, "F", True))
    assert line == "MISS C2 at Cpd 0.75 pF: predicted 15 fF, ngspice 190 fF, error -92.1 % (limit 15 %)"


# CROSSING AND PEAKING
def test_the_first_crossing_is_taken_before_a_dip_recovers():
    frequency = np.logspace(6, 10, 4001)
    # a dip to -3.5 dB near 300 MHz, back to 0 dB, then a roll-off near 2 GHz
    gain_db = -3.5 * np.exp(-((np.log10(frequency) - np.log10(300e6)) / 0.05) ** 2) - 10 * np.log10(1 + (frequency / 2e9) ** 2)
    found = macromodel.first_crossing(frequency, 10 ** (gain_db / 20))
    assert 250e6 < found < 300e6


def test_a_dip_short_of_3_db_is_no_crossing():
    frequency = np.logspace(6, 10, 4001)
    gain_db = -2.9 * np.exp(-((np.log10(frequency) - np.log10(300e6)) / 0.05) ** 2) - 10 * np.log10(1 + (frequency / 2e9) ** 2)
    assert macromodel.first_crossing(frequency, 10 ** (gain_db / 20)) == pytest.approx(2e9, rel=0.01)


def test_a_response_that_never_falls_fails():
    with pytest.raises(spice.SpiceError, match="never falls"):
        macromodel.first_crossing(np.logspace(6, 10, 11), np.ones(11))


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_peaking_is_the_greatest_of_two_peaks(first, second):
    frequency = np.logspace(6, 10, 4001)
    bumps = first * np.exp(-((np.log10(frequency) - 8) / 0.05) ** 2) + second * np.exp(-((np.log10(frequency) - 9) / 0.05) ** 2)
    assert macromodel.peaking(frequency, 10 ** (bumps / 20)) == pytest.approx(max(first, second), abs=0.01)


# CHOICES AND SIZING
GOOD = "[macromodel]\ntransimpedance_ohm = 1400.0\na0 = 20.0\namplifier_pole_hz = 2.0e9\nr1_ohm = 3000.0\nr1_over_r2 = 3.0\nc1_f = 15.0e-15\ngm4_fraction = 0.01\n"


@pytest.mark.parametrize("text, reason", [
    (GOOD + "extra = 1\n", "unknown key 'extra'"),
    (GOOD.replace("a0 = 20.0\n", ""), "missing 'a0'"),
    (GOOD.replace("r1_ohm = 3000.0", "r1_ohm = -3000.0"), "r1_ohm = -3000.0 must be a number above zero"),
    (GOOD.replace("c1_f = 15.0e-15", "c1_f = \"15f\""), "c1_f = '15f' must be a number above zero"),
    (GOOD.replace("gm4_fraction = 0.01", "gm4_fraction = 0.0201"), "under 2 %"),
    (GOOD.replace("= 1400.0", "== 1400.0"), "Invalid"),
    ("[other]\n", "no \\[macromodel\\] table"),
])
def test_bad_choices_fail(tmp_path, text, reason):
    path = tmp_path / "macromodel.toml"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=reason):
        macromodel.load_choices(path)


def test_choices_just_inside_the_gm4_rule_pass(tmp_path):
    path = tmp_path / "macromodel.toml"
    path.write_text(GOOD.replace("gm4_fraction = 0.01", "gm4_fraction = 0.0199"))
    assert macromodel.load_choices(path)["gm4_fraction"] == 0.0199
    with pytest.raises(spice.SpiceError, match="no such file"):
        macromodel.load_choices(tmp_path / "none.toml")


@pytest.mark.parametrize("ratio", [3.0, 1.5])
def test_sizing_keeps_c2_at_least_twice_c1(ratio):
    choices = {**macromodel.load_choices(), "r1_over_r2": ratio, "c1_f": 200e-15}
    for cpd in macromodel.CAPACITANCES:
        values = macromodel.size(choices, cpd)
        assert values["c2"] >= 2 * values["c1"] * (1 - 1e-12)
        assert 1 / values["gm4"] < 0.02 * values["r1"] * values["r2"] / (values["r1"] + values["r2"])
        assert paper.flat_gain(values["a0"], values["r5"], values["r1"], values["r2"]) == pytest.approx(1400.0)


# NGSPICE RUNS THAT GO WRONG
def test_an_ngspice_error_fails_the_check(tmp_path, monkeypatch, capsys):
    (tmp_path / "macromodel.spice.j2").write_text("* broken\nx1 in out nosuchcell\n")
    monkeypatch.setattr(macromodel, "TEMPLATES", tmp_path)
    with pytest.raises(spice.SpiceError):
        macromodel.verify(folder=tmp_path / "runs")
    assert cli.main(["verify", "--out", str(tmp_path / "cli")]) == 1
    assert capsys.readouterr().err.startswith("scout-zero: ")


@pytest.mark.parametrize("printed, reason", [("gain_0 = 1.0\n", "no figure gain_1"), ("gain_0 = 1.0\ngain_1 = 1.0x\n", "does not parse")])
def test_a_missing_or_garbled_figure_fails_the_check(tmp_path, monkeypatch, printed, reason):
    real = spice.run

    def run(deck, folder, name):
        return spice.Result(spice.parse(printed), printed) if name == "gains" else real(deck, folder, name)

    monkeypatch.setattr(macromodel.spice, "run", run)
    with pytest.raises(spice.SpiceError, match=reason):
        macromodel.verify(folder=tmp_path)


def test_an_ac_run_without_its_trace_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no raw file"):
        macromodel._read_raw(tmp_path / "none.raw", "zt")
    deck = "* other\nr1 a 0 1k\ni1 0 a dc 0 ac 1\n.control\nac dec 10 1e6 1e9\nlet other = v(a)\nwrite ac.raw other\n.endc\n.end\n"
    spice.run(deck, tmp_path, "other")
    with pytest.raises(spice.SpiceError, match="no trace zt"):
        macromodel._read_raw(tmp_path / "ac.raw", "zt")


# THE CHECK ITSELF
def test_every_prediction_holds_at_the_three_capacitances(tmp_path, capsys):
    assert cli.main(["verify", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for cpd in ("0.50 pF", "0.75 pF", "1.00 pF"):
        assert sum(line.startswith(f"  {cpd}") or line.startswith(f" {cpd}") for line in out.splitlines()) == 5
    assert "MISS" not in out
    assert "Q = 6.2895" in out and "Q = 6.0020" in out and "dBm" in out
