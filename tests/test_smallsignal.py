import math

import numpy as np
import pytest

from conftest import CASES, ROOT, standin_bench
from scout_zero import cli, front_model, gmid, netlist, sizes, sizing, smallsignal, spice, wiring, support

CAPACITANCES = {"0.5p": 0.5e-12, "1.0p": 1.0e-12}


@pytest.fixture(scope="module")
def tables():
    assert (ROOT / "build/tables/sg13_lv_nmos_tt_27.tab").is_file(), "no tables in build/tables: run make tables"
    return gmid.Tables(ROOT / "build/tables")


# AGAINST THE SCHEMATIC BENCHES
@pytest.mark.parametrize("name", ["tt", "ss_slow", "ff_hot_low"])
def test_model_against_the_core_benches(tmp_path, tables, name):
    corner = {corner.name: corner for corner in sizing.locked_corners()}[name]
    devices, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    # the schematic has no wiring, and VB2 comes from the bias cell as the benches' stand-in sets it
    point = smallsignal.refine(sizing.bias_cell(devices, corner, corner.vdd, tables, sizing.load_choices().bias), tables)
    setting = dict(process=corner.process, res=corner.res, cap=corner.cap, temp=corner.temp)
    cells = netlist.render()
    ac = spice.bench(standin_bench("core_ac.sp", tmp_path / "decks"), cells, tmp_path / "ac", params={"vdd": corner.vdd}, **setting)
    for tag, (cpd, farads) in zip(("05", "10"), CAPACITANCES.items()):
        model = smallsignal.figures(point, devices, farads)
        noise = spice.bench(standin_bench("core_noise.sp", tmp_path / "decks"), cells, tmp_path / f"noise_{tag}",
                            params={"vdd": corner.vdd, "cpd": cpd}, **setting)
        assert model.zt_dbohm == pytest.approx(ac.figure(f"zt_{tag}_dbohm"), abs=0.3)
        assert model.bw_mhz == pytest.approx(ac.figure(f"bw_{tag}_mhz"), rel=0.03)
        assert model.in_avg_pa == pytest.approx(noise.figure("in_avg_pa"), rel=0.03)


def test_refined_devices_against_ngspice(tmp_path, tables):
    corner = sizing.locked_corners()[0]
    devices, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    point = sizing.bias_cell(devices, corner, corner.vdd, tables, sizing.load_choices().bias)
    refined = smallsignal.refine(point, tables)
    lines = ["* M1 and M2 of tia_core at the model's DC point", spice.kit_models()]
    for name in ("M1", "M2"):
        at, drawn = point.devices[name], devices[name]
        lines += [f"vs_{name} s_{name} 0 {at.vsb}", f"vg_{name} g_{name} 0 {at.vsb + at.vgs}",
                  f"vd_{name} d_{name} 0 {at.vsb + at.vds}",
                  f"x{name} d_{name} g_{name} s_{name} 0 sg13_lv_nmos w={drawn['w']}u l={drawn['l']}u ng={drawn['ng']}"]
    lines += [".control", "op"]
    lines += [f"let {name}_{figure} = @n.x{name}.nsg13_lv_nmos[{figure}]\nprint {name}_{figure}"
              for name in ("M1", "M2") for figure in ("gm", "gds", "cdg")]
    result = spice.run("\n".join(lines + [".endc", ".end"]), tmp_path, "devices")
    for name in ("M1", "M2"):
        device = refined.devices[name]
        # M1 and M2 sit in the knee, where the table's own gds reads up to a fifth high
        assert device.gm == pytest.approx(result.figure(f"{name}_gm"), rel=0.02)
        assert device.gds == pytest.approx(result.figure(f"{name}_gds"), rel=0.05)
        assert device.cdg == pytest.approx(result.figure(f"{name}_cdg"), rel=0.15)


def test_the_drain_share_moves_charge_from_source_to_drain():
    device = smallsignal.Device(gm=4e-3, gmb=0.4e-3, gds=0.4e-3, cgs=0.0, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0, cdg=6e-15,
                                sid=0.0, sfl=0.0)
    network = smallsignal.Network(("D", "G", "S"))
    smallsignal.mos(network, device, "D", "G", "S")
    drain, gate, source = (network.index[node] for node in "DGS")
    # a rising gate draws part of the channel's new electrons through the drain, so the current into the drain falls
    assert network.c[drain, gate] == pytest.approx(-6e-15)
    assert network.c[drain, source] == pytest.approx(6e-15 * 1.1)
    assert network.c[drain] + network.c[source] == pytest.approx(np.zeros(3))


