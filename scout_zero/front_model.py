"""Nodal small-signal and noise model of tia_front: the main and dummy cores, the dummy filter and the pair."""

from dataclasses import dataclass, replace

import numpy as np

from . import bias, passives, sizes, sizing, smallsignal, support
from .gmid import BOLTZMANN, choose

CAPACITANCES = (0.5e-12, 0.75e-12, 1.0e-12)
SHARED = ("VB2",)  # one net for both cores, with both support cells' decoupling on it


@dataclass
class FrontFigures:
    zt_dbohm: dict  # at 10 MHz, by Cpd in F
    bw_mhz: dict  # at 0.5 and 1.0 pF
    peak_db: dict
    in_avg_pa: dict
    stage_pa: dict  # the pair's share of in_avg_pa

    @property
    def retention(self):
        return self.bw_mhz[1.0e-12] / self.bw_mhz[0.5e-12]


@dataclass(frozen=True)
class Parts:
    """What tia_front adds around its two cores, drawn sizes from the sizes file."""

    filter_ohms_w: float
    filter_ohms_l: float
    filter_units: tuple  # (w, l) of each MIM unit of the filter
    dummy_input: tuple  # (w, l) of CDUM


def parts(filter_devices, input_devices):
    units = tuple((device["w"], device["l"]) for name, device in filter_devices.items() if name.startswith("CF"))
    if not units:
        raise smallsignal.ModelError("the dummy filter has no MIM units")
    resistor = filter_devices["RF"]
    return Parts(resistor["w"], resistor["l"], units, (input_devices["CDUM"]["w"], input_devices["CDUM"]["l"]))


def pair_at(stage, bias_choices, drawn, corner, vdd, input_v, tables, load=smallsignal.LOAD):
    """The pair fed from the bias cell's ISTG: the cell's reference at the corner, scaled by stage_ua over
    reference_ua, in place of the stage's own reference. load is on each output beside the stage's own cmim."""
    reference = bias.reference(drawn, corner, tables, vdd).current
    fed = replace(stage, reference_ua=reference * 1e6 * bias_choices["stage_ua"] / bias_choices["reference_ua"])
    return fed, smallsignal.stage_point(fed, corner, vdd, input_v, tables, load)


def output_load(block):
    """The bench's load on each output and the mean of the two outputs' wiring, F."""
    if block is None:
        return smallsignal.LOAD
    return smallsignal.LOAD + sum(block.farads[net] for net in sizing.STAGE_OUTPUTS) / len(sizing.STAGE_OUTPUTS)


# NETWORK
def join(named):
    """One network from several (prefix, network, aliases); a node keeps its alias, or takes the part's prefix
    unless it is shared."""
    def name(prefix, aliases, node):
        return aliases.get(node) or (node if node in SHARED else f"{prefix}.{node}")

    names = []
    for prefix, network, aliases in named:
        names += [name(prefix, aliases, node) for node in network.nodes if name(prefix, aliases, node) not in names]
    joined = smallsignal.Network(names)
    for prefix, network, aliases in named:
        where = np.array([joined.index[name(prefix, aliases, node)] for node in network.nodes])
        joined.g[np.ix_(where, where)] += network.g
        joined.c[np.ix_(where, where)] += network.c
        for a, b, white, flicker in network.noise:
            joined.noise.append((None if a is None else int(where[a]), None if b is None else int(where[b]), white, flicker))
    return joined


