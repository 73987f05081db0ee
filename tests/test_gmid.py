import math
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT
from scout_zero import cli, gmid, spice

SMALL = CASES / "gmid"
BUILT = ROOT / "build" / "tables"
CHECK = dict(process="tt", temp=27, l=0.13, vds=0.6, vsb=0.0)


@pytest.fixture(scope="module")
def built():
    assert (BUILT / gmid.table_name("sg13_lv_nmos", "tt", 27)).is_file(), "no tables in build/tables: run make tables"
    return gmid.Tables(BUILT)


@pytest.fixture(scope="module")
def small():
    return gmid.Tables(SMALL)


def direct_op(device, process, temp, l, vds, vsb, vgs, folder, w=8.0, fingers=4):
    """ID and gm (by a 2 mV difference) from .op, and cgg from the gate current of a 1 MHz ac run."""
    sign = 1 if device == "sg13_lv_nmos" else -1
    deck = f"""* direct operating point of one {device}
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
vg g 0 dc {sign * vgs} ac 1
vd d 0 {sign * vds}
vb b 0 {-sign * vsb}
xm d g 0 b {device} w={w}u l={l}u ng={fingers}
.control
op
let id_mid = abs(i(vd))
print id_mid
alter vg dc={sign * (vgs + 0.001)}
op
let id_up = abs(i(vd))
alter vg dc={sign * (vgs - 0.001)}
op
let id_down = abs(i(vd))
alter vg dc={sign * vgs}
ac lin 1 1e6 1e6
let cgg_ac = abs(imag(i(vg))) / (2 * pi * 1e6)
let gm_fd = (op2.id_up - op3.id_down) / 0.002
print gm_fd cgg_ac
.endc
.end
"""
    result = spice.run(deck, folder, "direct")
    return result.figure("id_mid"), result.figure("gm_fd"), result.figure("cgg_ac")


# CHECK POINT AGAINST NGSPICE
@pytest.mark.parametrize("folder", [SMALL, BUILT], ids=["committed", "built"])
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_lookup_matches_a_direct_operating_point(device, folder, tmp_path):
    assert (folder / gmid.table_name(device, "tt", 27)).is_file(), f"no table in {folder}: run make tables"
    point = gmid.Tables(folder).lookup(device, gm_id=10, **CHECK).sized(8.0)
    current, gm, cgg = direct_op(device, "tt", 27, 0.13, 0.6, 0.0, point.vgs, tmp_path)
    assert point.id == pytest.approx(current, rel=0.02, abs=0)
    assert point.gm == pytest.approx(gm, rel=0.02, abs=0)
    assert point.cgg == pytest.approx(cgg, rel=0.02, abs=0)


@pytest.mark.parametrize("width, fingers", [(2.0, 1), (40.0, 20), (6.0, 3)])
def test_gate_capacitance_follows_the_finger_count(small, width, fingers, tmp_path):
    point = small.lookup("sg13_lv_nmos", gm_id=10, **CHECK).sized(width)
    _, _, cgg = direct_op("sg13_lv_nmos", "tt", 27, 0.13, 0.6, 0.0, point.vgs, tmp_path, w=width, fingers=fingers)
    assert point.cgg == pytest.approx(cgg, rel=0.02, abs=0)


def test_direct_op_reads_the_gate_capacitance_with_overlaps(tmp_path, small):
    # The overlap parts are more than half of cgg at L = 0.13 um, so a lookup
    # without them would miss the ac figure by far more than 2 %.
    point = small.lookup("sg13_lv_nmos", gm_id=10, **CHECK).sized(8.0)
    table = small.table("sg13_lv_nmos", "tt", 27)
    intrinsic = np.interp(point.vgs, table.axes["vgs"], table.values["cgg"][0, 0, 1]) / table.width * 8.0
    _, _, cgg = direct_op("sg13_lv_nmos", "tt", 27, 0.13, 0.6, 0.0, point.vgs, tmp_path)
    assert intrinsic < 0.5 * cgg


def test_built_tables_hold_the_committed_points(built):
    for device in gmid.DEVICES:
        committed = gmid.Table(SMALL / gmid.table_name(device, "tt", 27))
        fresh = built.table(device, "tt", 27)
        index = {name: [int(np.flatnonzero(np.isclose(fresh.axes[name], value))[0]) for value in committed.axes[name]]
                 for name in gmid.GRID}
        for column in gmid.COLUMNS:
            old = committed.values[column]
            new = fresh.values[column][np.ix_(*(index[name] for name in gmid.GRID))]
            assert new == pytest.approx(old, rel=1e-5, abs=1e-30), f"{device} {column}"


# LOOKUPS
def test_lookup_by_width_and_current_returns_the_same_point(small):
    sized = small.lookup("sg13_lv_pmos", gm_id=12, **CHECK).sized(20.0)
    again = small.lookup("sg13_lv_pmos", w=20.0, id=sized.id, **CHECK)
    assert again.gm_id == pytest.approx(12, rel=1e-6)
    assert again.gm == pytest.approx(sized.gm, rel=1e-6, abs=0)
    assert again.vgs == pytest.approx(sized.vgs, abs=1e-4)