# THE NETWORK ITSELF
def quiet():
    """A network whose inner nodes are tied to ground through 1 S, so only IN and OUT matter."""
    network = smallsignal.Network()
    for node in ("D1", "S1", "G4", "F"):
        network.conductance(node, None, 1.0)
    return network


def test_a_lone_resistor_prints_4kt_over_r():
    network = quiet()
    network.conductance("IN", None, 1e-3)
    network.conductance("IN", "OUT", 1.0)
    network.conductance("OUT", None, 1.0)
    network.source("IN", None, 4 * gmid.BOLTZMANN * 300.15 / 1e3)
    density, shares = smallsignal.input_noise(network)
    assert density == pytest.approx(4 * gmid.BOLTZMANN * 300.15 / 1e3, rel=1e-9)
    assert len(shares) == 1


def test_a_transconductance_inverts():
    # 10 mS into 1 kOhm: V(OUT) = -10 V(IN) with 1 kOhm at IN
    network = quiet()
    network.conductance("IN", None, 1e-3)
    network.conductance("OUT", None, 1e-3)
    network.transconductance("OUT", None, "IN", None, 10e-3)
    assert smallsignal.transimpedance(network, np.array([1e6]))[0] == pytest.approx(-10e3, rel=1e-9)


def test_the_average_of_a_flat_density():
    frequency = smallsignal.NOISE
    assert smallsignal.average(frequency, np.full(len(frequency), 4e-24)) == pytest.approx(2e-12, rel=1e-9)


def test_the_first_crossing_comes_before_a_recovered_dip():
    frequency = np.logspace(6, 10, 4001)
    gain_db = -3.5 * np.exp(-((np.log10(frequency) - np.log10(300e6)) / 0.05) ** 2) - 10 * np.log10(1 + (frequency / 2e9) ** 2)
    assert 250e6 < smallsignal.first_crossing(frequency, 10 ** (gain_db / 20)) < 300e6
    assert smallsignal.first_crossing(frequency, np.ones(len(frequency))) is None


def test_a_pole_after_the_core_lowers_the_bandwidth(tables):
    corner = sizing.locked_corners()[0]
    devices, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    point = sizing.solve(devices, corner, corner.vdd, tables, vb2=1.05)
    alone = smallsignal.figures(point, devices, 0.5e-12, noise=False)
    behind = smallsignal.figures(point, devices, 0.5e-12, pole_hz=1e9, noise=False)
    # the core's own band lies well above 1 GHz, so the pole sets the bandwidth near it
    assert behind.bw_mhz < 0.6 * alone.bw_mhz
    assert 700.0 < behind.bw_mhz < 1300.0
    assert behind.peak_db <= alone.peak_db
    assert behind.zt_dbohm == pytest.approx(alone.zt_dbohm, abs=0.01)


# BESIDE THE EXTRACTED FIGURES
VALUES = "row,where,value,unit,netlist\n" + "".join(
    f"{row},tt,{value},u,layout\n" for row, value in (
        ("core_transimpedance_05", 63.2), ("core_bandwidth_05", 2000), ("core_bandwidth_10", 1500),
        ("core_retention", 0.75), ("core_peaking_05", 1.2), ("core_peaking_10", 0.7))
) + "core_noise,tt cpd=0.5p,8.1,pA/rtHz,layout\ncore_noise,tt cpd=1.0p,10.2,pA/rtHz,layout\n"


