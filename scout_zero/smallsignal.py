"""Nodal small-signal and noise model of tia_core at a solved DC point."""

import math
from dataclasses import dataclass

import numpy as np

from . import passives
from .gmid import BOLTZMANN

NODES = ("IN", "D1", "S1", "G4", "F", "OUT")
LOAD = 50e-15
# terminals of each MOS (drain, gate, source); gate nodes outside NODES are AC ground
TERMINALS = {"M1": ("D1", "VB1", "IN"), "M2": ("S1", "VB2", "D1"), "M3": ("G4", "S1", None), "M4": ("OUT", "G4", "F")}
# each rppd's two ends; None is an AC ground (VDD or VSS)
ENDS = {"Rbleed": (None, "D1"), "R3": (None, "S1"), "Rin": ("IN", None), "R4": (None, "G4"), "R5": (None, "OUT"),
        "R1": ("IN", "F"), "R2": ("F", None)}
AC = np.logspace(5, math.log10(20e9), 531)  # 100 points a decade, as core_ac
NOISE = np.logspace(6, 9, 601)  # 200 points a decade, as core_noise


class ModelError(ValueError):
    pass


class Network:
    """Admittance stamps, real conductances and capacitances kept apart so any frequency is cheap.

    Nodes outside the network's list, and None, are AC ground.
    """

    def __init__(self, nodes=NODES):
        self.nodes = tuple(nodes)
        self.index = {name: number for number, name in enumerate(self.nodes)}
        self.g = np.zeros((len(self.nodes), len(self.nodes)))
        self.c = np.zeros((len(self.nodes), len(self.nodes)))
        self.noise = []  # (a, b, white A^2/Hz, flicker A^2 at 1 Hz)

    def _node(self, name):
        return self.index.get(name)

    def _two(self, matrix, a, b, value):
        a, b = self._node(a), self._node(b)
        if a is not None:
            matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
        if a is not None and b is not None:
            matrix[a, b] -= value
            matrix[b, a] -= value

    def conductance(self, a, b, value):
        self._two(self.g, a, b, value)

    def capacitor(self, a, b, value):
        self._two(self.c, a, b, value)

    def transconductance(self, out, into, plus, minus, value):
        """A current value * (v(plus) - v(minus)) leaving node out and entering node into."""
        for node, sign in ((self._node(out), 1), (self._node(into), -1)):
            if node is None:
                continue
            for control, weight in ((self._node(plus), 1), (self._node(minus), -1)):
                if control is not None:
                    self.g[node, control] += sign * weight * value

    def source(self, a, b, white, flicker=0.0):
        self.noise.append((self._node(a), self._node(b), white, flicker))

    def matrices(self, frequencies):
        return self.g[None, :, :] + 2j * math.pi * np.asarray(frequencies)[:, None, None] * self.c[None, :, :]


def build(point, devices, cpd, wiring=None, load=LOAD, terminals=None, ends=None, nodes=NODES):
    """The network of one solved point; devices are the drawn sizes. Variants of the core give their own
    terminals, resistor ends and nodes."""
    terminals = TERMINALS if terminals is None else terminals
    ends = ENDS if ends is None else ends
    network = Network(nodes)
    temp = point.corner.temp + 273.15
    for name, (drain, gate, source) in terminals.items():
        device = point.devices[name]
        # the DC solve held each device at its own width, so the point is already sized
        network.transconductance(drain, source, gate, source, device.gm)
        network.transconductance(drain, source, None, source, device.gmb)
        network.transconductance(drain, source, drain, source, device.gds)
        network.capacitor(gate, source, device.cgs)
        network.capacitor(gate, drain, device.cgd)
        network.capacitor(gate, None, device.cgb)
        network.capacitor(drain, None, device.cdb)
        network.capacitor(source, None, device.csb)
        network.source(drain, source, device.sid, device.sfl)
    for name, (first, second) in ends.items():
        ohms = point.resistors[name]
        network.conductance(first, second, 1 / ohms)
        network.source(first, second, 4 * BOLTZMANN * temp / ohms)
        body = passives.rppd_body_cap(devices[name]["w"], devices[name]["l"])
        network.capacitor(first, None, body)
        network.capacitor(second, None, body)
    network.capacitor("IN", "F", point.capacitors["C1"])
    network.capacitor("F", None, point.capacitors["C2"])
    network.capacitor("IN", None, cpd)
    network.capacitor("OUT", None, load)
    for net, farads in (wiring or {}).items():
        network.capacitor(net, None, farads)
    return network


def transimpedance(network, frequencies=AC):
    """V(OUT) for 1 A into IN."""
    matrices = network.matrices(frequencies)
    current = np.zeros((len(frequencies), len(network.nodes), 1), dtype=complex)
    current[:, network.index["IN"], 0] = 1.0
    return np.linalg.solve(matrices, current)[:, network.index["OUT"], 0]


