"""Input-stage variants of tia_core for the retention and noise study."""

from dataclasses import dataclass

from scipy.optimize import brentq

from . import gmid, netlist, passives, sizing, smallsignal

# M1's drain straight on the stage-1 output: no cascode and no bleed, R3 carries all of M1's current
CASCODELESS_TERMINALS = {"M1": ("S1", "VB1", "IN"), "M3": ("G4", "S1", None), "M4": ("OUT", "G4", "F")}
CASCODELESS_ENDS = {name: ends for name, ends in smallsignal.ENDS.items() if name != "Rbleed"}
CASCODELESS_NODES = ("IN", "S1", "G4", "F", "OUT")
CASCODELESS_RESISTORS = ("R3", "Rin", "R4", "R5", "R1", "R2")


def cascodeless_geometry(choices, tables, in_level_v, r4_ohms=None):
    """The chosen core without M2 and the bleed, with Rin and R3 drawn for a new IN level at the typical point."""
    devices, typical = sizing.geometry(choices, tables)
    devices = {name: dict(device) for name, device in devices.items() if name not in ("M2", "Rbleed")}
    current = choices.bias["m1_current_ua"] * 1e-6
    step = choices.length_step
    if r4_ohms is not None:
        devices["R4"]["l"] = passives.stepped(passives.rppd_length(r4_ohms, devices["R4"]["w"]), step)
    # the stage-1 output keeps its level, one VGS of M3, as R4 sets M3's current
    vdd = sizing.TYPICAL["vdd"]
    r4 = passives.rppd_ohms(devices["R4"]["w"], devices["R4"]["l"])
    i3 = (vdd - typical["G4"]) / r4
    vs1 = tables.lookup("sg13_lv_nmos", "tt", 27, devices["M3"]["l"], typical["G4"], 0.0, w=devices["M3"]["w"], id=i3).vgs
    for name, ohms in (("Rin", in_level_v / current), ("R3", (vdd - vs1) / current)):
        devices[name]["l"] = passives.stepped(passives.rppd_length(ohms, devices[name]["w"]), step)
    return devices


def solve_cascodeless(devices, corner, vdd, tables):
    """The DC point of the cascodeless core, again with no DC current in R1."""
    ohms = {name: passives.rppd_ohms(devices[name]["w"], devices[name]["l"], corner.res, corner.temp)
            for name in CASCODELESS_RESISTORS}
    farads = {name: passives.cmim_farads(devices[name]["w"], devices[name]["l"], corner.cap, corner.temp)
              for name in sizing.CAPACITORS}

    def look(name, current, vds, vsb, full=True):
        device = devices[name]
        return tables.lookup(device["model"], corner.process, corner.temp, device["l"], vds, vsb, w=device["w"],
                             id=current, full=full)

    def branch(vin):
        i4 = vin / ohms["R2"]
        vout = vdd - i4 * ohms["R5"]
        vg4 = vin + look("M4", i4, vout - vin, vin, False)
        i3 = (vdd - vg4) / ohms["R4"]
        if i3 <= 0:
            raise gmid.TableError("R4 carries no current")
        vs1 = look("M3", i3, vg4, 0.0, False)
        return vin / ohms["Rin"] - (vdd - vs1) / ohms["R3"], dict(vin=vin, vout=vout, vg4=vg4, vs1=vs1, i3=i3, i4=i4)

    levels, previous, bracket = [step * 0.0125 for step in range(4, 52)], None, None
    for vin in levels:
        try:
            value = branch(vin)[0]
        except gmid.TableError:
            previous = None
            continue
        if previous is not None and (previous[1] < 0) != (value < 0):
            bracket = (previous[0], vin)
            break
        previous = (vin, value)
    if bracket is None:
        raise sizing.NoPoint(f"no DC point of the cascodeless core at {corner.name}, {vdd:g} V")
    vin = brentq(lambda level: branch(level)[0], *bracket, xtol=1e-9)
    state = branch(vin)[1]
    i1 = vin / ohms["Rin"]
    if state["vs1"] - vin < 0.05:
        raise sizing.NoPoint(f"M1 of the cascodeless core has no drain-source voltage at {corner.name}, {vdd:g} V")
    m1 = look("M1", i1, state["vs1"] - vin, vin)
    nodes = {"IN": vin, "F": vin, "S1": state["vs1"], "G4": state["vg4"], "OUT": state["vout"], "VB1": vin + m1.vgs,
             "VDD": vdd}
    currents = {"M1": i1, "R3": i1, "R4": state["i3"], "M3": state["i3"], "M4": state["i4"], "R5": state["i4"],
                "R2": state["i4"], "Rin": i1, "R1": 0.0, "bleed": 0.0}
    devices_at = {"M1": m1, "M3": look("M3", state["i3"], state["vg4"], 0.0),
                  "M4": look("M4", state["i4"], state["vout"] - vin, vin)}
    return sizing.Point(corner, vdd, nodes, currents, devices_at, ohms, farads)


@dataclass
class VariantFigures:
    corner: str
    in_level_v: float
    m1_vds_v: float
    r3_drop_v: float
    core_pa: float
    block_pa: float
    retention: float
    bw_05_mhz: float


def evaluate_cascodeless(choices, tables, in_level_v, r4_ohms=None, corners=None):
    """Figures of the cascodeless core at each corner's own supply, with the chosen stage behind it."""
    devices = cascodeless_geometry(choices, tables, in_level_v, r4_ohms)
    stage = sizing.stage_model(choices)
    found = []
    for corner in corners or sizing.locked_corners():
        point = solve_cascodeless(devices, corner, corner.vdd, tables)
        pair = smallsignal.stage_point(stage, corner, corner.vdd, point.nodes["OUT"], tables)
        half, full = (smallsignal.block_figures(point, devices, cpd, pair, choices.wiring, sizing.BUDGET_EXTRA_PA,
                                                terminals=CASCODELESS_TERMINALS, ends=CASCODELESS_ENDS,
                                                nodes=CASCODELESS_NODES)
                      for cpd in sizing.CAPACITANCES)
        found.append(VariantFigures(corner.name, point.nodes["IN"], point.nodes["S1"] - point.nodes["IN"],
                                    corner.vdd - point.nodes["S1"], full.core_pa, full.in_avg_pa,
                                    full.bw_mhz / half.bw_mhz, half.bw_mhz))
    return devices, found


def cascodeless_netlist(devices):
    """The cascodeless core as a schematic, with D1 tied to S1 so the benches' stand-ins find their nodes."""
    return netlist.render_devices(devices, cell="tia_core_cascodeless")