def test_beside_reads_the_tt_figures(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    half = smallsignal.Figures(63.0, 2200.0, 1.3, 8.0)
    full = smallsignal.Figures(63.0, 1650.0, 0.9, 10.0)
    lines = sizing.beside((half, full), path)
    assert lines[2].split()[-2:] == ["+10.0", "%"]
    assert len(lines) == 1 + 6 + 2


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    (VALUES.replace("core_bandwidth_10,tt", "core_bandwidth_10,ss_slow"), "no core_bandwidth_10 at tt"),
    (VALUES.replace("0.75", "garbled"), "does not parse"),
    (VALUES.replace("core_noise,tt cpd=1.0p", "core_noise,tt cpd=2.0p"), "no core_noise at tt, cpd=1.0p"),
])
def test_beside_refuses_a_missing_or_garbled_file(tmp_path, text, reason):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError, match=reason):
        sizing.beside((smallsignal.Figures(63, 2000, 1, 8), smallsignal.Figures(63, 1500, 1, 10)), path)


# WIRING
def test_wiring_sums_every_capacitor_on_a_net():
    totals = wiring.per_net(CASES / "extracted_core.spice", sizing.NETS)
    # IN: 0.35 + 1.5 + 2.0 fF; D1: 2.0 + 1.0 fF; the capacitor inside OUT counts for nothing
    assert totals["IN"] == pytest.approx(3.85e-15, rel=1e-9)
    assert totals["D1"] == pytest.approx(3.0e-15, rel=1e-9)
    assert totals["G4"] == pytest.approx(0.25e-15, rel=1e-9)
    assert totals["OUT"] == 0.0 and totals["F"] == 0.0


