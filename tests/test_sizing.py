import math
import re
import shutil

import pytest

from conftest import ROOT, standin_bench
from scout_zero import bias, cli, gmid, netlist, passives, sizes, sizing, spice

CHOICES = (ROOT / "design/tia.toml").read_text()
SENSED = ("Rin", "Rbleed", "R3", "R4", "R5", "R2", "R1")


@pytest.fixture(scope="module")
def tables():
    assert (ROOT / "build/tables/sg13_lv_nmos_tt_27.tab").is_file(), "no tables in build/tables: run make tables"
    return gmid.Tables(ROOT / "build/tables")


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in sizing.locked_corners()}


def choices_file(tmp_path, text):
    path = tmp_path / "tia.toml"
    path.write_text(text)
    return path


# CHOICES
@pytest.mark.parametrize("edit, reason", [
    (lambda text: text + "\n[tia_core.extra]\nl = 1.0\n", "unknown key 'extra'"),
    (lambda text: text.replace("m1_current_ua = 205.5", "m1_current_ua = -205.5"), "m1_current_ua = -205.5 is outside"),
    (lambda text: text.replace("in_level_v = 0.254\n", ""), "missing 'in_level_v'"),
    (lambda text: text.replace("[tia_core.M3]\nl = 0.13\nw = 8.0", "[tia_core.M3]\nl = 0.13\nw = 9.0"), "not a whole number of 2 um fingers"),
    (lambda text: text.replace("[tia_core.M3]\nl = 0.13\nw = 8.0", "[tia_core.M3]\nl = 0.13\nw = 8.0\ngm_id = 12.0"), "either w or gm_id"),
    (lambda text: text.replace("R4 = {w = 1.0, ohms = 1650.0}", "R4 = {w = 1.0}"), "R4: missing 'ohms'"),
    (lambda text: text.replace('run = "signoff run', 'run = "" #'), "must name the extraction run"),
    (lambda text: text.replace("length_step_um = 0.1", "length_step_um = 0.0123"), "not on the kit's 0.005 um grid"),
    (lambda text: text.replace("[tia_core.bias]", "[tia_core.bias"), "Expected ']'"),
])
def test_a_bad_choice_fails_and_writes_nothing(tmp_path, edit, reason, capsys):
    path = choices_file(tmp_path, edit(CHOICES))
    with pytest.raises(sizing.SizingError, match=reason):
        sizing.load_choices(path)
    out = tmp_path / "out" / "tia.sizes.toml"
    assert cli.main(["size", "--choices", str(path), "--out", str(out)]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
    assert not out.parent.exists()


def test_a_missing_choices_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such file"):
        sizing.load_choices(tmp_path / "none.toml")


def test_a_gm_id_outside_the_tables_fails(tmp_path, tables):
    text = CHOICES.replace("[tia_core.M4]\nl = 0.13\nw = 50.0", "[tia_core.M4]\nl = 0.13\ngm_id = 29.0")
    with pytest.raises(gmid.TableError, match="gm/ID = 29 1/V is outside the swept range"):
        sizing.geometry(sizing.load_choices(choices_file(tmp_path, text)), tables)


def test_a_gm_id_choice_sizes_whole_fingers(tmp_path, tables):
    text = CHOICES.replace("[tia_core.M4]\nl = 0.13\nw = 50.0", "[tia_core.M4]\nl = 0.13\ngm_id = 12.0")
    devices, typical = sizing.geometry(sizing.load_choices(choices_file(tmp_path, text)), tables)
    m4 = devices["M4"]
    assert m4["w"] == 2.0 * m4["ng"]
    point = tables.lookup("sg13_lv_nmos", "tt", 27, 0.13, typical["OUT"] - typical["IN"], typical["IN"], w=m4["w"], id=typical["I4"])
    assert point.gm_id == pytest.approx(12.0, abs=0.6)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="no such table"):
        sizing.geometry(sizing.load_choices(), gmid.Tables(tmp_path))


def test_the_choices_reproduce_the_committed_sizes(tables):
    devices, _ = sizing.geometry(sizing.load_choices(), tables)
    committed, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    assert devices == committed