def network(point, devices, pair, front, supporting, wiring=None, series=None, block=None):
    """Both cores with their decoupling, CDUM at the dummy's input, the filter into DF and the pair's input on OUTM
    and DF; Cpd is added later at M.IN.

    wiring and series are the dummy core's, and the main core's too unless block gives the main core's own as drawn
    in tia_front. OUT's series resistance then sits between the core's devices and the pair's gate.
    """
    corner = point.corner
    main_wiring, main_series = wiring, series
    if block is not None:
        main_wiring = {net: block.farads[net] for net in sizing.NETS}
        main_series = {net: block.ohms[net] for net in sizing.NETS + sizing.BIASES}
    decoupling = support.returns(supporting, corner)
    # The pair's input is a fixed capacitance here, without the real part its Miller term takes near the pair's pole,
    # and core_support's gates on IN, F and G4 are left out. At 0.5 pF each moves the bandwidth by several per cent,
    # the two in opposite directions, so they must be added together.
    main = smallsignal.core_network(point, devices, main_wiring, decoupling, main_series, load=pair.input_cap)
    dummy = smallsignal.core_network(point, devices, wiring, decoupling, series, load=0.0)
    filtering = smallsignal.Network(("OUT", "DF"))
    ohms = passives.rppd_ohms(front.filter_ohms_w, front.filter_ohms_l, corner.res, corner.temp)
    filtering.conductance("OUT", "DF", 1 / ohms)
    filtering.source("OUT", "DF", 4 * BOLTZMANN * (corner.temp + 273.15) / ohms)
    body = passives.rppd_body_cap(front.filter_ohms_w, front.filter_ohms_l)
    filtering.capacitor("OUT", None, body)
    filtering.capacitor("DF", None, body)
    # the units to VDD and to VSS are both AC ground here
    for w, l in front.filter_units:
        filtering.capacitor("DF", None, passives.cmim_farads(w, l, corner.cap, corner.temp))
    filtering.capacitor("DF", None, pair.input_cap)
    dummy_input = smallsignal.Network(("IN",))
    dummy_input.capacitor("IN", None, passives.cmim_farads(*front.dummy_input, corner.cap, corner.temp))
    return join((("M", main, {}), ("D", dummy, {}), ("F", filtering, {"OUT": "D.OUT", "DF": "DF"}), ("D", dummy_input, {})))


def figures(point, devices, pair, front, supporting, wiring=None, series=None, capacitances=CAPACITANCES, block=None):
    """V(OUTP) - V(OUTN) over the photocurrent into the main core's IN: V(OUTM) - V(DF) from the network, times the
    pair's gain and pole. The pair's input-referred noise is added to that of the network in power."""
    base = network(point, devices, pair, front, supporting, wiring, series, block)
    output = np.zeros(len(base.nodes))
    output[base.index["M.OUT"]] = 1.0
    output[base.index["DF"]] = -1.0
    stage = pair.noise_v2 + pair.flicker_v2 / smallsignal.NOISE
    rows, white, flicker = base.incidence()
    densities = white[None, :] + flicker[None, :] / smallsignal.NOISE[:, None]
    found = FrontFigures({}, {}, {}, {}, {})
    for cpd in capacitances:
        loaded = smallsignal.Network(base.nodes)
        loaded.g, loaded.c, loaded.noise = base.g, base.c.copy(), base.noise
        loaded.capacitor("M.IN", None, cpd)
        response = smallsignal.Response(loaded)
        z = response.row(output, smallsignal.AC)[:, loaded.index["M.IN"]]
        summary = smallsignal.summary(z * pair.gain / (1 + 1j * smallsignal.AC / pair.pole_hz))
        adjoint = response.row(output, smallsignal.NOISE)
        gain = np.abs(adjoint[:, loaded.index["M.IN"]]) ** 2
        sources = (np.abs(adjoint @ rows.T) ** 2 * densities).sum(axis=1)
        found.zt_dbohm[cpd] = summary.zt_dbohm
        found.bw_mhz[cpd] = summary.bw_mhz
        found.peak_db[cpd] = summary.peak_db
        found.in_avg_pa[cpd] = smallsignal.average(smallsignal.NOISE, (sources + stage) / gain) * 1e12
        found.stage_pa[cpd] = smallsignal.average(smallsignal.NOISE, stage / gain) * 1e12
    return found


# EVERY CORNER
def load(sizes_path):
    """The drawn cells the front model reads from a sizes file."""
    cells = {cell: sizes.load(sizes_path, cell)[0] for cell in ("tia_core", "core_support", "bias", "dummy_filter", "dummy_input")}
    return cells, parts(cells["dummy_filter"], cells["dummy_input"])


