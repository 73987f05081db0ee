"""Nodal small-signal and noise model of tia_core at a solved DC point."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import CubicSpline

from . import gmid, passives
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

    def _controlled(self, matrix, out, into, plus, minus, value):
        for node, sign in ((self._node(out), 1), (self._node(into), -1)):
            if node is None:
                continue
            for control, weight in ((self._node(plus), 1), (self._node(minus), -1)):
                if control is not None:
                    matrix[node, control] += sign * weight * value

    def transconductance(self, out, into, plus, minus, value):
        """A current value * (v(plus) - v(minus)) leaving node out and entering node into."""
        self._controlled(self.g, out, into, plus, minus, value)

    def transcapacitance(self, out, into, plus, minus, value):
        """A current s * value * (v(plus) - v(minus)) leaving node out and entering node into."""
        self._controlled(self.c, out, into, plus, minus, value)

    def source(self, a, b, white, flicker=0.0):
        self.noise.append((self._node(a), self._node(b), white, flicker))

    def matrices(self, frequencies):
        return self.g[None, :, :] + 2j * math.pi * np.asarray(frequencies)[:, None, None] * self.c[None, :, :]

    def incidence(self):
        """Each noise source's two nodes as a row of +1 and -1, and its white and flicker densities."""
        rows = np.zeros((len(self.noise), len(self.nodes)))
        for number, (a, b, _, _) in enumerate(self.noise):
            if a is not None:
                rows[number, a] += 1.0
            if b is not None:
                rows[number, b] -= 1.0
        white = np.array([source[2] for source in self.noise])
        flicker = np.array([source[3] for source in self.noise])
        return rows, white, flicker


# BATCHED SOLVE
# G + sC is written as G0 + (s - S0) C with G0 = G + S0 C, and diagonalised once as G0 (I + (s - S0) V L V^-1) with
# V L V^-1 = G0^-1 C, so one row of its inverse costs a product at every frequency. The real shift S0 keeps G0
# regular where a node is held by capacitance alone, such as VB1 on its decoupling. A step of refinement on the
# true residual brings the rows to the accuracy of an LU solve at each frequency, and a frequency whose residual
# stays large is solved directly.
SHIFT = 2 * math.pi * 100e6  # S0, rad/s
REFINEMENTS = 1
BACKWARD = 1e-13  # relative residual above which a frequency is solved directly


class Response:
    """Rows of the inverse of one network's G + sC at any frequencies."""

    def __init__(self, network):
        self.network = network
        self.modal = None
        try:
            shifted = network.g + SHIFT * network.c
            poles, vectors = np.linalg.eig(np.linalg.solve(shifted, network.c))
            self.modal = (poles, vectors, np.linalg.solve(vectors, np.linalg.inv(shifted)))
        except np.linalg.LinAlgError:
            pass

    def _apply(self, rows, laplace):
        """rows A^-1 at each frequency, with A from the diagonal form."""
        poles, vectors, back = self.modal
        return ((rows @ vectors) / (1 + (laplace[:, None] - SHIFT) * poles[None, :])) @ back

    def row(self, output, frequencies):
        """The output for a unit current into every node, one row a frequency; output is a node, or a weight a node."""
        frequencies = np.asarray(frequencies, dtype=float)
        network = self.network
        if isinstance(output, str):
            weights = np.zeros(len(network.nodes))
            weights[network.index[output]] = 1.0
        else:
            weights = np.asarray(output, dtype=float)
        unit = np.repeat(weights[None, :].astype(complex), len(frequencies), axis=0)
        laplace = 2j * math.pi * frequencies
        if self.modal is None:
            return self._direct(unit, frequencies)
        found = self._apply(unit, laplace)
        for _ in range(REFINEMENTS):
            found = found - self._apply(self._residual(found, unit, laplace), laplace)
        residual = np.abs(self._residual(found, unit, laplace)).max(axis=1)
        scale = (np.abs(network.g).sum(axis=0).max() + np.abs(laplace) * np.abs(network.c).sum(axis=0).max())
        loose = ~(residual <= BACKWARD * scale * np.abs(found).max(axis=1))
        if loose.any():
            found[loose] = self._direct(unit[loose], frequencies[loose])
        return found

    def _residual(self, rows, unit, laplace):
        return rows @ self.network.g + laplace[:, None] * (rows @ self.network.c) - unit

    def _direct(self, unit, frequencies):
        matrices = self.network.matrices(frequencies)
        return np.linalg.solve(np.transpose(matrices, (0, 2, 1)), unit[:, :, None])[:, :, 0]