# RPPD AND CAP_CMIM
def lone_rppd(tmp_path, w, l, res, temp):
    deck = f"""* lone rppd
.lib cornerRES.lib res_{res}
.temp {temp}
v1 a 0 0.1
x1 a 0 0 rppd w={w}u l={l}u b=0
.control
op
let ohms = 0.1 / abs(i(v1))
print ohms
.endc
.end
"""
    return spice.run(deck, tmp_path, "rppd").figure("ohms")


def test_a_235_ohm_rppd_2_um_wide_at_ss_slow(tmp_path, corners):
    length = passives.rppd_length(235.0, 2.0)
    corner = corners["ss_slow"]
    model = passives.rppd_ohms(2.0, length, corner.res, corner.temp)
    simulated = lone_rppd(tmp_path, 2.0, length, corner.res, corner.temp)
    assert model == pytest.approx(simulated, rel=0.02)
    # the ends matter: the sheet value alone is 15 % under the drawn resistor
    sheet = passives.kit().sheet[corner.res] * length / 2.0
    assert simulated / sheet > 1.12


@pytest.mark.parametrize("w, l, res, temp", [(1.0, 18.0, "typ", 27), (4.0, 9.0, "bcs", 0), (0.5, 3.0, "wcs", 85)])
def test_rppd_model_against_ngspice(tmp_path, w, l, res, temp):
    assert passives.rppd_ohms(w, l, res, temp) == pytest.approx(lone_rppd(tmp_path, w, l, res, temp), rel=0.002)


def test_cmim_model_against_ngspice(tmp_path):
    deck = """* lone cap_cmim
.lib cornerCAP.lib cap_wcs
v1 a 0 dc 0 ac 1
x1 a 0 cap_cmim w=5.5u l=12u
.control
ac lin 1 1e6 1e6
let farads = abs(imag(i(v1))) / (2 * pi * 1e6)
print farads
.endc
.end
"""
    simulated = spice.run(deck, tmp_path, "cmim").figure("farads")
    assert passives.cmim_farads(5.5, 12.0, "wcs") == pytest.approx(simulated, rel=0.002, abs=0)


@pytest.mark.parametrize("call, reason", [
    (lambda: passives.rppd_ohms(-1.0, 10.0), "w = -1.0 must be a number above zero"),
    (lambda: passives.rppd_ohms(1.0, 10.0, "nokit"), "unknown passive corner"),
    (lambda: passives.rppd_length(50.0, 1.0), "below the 70.0 ohm"),
    (lambda: passives.cmim_length(1e-15, 4.0), "under the kit's 1.14 um"),
])
def test_passives_refuse_bad_requests(call, reason):
    with pytest.raises(passives.PassiveError, match=reason):
        call()


# RULES
def _point(corners, **nodes):
    values = dict(IN=0.25, D1=0.45, S1=0.65, G4=0.8, F=0.25, OUT=1.05, VB1=0.8, VB2=1.05, VDD=1.2)
    values.update(nodes)
    return sizing.Point(corners["tt"], 1.2, values, {}, {})


@pytest.mark.parametrize("rule, node, value, limit, refused", [
    ("input_level_v", "IN", 0.1999, "min", True),
    ("input_level_v", "IN", 0.2001, "min", False),
    ("input_level_v", "IN", 0.3501, "max", True),
    ("input_level_v", "IN", 0.3499, "max", False),
    ("m2_gate_margin_v", "VB2", 1.1001, "min", True),
    ("m2_gate_margin_v", "VB2", 1.0999, "min", False),
])
def test_a_rule_just_past_its_limit_is_refused(corners, rule, node, value, limit, refused):
    rules = sizing.load_choices().rules
    nodes = {node: value, "D1": value + 0.2} if node == "IN" else {node: value}
    found = [breach for breach in sizing.breaches(_point(corners, **nodes), rules) if breach.rule == rule]
    assert bool(found) == refused
    if refused:
        assert f"{rule} fails at tt, 1.2 V: {sizing.RULES[rule]} is" in str(found[0])