def at_corners(choices, cells, front, tables, corners, wiring=True):
    """FrontFigures by corner name, each at the corner's own supply; with wiring the main core and the stage outputs
    carry tia_front's own, the dummy core that of tia_core."""
    block = choices.front_wiring if wiring else None
    found = {}
    for corner in corners:
        point = smallsignal.refine(sizing.bias_cell(cells["tia_core"], corner, corner.vdd, tables, choices.bias), tables)
        _, pair = pair_at(sizing.stage_model(choices), choices.bias_cell, cells["bias"], corner, corner.vdd,
                          point.nodes["OUT"], tables, output_load(block))
        found[corner.name] = figures(point, cells["tia_core"], pair, front, cells["core_support"],
                                     choices.wiring if wiring else None, choices.series if wiring else None, block=block)
    return found


# BESIDE THE EXTRACTED FIGURES
# label, unit, the model's figure, and signoff's row with the Cpd of its where, if any
BESIDE = (
    ("zt 0.5 pF", "dBOhm", lambda model: model.zt_dbohm[0.5e-12], ("front_transimpedance_05", "")),
    ("zt 0.75 pF", "dBOhm", lambda model: model.zt_dbohm[0.75e-12], ("front_transimpedance_075", "")),
    ("zt 1.0 pF", "dBOhm", lambda model: model.zt_dbohm[1.0e-12], ("front_transimpedance_10", "")),
    ("bw 0.5 pF", "MHz", lambda model: model.bw_mhz[0.5e-12], ("front_bandwidth", "")),
    ("bw 1.0 pF", "MHz", lambda model: model.bw_mhz[1.0e-12], None),
    ("retention", "", lambda model: model.retention, ("front_retention", "")),
    ("noise 0.5 pF", "pA/rtHz", lambda model: model.in_avg_pa[0.5e-12], ("front_noise", " cpd=0.5p")),
    ("noise 0.75 pF", "pA/rtHz", lambda model: model.in_avg_pa[0.75e-12], ("front_noise", " cpd=0.75p")),
    ("noise 1.0 pF", "pA/rtHz", lambda model: model.in_avg_pa[1.0e-12], ("front_noise", " cpd=1.0p")),
)


def error(model, measured, unit):
    """dB apart for a figure in dB, else the model's relative error."""
    if unit.startswith("dB"):
        return model - measured
    if not measured > 0:
        raise smallsignal.ModelError(f"an extracted figure of {measured:g} {unit} leaves no relative error")
    return model / measured - 1


def extracted(path, corner):
    """signoff's tia_front figures at one corner; its bandwidth at 1.0 pF is that at 0.5 pF times the retention."""
    try:
        found = sizing.extracted_at(path, corner)
    except sizing.SizingError as problem:
        raise smallsignal.ModelError(str(problem)) from None
    values = {}
    for label, _, _, key in BESIDE:
        if key is None:
            continue
        row, where = key[0], corner + key[1]
        if (row, where) not in found:
            raise smallsignal.ModelError(f"{path}: no {row} at {where}")
        values[label] = found[(row, where)]
    values["bw 1.0 pF"] = values["bw 0.5 pF"] * values["retention"]
    return values


def worst(errors):
    """(corner, error) of the largest error in size; the first such on a tie."""
    return choose(list(errors.items()), lambda item: abs(item[1]), "greatest", smallsignal.ModelError)


def beside(models, path):
    """Model and extracted figures of tia_front at each corner, then the worst error of each figure."""
    lines = [f"{'corner':12} {'figure':14} {'model':>10} {'extracted':>10} {'error':>9}"]
    errors = {label: {} for label, *_ in BESIDE}
    for corner, model in models.items():
        measured = extracted(path, corner)
        for label, unit, pick, _ in BESIDE:
            value = pick(model)
            errors[label][corner] = error(value, measured[label], unit)
            lines.append(f"{corner:12} {label:14} {value:10.4g} {measured[label]:10.4g} {show(errors[label][corner], unit):>9}")
    lines += ["", f"{'worst':12} {'figure':14} {'error':>9}"]
    for label, unit, _, _ in BESIDE:
        corner, value = worst(errors[label])
        lines.append(f"{corner:12} {label:14} {show(value, unit):>9}")
    return lines


def show(value, unit):
    return f"{value:+.2f} dB" if unit.startswith("dB") else f"{value * 100:+.1f} %"