# DEVICES
# The tables interpolate linearly in VDS on a 0.1 V grid, which puts gds up to a fifth high in the knee where M1 and
# M2 sit, and they carry no transcapacitance, so the whole of the channel's gate charge returns through the source.
# refine looks each device up at the VDS of the grid around its own and takes a cubic spline through them in log VDS,
# on which the grid is near even across the knee, and hands the drain its share of the channel charge. Points that
# are not refined keep the table's values and no drain share.
DRAIN_SHARE = 0.4  # of the channel's gate capacitance in saturation, as the 40/60 charge partition gives
SPAN = 3  # grid points each side of the point's VDS


@dataclass(frozen=True)
class Device:
    """The small-signal figures of one MOS; cdg is the drain's share of the channel's gate capacitance."""

    gm: float
    gmb: float
    gds: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    cdg: float
    sid: float
    sfl: float

    @classmethod
    def of(cls, point):
        return cls(point.gm, point.gmb, point.gds, point.cgs, point.cgd, point.cgb, point.cdb, point.csb, 0.0,
                   point.sid, point.sfl)


def _bracket(axis, value):
    position = float(np.interp(value, axis, np.arange(len(axis))))
    low = min(int(position), len(axis) - 2)
    return ((low, 1.0 - (position - low)), (low + 1, position - low))


def channel_cap(tables, point, vds_index):
    """cgs + cgd of the channel alone, without overlaps, at one VDS of the grid and the point's VGS, F."""
    table = tables.table(point.device, point.process, point.temp)
    total = 0.0
    for length, length_weight in _bracket(table.axes["l"], point.l):
        for bulk, bulk_weight in _bracket(table.axes["vsb"], point.vsb):
            curve = table.values["cgs"][length, bulk, vds_index] + table.values["cgd"][length, bulk, vds_index]
            total += length_weight * bulk_weight * float(np.interp(point.vgs, table.axes["vgs"], curve))
    return total * point.w / table.width


def along_vds(tables, point):
    """A Device at a table point, splined through its current looked up at the grid's VDS around its own."""
    table = tables.table(point.device, point.process, point.temp)
    names = ("gm", "gmb", "gds", "cgs", "cgd", "cgb", "cdb", "csb", "sid", "sfl")
    axis = table.axes["vds"]
    above = int(np.searchsorted(axis, point.vds))
    grid, rows = [], []
    for index in range(max(0, above - SPAN), min(len(axis), above + SPAN)):
        vds = axis[index]
        try:
            found = tables.lookup(point.device, point.process, point.temp, point.l, float(vds), point.vsb, w=point.w,
                                  id=point.id)
        except gmid.TableError:
            # the current is out of reach at this VDS, never at the two around the point's own
            continue
        rows.append([getattr(found, name) for name in names] + [DRAIN_SHARE * channel_cap(tables, found, index)])
        grid.append(math.log(vds))
    splined = CubicSpline(grid, np.array(rows), axis=0)(math.log(point.vds))
    return Device(**dict(zip(names + ("cdg",), (float(value) for value in splined))))


def refine(point, tables):
    """A copy of a solved point whose devices are splined in VDS and carry their drain share."""
    return replace(point, devices={name: along_vds(tables, device) for name, device in point.devices.items()})


def mos(network, device, drain, gate, source):
    """An NMOS with its bulk at AC ground, from a Device or a table point."""
    if not isinstance(device, Device):
        device = Device.of(device)
    network.transconductance(drain, source, gate, source, device.gm)
    network.transconductance(drain, source, None, source, device.gmb)
    network.transconductance(drain, source, drain, source, device.gds)
    network.capacitor(gate, source, device.cgs)
    network.capacitor(gate, drain, device.cgd)
    network.capacitor(gate, None, device.cgb)
    network.capacitor(drain, None, device.cdb)
    network.capacitor(source, None, device.csb)
    # the drain's charge follows VGS and VBS as its current does, and is drawn from the source's
    network.transcapacitance(source, drain, gate, source, device.cdg)
    network.transcapacitance(source, drain, None, source, device.cdg * device.gmb / device.gm)
    network.source(drain, source, device.sid, device.sfl)