@pytest.mark.parametrize("first, second, pick, expected", [
    (0.21, 0.26, "least", 0), (0.26, 0.21, "least", 1), (0.21, 0.26, "greatest", 1), (0.26, 0.21, "greatest", 0),
])
def test_the_worst_corner_in_both_orders(corners, first, second, pick, expected):
    points = [_point(corners, IN=first, D1=first + 0.2), _point(corners, IN=second, D1=second + 0.2)]
    assert sizing.worst(points, "input_level_v", pick) is points[expected]


def test_worst_refuses_bad_input(corners):
    with pytest.raises(sizing.SizingError, match="least or greatest"):
        sizing.worst([_point(corners)], "input_level_v", "worst")
    with pytest.raises(sizing.SizingError, match="no points"):
        sizing.worst([], "input_level_v", "least")


def test_size_refuses_a_design_past_a_rule_and_writes_nothing(tmp_path, tables, capsys):
    choices = sizing.load_choices()
    devices, _ = sizing.geometry(choices, tables)
    dc = sizing.predict(devices, choices, tables)[0]
    least = sizing.worst([point for point in dc if point.corner.name in {c.name for c in sizing.locked_corners()}],
                         "m1_headroom_v", "least")
    value = least.values()["m1_headroom_v"]
    for limit, code in ((value + 1e-4, 1), (value - 1e-4, 0)):
        text = CHOICES.replace("m1_headroom_v = {min = 0.15}", f"m1_headroom_v = {{min = {limit:.6f}}}")
        out = tmp_path / f"{code}" / "tia.sizes.toml"
        assert cli.main(["size", "--choices", str(choices_file(tmp_path, text)), "--out", str(out)]) == code
        err = capsys.readouterr().err
        assert out.is_file() == (code == 0)
        if code:
            assert f"refused: m1_headroom_v fails at {least.corner.name}, {least.vdd:g} V: D1 - IN is" in err


# DC POINT AGAINST NGSPICE
def sensed(cells):
    """The rendered core with a 0 V source in series with each resistor's second end."""
    lines = []
    for line in cells.splitlines():
        match = re.match(r"^X(\w+)\s+(\S+)\s+(\S+)\s+(.*\brppd\b.*)$", line)
        if match:
            name, first, second, rest = match.groups()
            lines += [f"X{name} {first} {second}_{name} {rest}", f"Vsense_{name} {second}_{name} {second} 0"]
        else:
            lines.append(line)
    return "\n".join(lines)


def operating_point(tmp_path, corner, vdd):
    bench = standin_bench("core_op.sp", tmp_path).read_text()
    names = " ".join(f"i_{name.lower()}" for name in SENSED)
    control = "\n".join([".control", "op", "let in_v = v(in)", "let d1_v = v(xdut.d1)", "let s1_v = v(xdut.s1)",
                         "let g4_v = v(g4)", "let out_v = v(out)", "let vb1_v = v(vb1)", "let vb2_v = v(vb2)"]
                        + [f"let i_{name.lower()} = i(v.xdut.vsense_{name.lower()})" for name in SENSED]
                        + [f"print in_v d1_v s1_v g4_v out_v vb1_v vb2_v {names}", ".endc", ".end"])
    (tmp_path / "op.sp").write_text(bench[:bench.index(".control")] + control + "\n")
    return spice.bench(tmp_path / "op.sp", sensed(netlist.render()), tmp_path / "run", params={"vdd": vdd},
                       process=corner.process, res=corner.res, cap=corner.cap, temp=corner.temp)


@pytest.mark.parametrize("name, vdd", [("tt", 1.2), ("ss_cold", 1.32)])
def test_dc_point_against_ngspice(tmp_path, tables, corners, name, vdd):
    devices, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    # VB2 from the bias cell, as the bias stand-in of the benches sets it
    point = sizing.bias_cell(devices, corners[name], vdd, tables, sizing.load_choices().bias)
    simulated = operating_point(tmp_path, corners[name], vdd)
    for node in ("IN", "D1", "S1", "G4", "OUT", "VB1", "VB2"):
        assert point.nodes[node] == pytest.approx(simulated.figure(f"{node.lower()}_v"), abs=0.015), node
    currents = {"Rin": "Rin", "Rbleed": "bleed", "R3": "R3", "R4": "R4", "R5": "R5", "R2": "R2"}
    for resistor, branch in currents.items():
        assert point.currents[branch] == pytest.approx(abs(simulated.figure(f"i_{resistor.lower()}")), rel=0.03), resistor
    assert abs(simulated.figure("i_r1")) < 1e-6