def test_lookup_between_lengths_lies_between_its_neighbours(small):
    short = small.lookup("sg13_lv_nmos", gm_id=10, **{**CHECK, "l": 0.13})
    middle = small.lookup("sg13_lv_nmos", gm_id=10, **{**CHECK, "l": 0.3})
    long = small.lookup("sg13_lv_nmos", gm_id=10, **{**CHECK, "l": 0.5})
    assert long.id_w < middle.id_w < short.id_w
    assert short.gm_gds < middle.gm_gds < long.gm_gds
    assert middle.gm_id == pytest.approx(10, rel=1e-3)


def test_gamma_is_the_channel_noise_over_4kt_gm(small):
    point = small.lookup("sg13_lv_nmos", gm_id=10, **CHECK).sized(2.0)
    assert 0.5 < point.gamma < 1.5
    assert point.sid == pytest.approx(4 * gmid.BOLTZMANN * 300.15 * point.gamma * point.gm, rel=1e-9, abs=0)


@pytest.mark.parametrize("change, reason", [
    ({"l": 0.1299}, "L = 0.1299"),
    ({"l": 0.5001}, "L = 0.5001"),
    ({"vds": 0.2999}, "VDS = 0.2999"),
    ({"vds": 0.9001}, "VDS = 0.9001"),
    ({"vsb": -0.0001}, "VSB = -0.0001"),
    ({"vsb": 0.3001}, "VSB = 0.3001"),
    ({"temp": 26}, "temperature 26 C was not swept"),
    ({"temp": 86}, "temperature 86 C was not swept"),
    ({"process": "sf"}, "process corner 'sf' was not swept"),
    ({"process": "ss"}, "no such table"),
])
def test_a_request_past_the_grid_fails(small, change, reason):
    with pytest.raises(gmid.TableError, match=reason):
        small.lookup("sg13_lv_nmos", gm_id=10, **{**CHECK, **change})


def test_the_grid_edges_themselves_answer(small):
    for change in ({"l": 0.13}, {"l": 0.5}, {"vds": 0.3}, {"vds": 0.9}, {"vsb": 0.0}, {"vsb": 0.3}):
        assert small.lookup("sg13_lv_nmos", gm_id=10, **{**CHECK, **change}).gm_id == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_gm_id_just_past_either_end_of_the_branch_fails(small, device):
    table = small.table(device, "tt", 27)
    curve = gmid._curve(table, (0, 0, 1))
    highest, lowest = curve["gm_id"].max(), curve["gm_id"].min()
    assert small.lookup(device, gm_id=highest * 0.999, **CHECK).gm_id == pytest.approx(highest * 0.999, rel=1e-3)
    assert small.lookup(device, gm_id=lowest * 1.001, **CHECK).gm_id == pytest.approx(lowest * 1.001, rel=1e-3)
    for outside in (highest * 1.001, lowest * 0.999):
        with pytest.raises(gmid.TableError, match="gm/ID .* is outside the swept range"):
            small.lookup(device, gm_id=outside, **CHECK)


def test_a_current_past_the_grid_fails(small):
    table = small.table("sg13_lv_nmos", "tt", 27)
    most = table.values["id"][0, 0, 1].max() / table.width
    with pytest.raises(gmid.TableError, match="ID/W"):
        small.lookup("sg13_lv_nmos", w=1.0, id=most * 1.001, **CHECK)


def test_a_request_needs_exactly_one_bias(small):
    for bias in ({}, {"gm_id": 10, "w": 2.0, "id": 1e-4}, {"id": 1e-4}, {"gm_id": -1.0}, {"w": -2.0, "id": 1e-4}):
        with pytest.raises(gmid.TableError):
            small.lookup("sg13_lv_nmos", **CHECK, **bias)


# TABLE FILES
def _copy(tmp_path, edit):
    shutil.copy(SMALL / "sg13_lv_nmos_tt_27.tab", tmp_path)
    path = tmp_path / "sg13_lv_nmos_tt_27.tab"
    path.write_text(edit(path.read_text()))
    return gmid.Tables(tmp_path)


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.rsplit("\n", 40)[0] + "\n", "rows where the header's grid holds"),
    (lambda text: text.replace("\n0.13 0 0.3 0.1 ", "\n0.13 0 0.3 0.1x ", 1), "does not parse"),
    (lambda text: text.replace("# vds 0.3 0.6 0.9", "# vds 0.3 0.6 1.0"), "the vds column does not follow"),
    (lambda text: text.replace("# vds 0.3 0.6 0.9", "# vds 0.3 0.6"), "rows where the header's grid holds"),
    (lambda text: text.replace("# kit ihp-sg13g2", "# kit nokit"), "unknown kit 'nokit'"),
    (lambda text: text.replace("# rows", "# count"), "the header lacks rows"),
    (lambda text: text.replace("# scout-zero gm/ID table", "# other"), "not a scout-zero gm/ID table"),
    (lambda text: text.replace(" 6.547288e-09 ", " nan ", 1), "not finite"),
    (lambda text: "", "not a scout-zero gm/ID table"),
])
def test_a_garbled_table_fails(tmp_path, edit, reason):
    with pytest.raises(gmid.TableError, match=reason):
        _copy(tmp_path, edit).lookup("sg13_lv_nmos", gm_id=10, **CHECK)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="no such table"):
        gmid.Tables(tmp_path).lookup("sg13_lv_nmos", gm_id=10, **CHECK)