def inner(net, series):
    """The device side of a net with wiring resistance; the net's own name stays with its port."""
    return f"{net}'" if net and series.get(net, 0.0) > 0 else net


def build(point, devices, cpd, wiring=None, load=LOAD, terminals=None, ends=None, nodes=NODES, series=None):
    """The network of one solved point; devices are the drawn sizes. Variants of the core give their own
    terminals, resistor ends and nodes.

    series maps a net to its wiring resistance, placed between the net's port and every device terminal on it.
    Its wiring capacitance is then split evenly between the two ends.
    """
    terminals = TERMINALS if terminals is None else terminals
    ends = ENDS if ends is None else ends
    series = {net: ohms for net, ohms in (series or {}).items() if ohms > 0}
    touched = {net for group in (*terminals.values(), *ends.values(), ("IN", "F")) for net in group if net}
    sides = tuple(inner(net, series) for net in series if net in touched)
    network = Network(tuple(nodes) + sides)
    temp = point.corner.temp + 273.15

    def side(net):
        return inner(net, series)

    # DEVICES
    for name, names in terminals.items():
        # the DC solve held each device at its own width, so the point is already sized
        mos(network, point.devices[name], *(side(net) for net in names))
    for name, names in ends.items():
        first, second = (side(net) for net in names)
        ohms = point.resistors[name]
        network.conductance(first, second, 1 / ohms)
        network.source(first, second, 4 * BOLTZMANN * temp / ohms)
        body = passives.rppd_body_cap(devices[name]["w"], devices[name]["l"])
        network.capacitor(first, None, body)
        network.capacitor(second, None, body)
    network.capacitor(side("IN"), side("F"), point.capacitors["C1"])
    network.capacitor(side("F"), None, point.capacitors["C2"])

    # PORTS AND WIRING
    network.capacitor("IN", None, cpd)
    network.capacitor("OUT", None, load)
    for net, ohms in series.items():
        if net in touched:
            network.conductance(net, side(net), 1 / ohms)
            network.source(net, side(net), 4 * BOLTZMANN * temp / ohms)
    for net, farads in (wiring or {}).items():
        if side(net) != net:
            network.capacitor(net, None, farads / 2)
            network.capacitor(side(net), None, farads / 2)
        else:
            network.capacitor(net, None, farads)
    return network


def transimpedance(network, frequencies=AC, response=None):
    """V(OUT) for 1 A into IN."""
    response = response or Response(network)
    return response.row("OUT", frequencies)[:, network.index["IN"]]


def input_noise(network, frequencies=NOISE, response=None):
    """Input-referred noise density, A^2/Hz, and the share of each source."""
    response = response or Response(network)
    # one adjoint row gives V(OUT) for a unit current into every node
    adjoint = response.row("OUT", frequencies)
    gain = np.abs(adjoint[:, network.index["IN"]]) ** 2
    rows, white, flicker = network.incidence()
    shares = np.abs(adjoint @ rows.T) ** 2 * (white[None, :] + flicker[None, :] / np.asarray(frequencies)[:, None])
    return shares.sum(axis=1) / gain, list((shares / gain[:, None]).T)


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


def core_network(point, devices, wiring=None, decoupling=None, series=None, load=LOAD):
    """The core without Cpd; with decoupling ({node: (F to VSS, F to VDD)}) VB1 and VB2 are nodes, else AC ground."""
    if decoupling:
        return held(build(point, devices, 0.0, wiring, load, nodes=NODES + tuple(decoupling), series=series), decoupling)
    return build(point, devices, 0.0, wiring, load, series=series)


def with_cpd(network, cpd):
    """A copy of a network with Cpd added at IN."""
    copy = Network(network.nodes)
    copy.g = network.g
    copy.c = network.c.copy()
    copy.noise = network.noise
    copy.capacitor("IN", None, cpd)
    return copy