def drawn_operating_point(tmp_path, corners, name, vdd):
    corner = corners[name]
    cells = "\n".join(netlist.render(cell) for cell in ("tia_core", "core_support", "bias"))
    return spice.bench(ROOT / "benches/core_op.sp", cells, tmp_path, params={"vdd": vdd}, process=corner.process,
                       res=corner.res, cap=corner.cap, temp=corner.temp)


@pytest.mark.parametrize("name, vdd", [("tt", 1.2), ("ss_cold", 1.08)])
def test_reference_current_of_the_drawn_bias_cell(tmp_path, tables, corners, name, vdd):
    drawn, _ = sizes.load(ROOT / "design/tia.sizes.toml", "bias")
    choices = sizing.load_choices()
    model = bias.reference(drawn, corners[name], tables, vdd)
    simulated = drawn_operating_point(tmp_path, corners, name, vdd)
    ratio = choices.bias_cell["stage_ua"] / choices.bias_cell["reference_ua"]
    stage = simulated.figure("istage_ua") * 1e-6
    assert model.current == pytest.approx(stage / ratio, rel=0.03)
    # the stage's own output, at the bench's 0.6 V
    outputs = [name for name in drawn if name.startswith("MP4")]
    total = sum(bias.output(drawn, corners[name], tables, model, output, vdd - 0.6) for output in outputs)
    assert total == pytest.approx(stage, rel=0.03)


# A listed miss: the solver keeps its replica model of VB2, and the drawn chain's level shift follows the reference
# current (doc/sizing.rst, signoff/pending).
@pytest.mark.parametrize("name, vdd", [
    ("tt", 1.2),
    pytest.param("ss_cold", 1.08, marks=pytest.mark.xfail(
        reason="the solver's replica VB2 against the drawn chain: D1 and VB2 off by 35 to 45 mV at ss_cold", strict=False)),
])
def test_dc_point_of_the_drawn_cells(tmp_path, tables, corners, name, vdd):
    devices, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    drawn, _ = sizes.load(ROOT / "design/tia.sizes.toml", "bias")
    choices = sizing.load_choices()
    point = sizing.bias_cell(devices, corners[name], vdd, tables, choices.bias, choices.sink, drawn)
    simulated = drawn_operating_point(tmp_path, corners, name, vdd)
    found = {"IN": simulated.figure("in_v"), "S1": simulated.figure("s1_v"), "OUT": simulated.figure("out_v"),
             "VB1": simulated.figure("vb1_v"), "VB2": simulated.figure("vb2_v"),
             "D1": simulated.figure("in_v") + simulated.figure("d1_in_v"), "G4": vdd - simulated.figure("r4_drop_v")}
    misses = [f"{node} {point.nodes[node]:.4f} against {value:.4f}" for node, value in found.items()
              if abs(point.nodes[node] - value) > 0.015]
    assert not misses, "; ".join(misses)


# A listed miss at ff_hot_low and 1.32 V: the gate leakage of MD2 and M2 at 85 C drops VB2 across the filter's long
# PMOS, which the model leaves out (doc/sizing.rst).
@pytest.mark.parametrize("name, vdd", [
    ("tt", 1.2),
    ("ss_cold", 1.08),
    pytest.param("ff_hot_low", 1.32, marks=pytest.mark.xfail(
        reason="the filter's drop from gate leakage at 85 C is not in the chain's model", strict=False)),
])
def test_drawn_vb2_chain_against_ngspice(tmp_path, tables, corners, name, vdd):
    drawn, _ = sizes.load(ROOT / "design/tia.sizes.toml", "bias")
    simulated = drawn_operating_point(tmp_path, corners, name, vdd)
    # the chain's own model at the VB1 the servo settled on
    model = bias.vb2(drawn, corners[name], vdd, simulated.figure("vb1_v"), tables)
    assert model == pytest.approx(simulated.figure("vb2_v"), abs=0.015)