def input_noise(network, frequencies=NOISE):
    """Input-referred noise density, A^2/Hz, and the share of each source."""
    matrices = network.matrices(frequencies)
    # one adjoint solve gives V(OUT) for a unit current into every node
    unit = np.zeros((len(frequencies), len(network.nodes), 1), dtype=complex)
    unit[:, network.index["OUT"], 0] = 1.0
    adjoint = np.linalg.solve(np.transpose(matrices, (0, 2, 1)), unit)[:, :, 0]
    gain = adjoint[:, network.index["IN"]]
    shares = []
    total = np.zeros(len(frequencies))
    for a, b, white, flicker in network.noise:
        transfer = (adjoint[:, a] if a is not None else 0) - (adjoint[:, b] if b is not None else 0)
        density = np.abs(transfer) ** 2 * (white + flicker / frequencies)
        total += density
        shares.append(density)
    return total / np.abs(gain) ** 2, [share / np.abs(gain) ** 2 for share in shares]


def average(frequencies, density):
    """sqrt of the density's integral over the band, over the band."""
    integral = np.trapezoid(density, frequencies)
    return math.sqrt(integral / (frequencies[-1] - frequencies[0]))


def first_crossing(frequencies, magnitude, reference=10e6):
    """First downward crossing above the reference of its gain less 3 dB, Hz; None if it never falls."""
    decibels = 20 * np.log10(np.abs(magnitude))
    level = np.interp(math.log10(reference), np.log10(frequencies), decibels) - 3.0
    above = np.flatnonzero((frequencies[1:] > reference) & (decibels[:-1] >= level) & (decibels[1:] < level))
    if not len(above):
        return None
    index = above[0]
    fraction = (decibels[index] - level) / (decibels[index] - decibels[index + 1])
    return float(frequencies[index] + fraction * (frequencies[index + 1] - frequencies[index]))


@dataclass
class Figures:
    zt_dbohm: float
    bw_mhz: float
    peak_db: float
    in_avg_pa: float


def held(network, decoupling):
    """VB1 and VB2 held by their decoupling alone; both rails are AC ground here."""
    for node, farads in decoupling.items():
        network.capacitor(node, None, sum(farads))
    return network


def figures(point, devices, cpd, wiring=None, pole_hz=None, noise=True, decoupling=None):
    """The core's figures; with decoupling ({node: (F to VSS, F to VDD)}) VB1 and VB2 are nodes, else AC ground."""
    if decoupling:
        network = held(build(point, devices, cpd, wiring, nodes=NODES + tuple(decoupling)), decoupling)
    else:
        network = build(point, devices, cpd, wiring)
    z = transimpedance(network)
    if pole_hz is not None:
        z = z / (1 + 1j * AC / pole_hz)
    reference = float(np.interp(7.0, np.log10(AC), 20 * np.log10(np.abs(z))))
    bandwidth = first_crossing(AC, z)
    relative = 20 * np.log10(np.abs(z[AC >= 10e6])) - reference
    average_noise = average(NOISE, input_noise(network)[0]) * 1e12 if noise else math.nan
    return Figures(reference, bandwidth / 1e6 if bandwidth else math.nan, max(0.0, float(relative.max())), average_noise)


# SUPPLY GAIN
# The same core with VDD, VB1 and VB2 as nodes: the resistors and MIM units that return to VDD are stamped to it,
# and VB1 and VB2 are held only by their decoupling, since the servo and the bias cell's filter are far slower.
SUPPLY_NODES = NODES + ("VB1", "VB2", "VDD")
SUPPLY_ENDS = {"Rbleed": ("VDD", "D1"), "R3": ("VDD", "S1"), "Rin": ("IN", None), "R4": ("VDD", "G4"),
               "R5": ("VDD", "OUT"), "R1": ("IN", "F"), "R2": ("F", None)}


def supply_gain(point, devices, decoupling, cpd, wiring=None, frequency=10e6, load=LOAD):
    """V(OUT) over V(VDD) at one frequency, complex; decoupling maps VB1 and VB2 to (F to VSS, F to VDD)."""
    network = build(point, devices, cpd, wiring, load, ends=SUPPLY_ENDS, nodes=SUPPLY_NODES)
    for node, (to_ground, to_supply) in decoupling.items():
        network.capacitor(node, None, to_ground)
        network.capacitor(node, "VDD", to_supply)
    matrix = network.matrices([frequency])[0]
    supply = network.index["VDD"]
    rest = [index for index in range(len(network.nodes)) if index != supply]
    voltages = np.linalg.solve(matrix[np.ix_(rest, rest)], -matrix[rest, supply])
    return complex(voltages[rest.index(network.index["OUT"])])