def test_wiring_refuses_a_missing_or_garbled_netlist(tmp_path, capsys):
    with pytest.raises(wiring.WiringError, match="no such netlist"):
        wiring.per_net(tmp_path / "none.spice", sizing.NETS)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "extracted_core.spice").read_text().replace("3.5e-16", "3.5x"))
    with pytest.raises(wiring.WiringError, match="does not parse"):
        wiring.per_net(garbled, sizing.NETS)
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt tia_core IN OUT\n.ends\n")
    with pytest.raises(wiring.WiringError, match="no extracted capacitors"):
        wiring.per_net(empty, sizing.NETS)
    assert cli.main(["wiring", str(tmp_path / "none.spice")]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


# THE DIFFERENTIAL STAGE AGAINST NGSPICE
def test_stage_model_against_ngspice(tmp_path, tables):
    corner = sizing.locked_corners()[0]
    stage = sizing.stage_model(sizing.load_choices())
    pair = smallsignal.stage_point(stage, corner, 1.2, 1.05, tables)
    deck = f"""* tia_stage alone, its inputs at 1.05 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
{(ROOT / "views/tia_stage.spice").read_text()}
vdd vdd 0 1.2
vss vss 0 0
vinp inp vss dc 1.05 ac 1
vinn inn vss dc 1.05
xstage vdd vss inp inn outp outn iref tia_stage
iref vdd iref dc 100u
cloadp outp vss 50f
cloadn outn vss 50f
.control
op
let tail_ua = @n.xstage.xm7.nsg13_lv_nmos[ids] * 1e6
let outp_v = v(outp)
print tail_ua outp_v
ac dec 50 1e6 10e9
let gain = mag(v(outp) - v(outn))
meas ac gain_10 find gain at=10meg
let gain_db = db(gain)
meas ac gain_db_10 find gain_db at=10meg
meas ac pole_hz when gain_db=gain_db_10-3 fall=1
.endc
.end
"""
    result = spice.run(deck, tmp_path, "stage")
    assert pair.tail_a * 1e6 == pytest.approx(result.figure("tail_ua"), rel=0.01)
    assert pair.output_v == pytest.approx(result.figure("outp_v"), abs=0.005)
    assert pair.gain == pytest.approx(result.figure("gain_10"), rel=0.03)
    assert pair.pole_hz == pytest.approx(result.figure("pole_hz"), rel=0.05)


# SUPPLY GAIN
def test_supply_gain_against_the_psr_bench(tmp_path, tables):
    corner = sizing.locked_corners()[0]
    devices, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    supporting, _ = sizes.load(ROOT / "design/tia.sizes.toml", "core_support")
    point = sizing.bias_cell(devices, corner, corner.vdd, tables, sizing.load_choices().bias)
    model = smallsignal.supply_gain(point, devices, support.returns(supporting, corner), 1.0e-12)
    cells = "\n".join(netlist.render(cell) for cell in ("tia_core", "core_support", "bias"))
    bench = spice.bench(ROOT / "benches/core_psr.sp", cells, tmp_path)
    assert 0 < model.real < 1
    assert model.real == pytest.approx(bench.figure("supply_gain"), rel=0.1)


def test_supply_gain_falls_as_more_decoupling_returns_to_vdd(tables):
    corner = sizing.locked_corners()[0]
    devices, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    point = sizing.bias_cell(devices, corner, corner.vdd, tables, sizing.load_choices().bias)
    to_ground = smallsignal.supply_gain(point, devices, {"VB1": (7e-12, 0.0), "VB2": (2e-12, 0.0)}, 1.0e-12)
    to_supply = smallsignal.supply_gain(point, devices, {"VB1": (4e-12, 3e-12), "VB2": (0.5e-12, 1.5e-12)}, 1.0e-12)
    assert to_ground.real > 1 > to_supply.real


# BATCHED SOLVE
def per_frequency(network, frequencies, output):
    """Rows of the inverse solved one frequency at a time, as the model did before the batched solve."""
    rows = []
    for frequency in frequencies:
        matrix = network.g + 2j * math.pi * frequency * network.c
        rows.append(np.linalg.solve(matrix.T, output))
    return np.array(rows)


def test_batched_figures_equal_those_solved_one_frequency_at_a_time(tables):
    corner = sizing.locked_corners()[0]
    choices = sizing.load_choices()
    devices, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    supporting, _ = sizes.load(ROOT / "design/tia.sizes.toml", "core_support")
    point = sizing.bias_cell(devices, corner, corner.vdd, tables, choices.bias)
    held = support.returns(supporting, corner)
    batched = smallsignal.sweep(point, devices, sizing.CAPACITANCES, choices.wiring, decoupling=held, series=choices.series)
    for cpd, found in zip(sizing.CAPACITANCES, batched):
        network = smallsignal.with_cpd(smallsignal.core_network(point, devices, choices.wiring, held, choices.series), cpd)
        output = np.zeros(len(network.nodes))
        output[network.index["OUT"]] = 1.0
        z = per_frequency(network, smallsignal.AC, output)[:, network.index["IN"]]
        adjoint = per_frequency(network, smallsignal.NOISE, output)
        density = np.zeros(len(smallsignal.NOISE))
        for a, b, white, flicker in network.noise:
            transfer = (adjoint[:, a] if a is not None else 0) - (adjoint[:, b] if b is not None else 0)
            density += np.abs(transfer) ** 2 * (white + flicker / smallsignal.NOISE)
        density /= np.abs(adjoint[:, network.index["IN"]]) ** 2
        expected = smallsignal.summary(z, density)
        for name in ("zt_dbohm", "bw_mhz", "peak_db", "in_avg_pa"):
            assert getattr(found, name) == pytest.approx(getattr(expected, name), rel=1e-9, abs=1e-12), name


def test_a_frequency_whose_residual_stays_large_is_solved_directly(monkeypatch):
    network = quiet()
    network.conductance("IN", None, 1e-3)
    network.conductance("OUT", None, 1e-3)
    network.capacitor("IN", None, 1e-12)
    network.transconductance("OUT", None, "IN", None, 10e-3)
    expected = smallsignal.transimpedance(network, np.array([1e6, 1e9]))
    # no refinement and no residual passes, so every frequency falls to the direct solve
    monkeypatch.setattr(smallsignal, "REFINEMENTS", 0)
    monkeypatch.setattr(smallsignal, "BACKWARD", -1.0)
    assert smallsignal.transimpedance(network, np.array([1e6, 1e9])) == pytest.approx(expected, rel=1e-12)


# SERIES WIRING RESISTANCE
def test_a_series_resistance_of_zero_leaves_the_network_alone(tables):
    corner = sizing.locked_corners()[0]
    devices, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    point = sizing.bias_cell(devices, corner, corner.vdd, tables, sizing.load_choices().bias)
    alone = smallsignal.build(point, devices, 1e-12)
    zero = smallsignal.build(point, devices, 1e-12, series={net: 0.0 for net in sizing.NETS})
    assert zero.nodes == alone.nodes
    assert np.array_equal(zero.g, alone.g) and np.array_equal(zero.c, alone.c)


def test_a_series_resistance_sits_between_the_port_and_the_devices(tables):
    corner = sizing.locked_corners()[0]
    devices, _ = sizes.load(ROOT / "design/tia.sizes.toml")
    point = sizing.bias_cell(devices, corner, corner.vdd, tables, sizing.load_choices().bias)
    network = smallsignal.build(point, devices, 1e-12, wiring={"IN": 20e-15}, series={"IN": 50.0, "VB1": 10.0})
    assert network.nodes[-2:] == ("IN'", "VB1'")
    port, inner = network.index["IN"], network.index["IN'"]
    # Cpd and half the wiring stay at the port; 50 ohm joins it to the devices, and makes its own noise
    assert network.g[port, inner] == pytest.approx(-1 / 50.0, rel=1e-12)
    assert network.c[port, port] == pytest.approx(1e-12 + 10e-15, rel=1e-12)
    assert any({a, b} == {port, inner} and white == pytest.approx(4 * gmid.BOLTZMANN * 300.15 / 50.0, rel=1e-9)
               for a, b, white, _ in network.noise)
    alone = smallsignal.figures(point, devices, 1e-12)
    behind = smallsignal.figures(point, devices, 1e-12, series={"IN": 50.0})
    assert behind.in_avg_pa > alone.in_avg_pa


# TIA_FRONT AGAINST NGSPICE
@pytest.fixture(scope="module")
def front(tables, tmp_path_factory):
    """The model and ngspice on the rendered tia_front schematic at tt, without wiring as on the schematic."""
    corner = sizing.locked_corners()[0]
    assert corner.name == "tt"
    choices = sizing.load_choices()
    cells, parts = front_model.load(ROOT / "design/tia.sizes.toml")
    model = front_model.at_corners(choices, cells, parts, tables, [corner], wiring=False)["tt"]
    folder = tmp_path_factory.mktemp("front")
    deck = netlist.render("tia_front")
    setting = dict(process=corner.process, res=corner.res, cap=corner.cap, temp=corner.temp)
    ac = spice.bench(CASES / "front_model_ac.sp", deck, folder / "ac", params={"vdd": corner.vdd}, **setting)
    noise = spice.bench(CASES / "front_model_noise.sp", deck, folder / "noise", params={"vdd": corner.vdd, "cpd": "1.0p"},
                        **setting)
    return model, ac, noise


@pytest.mark.parametrize("tag, cpd", [("05", 0.5e-12), ("10", 1.0e-12)])
def test_front_bandwidth_against_ngspice(front, tag, cpd):
    model, ac, _ = front
    assert model.bw_mhz[cpd] == pytest.approx(ac.figure(f"bw_{tag}_mhz"), rel=0.03)


def test_front_noise_against_ngspice(front):
    model, _, noise = front
    assert model.in_avg_pa[1.0e-12] == pytest.approx(noise.figure("in_avg_pa"), rel=0.03)


def test_front_transimpedance_against_ngspice(front):
    model, ac, _ = front
    assert model.zt_dbohm[0.5e-12] == pytest.approx(ac.figure("zt_05_dbohm"), abs=0.3)
    assert model.zt_dbohm[1.0e-12] == pytest.approx(ac.figure("zt_10_dbohm"), abs=0.3)


# TIA_FRONT WITH ITS OWN WIRING
def test_the_main_core_takes_the_wiring_of_tia_front(tables):
    corner = sizing.locked_corners()[0]
    choices = sizing.load_choices()
    cells, parts = front_model.load(ROOT / "design/tia.sizes.toml")
    point = smallsignal.refine(sizing.bias_cell(cells["tia_core"], corner, corner.vdd, tables, choices.bias), tables)
    _, pair = front_model.pair_at(sizing.stage_model(choices), choices.bias_cell, cells["bias"], corner, corner.vdd,
                                  point.nodes["OUT"], tables)
    arguments = (point, cells["tia_core"], pair, parts, cells["core_support"], choices.wiring, choices.series)
    alone, drawn = front_model.network(*arguments), front_model.network(*arguments, block=choices.front_wiring)
    block = choices.front_wiring

    def diagonal(network, node):
        return network.c[network.index[node], network.index[node]]

    # half of OUT's wiring stays with the pair's gate, 12.53 ohm before the core's devices
    assert diagonal(drawn, "M.OUT") - diagonal(alone, "M.OUT") == pytest.approx(
        (block.farads["OUT"] - choices.wiring["OUT"]) / 2, rel=1e-9)
    assert drawn.g[drawn.index["M.OUT"], drawn.index["M.OUT'"]] == pytest.approx(-1 / block.ohms["OUT"], rel=1e-12)
    # the dummy core keeps tia_core's wiring
    assert diagonal(drawn, "D.OUT") == pytest.approx(diagonal(alone, "D.OUT"), rel=1e-12)


def test_the_stage_outputs_carry_their_wiring_beside_the_bench_load(tables):
    block = sizing.load_choices().front_wiring
    assert front_model.output_load(None) == smallsignal.LOAD
    assert front_model.output_load(block) == pytest.approx(smallsignal.LOAD + (17.78e-15 + 18.61e-15) / 2, rel=1e-12)
    corner = sizing.locked_corners()[0]
    stage = sizing.stage_model(sizing.load_choices())
    bare = smallsignal.stage_point(stage, corner, 1.2, 1.05, tables)
    loaded = smallsignal.stage_point(stage, corner, 1.2, 1.05, tables, front_model.output_load(block))
    assert loaded.pole_hz < bare.pole_hz and loaded.gain == bare.gain


# TIA_FRONT BESIDE THE EXTRACTED FIGURES
def front_figures(zt, bw_05, bw_10, noise):
    return front_model.FrontFigures({cpd: zt for cpd in front_model.CAPACITANCES}, {0.5e-12: bw_05, 1.0e-12: bw_10},
                                    {0.5e-12: 0.0, 1.0e-12: 0.0}, {cpd: noise for cpd in front_model.CAPACITANCES},
                                    {cpd: 2.0 for cpd in front_model.CAPACITANCES})


def test_front_beside_reads_every_corner():
    models = {name: front_figures(69.0, 1540.0, 1300.0, 10.0) for name in ("tt", "ss_slow")}
    lines = front_model.beside(models, CASES / "front_values.csv")
    assert len(lines) == 1 + 2 * len(front_model.BESIDE) + 2 + len(front_model.BESIDE)
    # tt: 1540 against 1400 MHz, and 1300 against 1400 * 0.84 at 1.0 pF
    assert lines[4].split()[-2:] == ["+10.0", "%"]
    assert lines[5].split()[-2:] == [f"{(1300 / (1400 * 0.84) - 1) * 100:+.1f}", "%"]
    # the worst bandwidth at 0.5 pF is tt's +10.0 %, not ss_slow's +6.2 %
    assert lines[-6].split() == ["tt", "bw", "0.5", "pF", "+10.0", "%"]


def test_front_worst_error_is_picked_in_both_orders():
    assert front_model.worst({"tt": 0.02, "ss_slow": -0.05}) == ("ss_slow", -0.05)
    assert front_model.worst({"tt": -0.05, "ss_slow": 0.02}) == ("tt", -0.05)
    assert front_model.worst({"tt": 0.05, "ss_slow": -0.05}) == ("tt", 0.05)
    with pytest.raises(smallsignal.ModelError):
        front_model.worst({"tt": math.nan})


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    ((CASES / "front_values_garbled.csv").read_text(), "does not parse"),
    ((CASES / "front_values.csv").read_text().replace("front_retention,ss_slow", "front_retention,ss_hot"),
     "no front_retention at ss_slow"),
    ((CASES / "front_values.csv").read_text().replace("ss_slow cpd=0.75p", "ss_slow cpd=0.8p"),
     "no front_noise at ss_slow cpd=0.75p"),
    ("\n".join(line for line in (CASES / "front_values.csv").read_text().splitlines() if ",ss_slow" not in line),
     "no figures at ss_slow"),
    ((CASES / "front_values.csv").read_text().replace("front_bandwidth,tt,1400", "front_bandwidth,tt,0"),
     "leaves no relative error"),
])
def test_front_beside_refuses_a_missing_or_garbled_file(tmp_path, text, reason):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    models = {corner.name: front_figures(69.0, 1540.0, 1300.0, 10.0) for corner in sizing.locked_corners()}
    with pytest.raises(smallsignal.ModelError, match=reason):
        front_model.beside(models, path)