def test_the_divider_is_drawn_in_equal_units(tables):
    choices = sizing.load_choices()
    drawn = bias.geometry(choices.bias_cell, tables, choices.length_step)
    units = [device for name, device in drawn.items() if name.startswith(("RDA", "RDB"))]
    assert sum(name.startswith("RDA") for name in drawn) == bias.UPPER_UNITS == 2
    assert sum(name.startswith("RDB") for name in drawn) == bias.LOWER_UNITS == 8
    assert all(unit == units[0] for unit in units)
    ohms = passives.rppd_ohms(units[0]["w"], units[0]["l"])
    assert ohms == pytest.approx(choices.bias_cell["divider_unit_kohm"] * 1e3, rel=0.01)


def test_a_divider_that_takes_all_of_the_current_fails(tables, corners):
    choices = sizing.load_choices()
    drawn = bias.geometry(dict(choices.bias_cell, divider_unit_kohm=0.5), tables, choices.length_step)
    with pytest.raises(bias.BiasError, match="no VB2"):
        bias.vb2(drawn, corners["tt"], 1.2, 0.75, tables)


def test_the_sensed_netlist_keeps_every_device():
    cells = sensed(netlist.render())
    assert cells.count("rppd") == 7 and cells.count("Vsense_") == 7
    assert cells.count("sg13_lv_nmos") == 4 and cells.count("cap_cmim") == 2


def test_no_point_outside_the_tables_is_an_error(tables, corners):
    devices, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    with pytest.raises(sizing.NoPoint, match="no DC point at tt, 1.2 V"):
        sizing.solve(devices, corners["tt"], 1.2, tables, vb2=0.2)


def test_every_locked_corner_and_crossing_is_solved(tables):
    points = sizing.every_point()
    assert len(points) == 5 * 3 + 1 + 4 * 3
    assert {corner.name for corner, _ in points} >= {"tt", "ss_slow", "ss_cold", "ff_fast", "ff_hot_low", "fast_hot_low"}
    assert all(math.isclose(vdd, 1.08) for corner, vdd in points if corner.name == "fast_hot_low")


def test_sink_margin_against_ngspice(tmp_path, tables, corners):
    # the sink drawn by hand at ss_slow and 1.08 V: its drain at IN's level, its gate set so the drain carries 50 uA
    choices = sizing.load_choices()
    sink = choices.sink
    corner = corners["ss_slow"]
    devices, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    point = sizing.bias_cell(devices, corner, 1.08, tables, choices.bias, sink)
    length = passives.rppd_length(sink["degeneration_ohms"], sink["degeneration_w"])
    current = sink["photocurrent_ua"] * 1e-6

    def run(gate):
        deck = f"""* photocurrent sink alone at IN's level
.lib cornerMOSlv.lib mos_{corner.process}
.lib cornerRES.lib res_{corner.res}
.temp {corner.temp}
vin in 0 {point.nodes["IN"]}
vgate gate 0 {gate}
xsink in gate source 0 sg13_lv_nmos w={sink["w"]}u l={sink["l"]}u ng={round(sink["w"] / 2)}
xdegeneration source 0 0 rppd w={sink["degeneration_w"]}u l={length}u b=0
.control
op
let drain_a = abs(i(vin))
let margin_v = v(in) - v(source) - @n.xsink.nsg13_lv_nmos[vdss]
print drain_a margin_v
.endc
.end
"""
        return spice.run(deck, tmp_path, "sink")

    low, high = 0.2, 1.2
    for _ in range(40):
        middle = 0.5 * (low + high)
        if run(middle).figure("drain_a") < current:
            low = middle
        else:
            high = middle
    assert point.sink_margin == pytest.approx(run(0.5 * (low + high)).figure("margin_v"), abs=0.005)