def test_a_wrong_kit_is_refused(tmp_path, capsys):
    with pytest.raises(gmid.TableError, match="unknown kit 'nokit'"):
        gmid.Tables(SMALL, kit="nokit")
    with pytest.raises(gmid.TableError, match="unknown kit 'nokit'"):
        gmid.build(tmp_path, kit="nokit")
    assert cli.main(["tables", "--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_a_sweep_writes_the_committed_header(tmp_path):
    written = gmid.build(tmp_path / "out", devices=("sg13_lv_nmos",), processes=("tt",), temperatures=(27,),
                         grid=gmid.Grid((0.13,), (0.0,), (0.6,), 0.1), jobs=1, progress=lambda line: None,
                         work=tmp_path / "runs")
    table = gmid.Table(written[0])
    assert table.values["id"].shape == (1, 1, 1, 13)
    assert "# generated by: scout-zero tables --device sg13_lv_nmos --process tt --temp 27" in written[0].read_text()


def test_a_vgs_step_that_does_not_divide_the_range_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="does not divide"):
        gmid.build(tmp_path, grid=gmid.Grid(vgs_step=0.07), progress=lambda line: None)


# WORST CORNER
def _fake(value):
    fields = {name: 1.0 for name in gmid.Point.__dataclass_fields__}
    fields.update(device="sg13_lv_nmos", process="tt", temp=27.0, id_w=value)
    return gmid.Point(**fields)


@pytest.mark.parametrize("pick, values, expected", [
    ("least", (3.0, 1.0), "b"),
    ("least", (1.0, 3.0), "a"),
    ("greatest", (3.0, 1.0), "a"),
    ("greatest", (1.0, 3.0), "b"),
    ("least", (2.0, 2.0), "a"),
])
def test_extreme_picks_in_both_orders(pick, values, expected):
    points = [("a", _fake(values[0])), ("b", _fake(values[1]))]
    assert gmid.extreme(points, "id_w", pick)[0] == expected


def test_extreme_refuses_bad_input():
    with pytest.raises(gmid.TableError, match="least or greatest"):
        gmid.extreme([("a", _fake(1.0))], "id_w", "worst")
    with pytest.raises(gmid.TableError, match="no points"):
        gmid.extreme([], "id_w", "least")
    with pytest.raises(gmid.TableError, match="not finite"):
        gmid.extreme([("a", _fake(math.nan))], "id_w", "least")


def test_across_corners_matches_single_lookups(built):
    corners = [(process, temp) for process in gmid.PROCESSES for temp in gmid.TEMPERATURES]
    bias = dict(device="sg13_lv_nmos", l=0.13, vds=0.6, vsb=0.0, gm_id=10)
    values = {corner: built.lookup(process=corner[0], temp=corner[1], **bias).id_w for corner in corners}
    assert built.across(corners, "least", "id_w", **bias)[0] == min(values, key=values.get)
    assert built.across(corners[::-1], "greatest", "id_w", **bias)[0] == max(values, key=values.get)


# COMMAND LINE
def test_gmid_answers_at_the_check_point(capsys):
    assert cli.main(["gmid", "sg13_lv_nmos", "--tables", str(SMALL), "--l", "0.13", "--vds", "0.6", "--gm-id", "10"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("sg13_lv_nmos tt 27 C L = 0.13 um")
    assert any(line.split()[0] == "ID/W" for line in lines)


@pytest.mark.parametrize("words, code", [
    (["gmid", "sg13_lv_nmos", "--l", "x", "--vds", "0.6", "--gm-id", "10"], 2),
    (["gmid", "sg13_lv_nmos", "--l", "0.13", "--vds", "0.6", "--gm-id", "10", "--bogus"], 2),
    (["gmid", "nokit_nmos", "--l", "0.13", "--vds", "0.6", "--gm-id", "10"], 2),
    (["gmid", "sg13_lv_nmos", "--l", "0.13", "--vds", "0.6"], 1),
    (["gmid", "sg13_lv_nmos", "--l", "0.13", "--vds", "0.6", "--id", "1e-4"], 1),
    (["tables", "--vds", "0.1,x"], 2),
])
def test_gmid_refuses_bad_words(words, code, capsys):
    if code == 2:
        with pytest.raises(SystemExit) as stop:
            cli.main(words + ["--tables", str(SMALL)] if words[0] == "gmid" else words)
        assert stop.value.code == 2
    else:
        assert cli.main(words + ["--tables", str(SMALL)]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_gmid_with_a_missing_table_fails(tmp_path, capsys):
    assert cli.main(["gmid", "sg13_lv_nmos", "--tables", str(tmp_path), "--l", "0.13", "--vds", "0.6", "--gm-id", "10"]) == 1
    assert "no such table" in capsys.readouterr().err