def summary(z, noise_density=None, pole_hz=None):
    """Figures of a transimpedance on AC and an input noise density on NOISE."""
    if pole_hz is not None:
        z = z / (1 + 1j * AC / pole_hz)
    reference = float(np.interp(7.0, np.log10(AC), 20 * np.log10(np.abs(z))))
    bandwidth = first_crossing(AC, z)
    relative = 20 * np.log10(np.abs(z[AC >= 10e6])) - reference
    average_noise = average(NOISE, noise_density) * 1e12 if noise_density is not None else math.nan
    return Figures(reference, bandwidth / 1e6 if bandwidth else math.nan, max(0.0, float(relative.max())), average_noise)


def sweep(point, devices, capacitances, wiring=None, pole_hz=None, noise=True, decoupling=None, series=None):
    """The core's figures at each Cpd, from one network."""
    base = core_network(point, devices, wiring, decoupling, series)
    found = []
    for cpd in capacitances:
        network = with_cpd(base, cpd)
        response = Response(network)
        density = input_noise(network, response=response)[0] if noise else None
        found.append(summary(transimpedance(network, response=response), density, pole_hz))
    return found


def figures(point, devices, cpd, wiring=None, pole_hz=None, noise=True, decoupling=None, series=None):
    """The core's figures; with decoupling ({node: (F to VSS, F to VDD)}) VB1 and VB2 are nodes, else AC ground."""
    return sweep(point, devices, (cpd,), wiring, pole_hz, noise, decoupling, series)[0]


# SUPPLY GAIN
# The same core with VDD, VB1 and VB2 as nodes: the resistors and MIM units that return to VDD are stamped to it,
# and VB1 and VB2 are held only by their decoupling, since the servo and the bias cell's filter are far slower.
SUPPLY_NODES = NODES + ("VB1", "VB2", "VDD")
SUPPLY_ENDS = {"Rbleed": ("VDD", "D1"), "R3": ("VDD", "S1"), "Rin": ("IN", None), "R4": ("VDD", "G4"),
               "R5": ("VDD", "OUT"), "R1": ("IN", "F"), "R2": ("F", None)}


def supply_gain(point, devices, decoupling, cpd, wiring=None, frequency=10e6, load=LOAD, series=None):
    """V(OUT) over V(VDD) at one frequency, complex; decoupling maps VB1 and VB2 to (F to VSS, F to VDD)."""
    network = build(point, devices, cpd, wiring, load, ends=SUPPLY_ENDS, nodes=SUPPLY_NODES, series=series)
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


def block_figures(point, devices, cpd, pair, wiring=None, extra_pa=0.0, series=None, **topology):
    """The core with the pair's input on OUT, the pair's gain and pole behind it, and the pair's noise at IN.

    extra_pa adds, in power, averaged terms of cells not drawn yet. Variants of the core pass their
    terminals, resistor ends and nodes as for build.
    """
    network = build(point, devices, cpd, wiring, load=pair.input_cap, series=series, **topology)
    response = Response(network)
    core = transimpedance(network, response=response)
    z = core * pair.gain / (1 + 1j * AC / pair.pole_hz)
    reference = float(np.interp(7.0, np.log10(AC), 20 * np.log10(np.abs(z))))
    bandwidth = first_crossing(AC, z)
    relative = 20 * np.log10(np.abs(z[AC >= 10e6])) - reference
    density, _ = input_noise(network, response=response)
    at_in = np.abs(np.interp(NOISE, AC, np.abs(core))) ** 2
    stage = (pair.noise_v2 + pair.flicker_v2 / NOISE) / at_in
    core_pa = average(NOISE, density) * 1e12
    stage_pa = average(NOISE, stage) * 1e12
    block = math.sqrt(core_pa ** 2 + stage_pa ** 2 + extra_pa ** 2)
    out_cap = pair.input_cap + (wiring or {}).get("OUT", 0.0)
    return BlockFigures(reference, bandwidth / 1e6 if bandwidth else math.nan, max(0.0, float(relative.max())),
                        core_pa, stage_pa, block, point.resistors["R5"] * out_cap * 1e12)
