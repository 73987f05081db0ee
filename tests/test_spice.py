import math

import pytest

from scout_zero import spice

PLAIN = """* plain
r1 a 0 1k
i1 0 a dc 1m
.control
op
let va = v(a)
print va
meas dc never when v(a)=5 from=0 to=1
.endc
.end
"""


def test_parse_reads_values_and_marks_failed_measures():
    text = "zt_05_dbohm         =  6.250e+01\nbw = 1.5e9 at= 2\nfoo = garbled\nmeas ac bw_10 when rel=-3 fall=1 failed!\n"
    values = spice.parse(text)
    assert values["zt_05_dbohm"] == [62.5]
    assert values["bw"] == [1.5e9]
    assert math.isnan(values["foo"][0])
    assert math.isnan(values["bw_10"][0])


def test_figure_refuses_missing_and_garbled():
    result = spice.Result(spice.parse("a = 1\nb = x1\n"))
    assert result.figure("a") == 1
    with pytest.raises(spice.SpiceError, match="no figure c"):
        result.figure("c")
    with pytest.raises(spice.SpiceError, match="does not parse"):
        result.figure("b")


def test_run_prints_a_figure(tmp_path):
    deck = PLAIN.replace("meas dc never when v(a)=5 from=0 to=1\n", "")
    assert spice.run(deck, tmp_path).figure("va") == pytest.approx(1.0, rel=1e-6)


def test_run_fails_on_a_failed_measure(tmp_path):
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(PLAIN, tmp_path)


def test_run_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("* broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path)


def test_corner_names_are_checked():
    assert "mos_ss" in spice.kit_models("ss", "wcs", "wcs")
    with pytest.raises(spice.SpiceError, match="process corner"):
        spice.kit_models("nokit")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such bench"):
        spice.bench(tmp_path / "none.sp", "", tmp_path)


def test_bench_reads_includes_beside_the_deck(tmp_path):
    (tmp_path / "part.inc").write_text("r2 a 0 1k\n")
    (tmp_path / "deck.sp").write_text("* two\nr1 a 0 1k\ni1 0 a dc 1m\n.include part.inc\n.control\nop\nlet va = v(a)\nprint va\n.endc\n.end\n")
    assert spice.bench(tmp_path / "deck.sp", "", tmp_path / "run").figure("va") == pytest.approx(0.5, rel=1e-6)


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* one\n.include none.inc\n.end\n")
    with pytest.raises(spice.SpiceError, match="no such include"):
        spice.bench(tmp_path / "deck.sp", "", tmp_path / "run")