# DIFFERENTIAL STAGE
@dataclass(frozen=True)
class Stage:
    """The NMOS pair behind the core, each side w um in fingers, with rppd loads and a cmim on each output.

    The tail M7 mirrors the reference current from M8 by their widths, both at the mirror length.
    """

    w: float
    l: float
    fingers: int
    reference_ua: float
    tail_w: float
    reference_w: float
    mirror_l: float
    load_w: float
    load_l: float
    cap_w: float
    cap_l: float


@dataclass
class StagePoint:
    gm: float
    gain: float
    pole_hz: float
    input_cap: float
    noise_v2: float  # white input-referred density of the pair, V^2/Hz
    flicker_v2: float  # at 1 Hz
    source_v: float
    output_v: float
    tail_a: float


def stage_point(stage, corner, vdd, input_v, tables, load=LOAD):
    """The pair at one corner, driven on one side from the core output with the other side held at the same level."""
    from . import passives

    reference = stage.reference_ua * 1e-6
    # the diode M8 sets the gate of both mirror devices
    gate = 0.5
    for _ in range(30):
        moved = tables.lookup("sg13_lv_nmos", corner.process, corner.temp, stage.mirror_l, gate, 0.0,
                              w=stage.reference_w, id=reference, full=False)
        if abs(moved - gate) < 1e-7:
            break
        gate = moved
    ohms = passives.rppd_ohms(stage.load_w, stage.load_l, corner.res, corner.temp)
    source_v = input_v - 0.5
    for _ in range(40):
        tail = tables.drain_current("sg13_lv_nmos", corner.process, corner.temp, stage.mirror_l, source_v, 0.0, gate,
                                    stage.tail_w)
        output_v = vdd - 0.5 * tail * ohms
        device = tables.lookup("sg13_lv_nmos", corner.process, corner.temp, stage.l, output_v - source_v, source_v,
                               w=stage.w, id=0.5 * tail)
        moved = input_v - device.vgs
        if abs(moved - source_v) < 1e-7:
            break
        source_v = 0.5 * (source_v + moved)
    # the pair's own output conductance loads each output beside its rppd
    load_ohms = 1 / (1 / ohms + device.gds)
    gain = device.gm * load_ohms
    kt4 = 4 * BOLTZMANN * (corner.temp + 273.15)
    output_cap = (passives.cmim_farads(stage.cap_w, stage.cap_l, corner.cap, corner.temp) + load
                  + device.cdb + device.cgd + passives.rppd_body_cap(stage.load_w, stage.load_l))
    return StagePoint(
        gm=device.gm,
        gain=gain,
        pole_hz=1 / (2 * math.pi * load_ohms * output_cap),
        input_cap=device.cgs / 2 + device.cgb + device.cgd * (1 + gain / 2),
        noise_v2=2 * (device.sid + kt4 / ohms) / device.gm ** 2,
        flicker_v2=2 * device.sfl / device.gm ** 2,
        source_v=source_v,
        output_v=output_v,
        tail_a=tail,
    )


@dataclass
class BlockFigures:
    zt_dbohm: float
    bw_mhz: float
    peak_db: float
    core_pa: float
    stage_pa: float
    in_avg_pa: float
    time_constant_ps: float


def block_figures(point, devices, cpd, pair, wiring=None, extra_pa=0.0, **topology):
    """The core with the pair's input on OUT, the pair's gain and pole behind it, and the pair's noise at IN.

    extra_pa adds, in power, averaged terms of cells not drawn yet. Variants of the core pass their
    terminals, resistor ends and nodes as for build.
    """
    network = build(point, devices, cpd, wiring, load=pair.input_cap, **topology)
    core = transimpedance(network)
    z = core * pair.gain / (1 + 1j * AC / pair.pole_hz)
    reference = float(np.interp(7.0, np.log10(AC), 20 * np.log10(np.abs(z))))
    bandwidth = first_crossing(AC, z)
    relative = 20 * np.log10(np.abs(z[AC >= 10e6])) - reference
    density, _ = input_noise(network)
    at_in = np.abs(np.interp(NOISE, AC, np.abs(core))) ** 2
    stage = (pair.noise_v2 + pair.flicker_v2 / NOISE) / at_in
    core_pa = average(NOISE, density) * 1e12
    stage_pa = average(NOISE, stage) * 1e12
    block = math.sqrt(core_pa ** 2 + stage_pa ** 2 + extra_pa ** 2)
    out_cap = pair.input_cap + (wiring or {}).get("OUT", 0.0)
    return BlockFigures(reference, bandwidth / 1e6 if bandwidth else math.nan, max(0.0, float(relative.max())),
                        core_pa, stage_pa, block, point.resistors["R5"] * out_cap * 1e12)
