"""The bias cell: a constant-gm reference with its start-up, the cores' VBP, the stage's reference and the VB2 chain."""

from dataclasses import dataclass
from types import SimpleNamespace

from scipy.optimize import brentq

from . import gmid, passives
from .sizes import DIVIDER_UNITS

RANGES = {
    "reference_ua": (0.0, 200.0), "multiplier": (1.0, 64.0), "nmos_w": (1.1999, 100.0), "nmos_l": (0.1299, 10.0),
    "pmos_w": (1.1999, 100.0), "pmos_l": (0.1299, 10.0), "rs_w": (0.4999, 20.0), "stage_ua": (0.0, 2000.0),
    "stage_instances": (0.0, 50.0), "follower_w": (1.1999, 100.0), "replica_w": (1.1999, 100.0), "shift_v": (0.0, 0.6),
    "shift_w": (0.4999, 20.0), "startup_pull_l": (0.1299, 100.0), "filter_w": (1.1999, 20.0), "filter_l": (0.1299, 100.0),
    "filter_count": (0.0, 20.0), "divider_unit_kohm": (0.0, 1000.0), "divider_w": (0.4999, 20.0),
}
LENGTH = 0.13  # the replicas of M1 and M2 are drawn at the core's length
UPPER_UNITS, LOWER_UNITS = DIVIDER_UNITS  # RDA from VB2R to MRB2's gate, RDB from the gate to HR
FINGER = 2.0  # um, the mirror devices' finger width
TYPICAL = SimpleNamespace(name="tt", process="tt", res="typ", cap="typ", temp=27, vdd=1.2)


class BiasError(ValueError):
    pass


def _fingers(width, finger=FINGER):
    return max(1, round(width / finger))


def _mos(model, w, l, ng=None):
    return {"model": model, "w": float(w), "l": float(l), "ng": ng or _fingers(w)}


def _rppd(ohms, w, step):
    return {"model": "rppd", "w": float(w), "l": passives.stepped(passives.rppd_length(ohms, w), step)}


def _diode(tables, model, corner, temp, l, w, current, vsb=0.0):
    """VGS of a diode-connected device, whose VDS is its VGS."""
    gate = 0.5
    for _ in range(40):
        moved = tables.lookup(model, corner, temp, l, gate, vsb, w=w, id=current, full=False)
        if abs(moved - gate) < 1e-7:
            return moved
        gate = moved
    raise BiasError(f"{model} diode of {w:g} um at {current * 1e6:.3g} uA does not settle")


def geometry(choices, tables, step):
    """The cell's drawn devices from its choices; RS and RH are solved at the typical point."""
    current = choices["reference_ua"] * 1e-6
    nw, nl, pw, pl = choices["nmos_w"], choices["nmos_l"], choices["pmos_w"], choices["pmos_l"]
    instances = round(choices["stage_instances"])
    stage_w = pw * choices["stage_ua"] / choices["reference_ua"] / instances
    devices = {
        "MN1": _mos("sg13_lv_nmos", nw, nl),
        "MN2": _mos("sg13_lv_nmos", nw * choices["multiplier"], nl),
        "RS": _rs(choices, tables, current, step),
        "MP1": _mos("sg13_lv_pmos", pw, pl),
        "MP2": _mos("sg13_lv_pmos", pw, pl),
        "MSA": _mos("sg13_lv_pmos", 1.2, choices["startup_pull_l"], 1),
        "MSB": _mos("sg13_lv_nmos", 2.0, 0.5, 1),
        "MSC": _mos("sg13_lv_nmos", 1.2, 1.2, 1),
        "MP3": _mos("sg13_lv_pmos", pw, pl),
        "MN3": _mos("sg13_lv_nmos", nw, nl),
    }
    for index in range(instances):
        devices[f"MP4{'abcdefghij'[index]}"] = _mos("sg13_lv_pmos", stage_w, pl)
    devices |= {
        "MRB1": _mos("sg13_lv_nmos", choices["follower_w"], LENGTH),
        "MN4": _mos("sg13_lv_nmos", 2 * nw, nl),
        "MP5": _mos("sg13_lv_pmos", pw, pl),
        "MRB2": _mos("sg13_lv_nmos", choices["replica_w"], LENGTH),
        "RH": _rppd(choices["shift_v"] / current, choices["shift_w"], step),
    }
    unit = _rppd(choices["divider_unit_kohm"] * 1e3, choices["divider_w"], step)
    devices |= {f"RDA{index}": dict(unit) for index in range(1, UPPER_UNITS + 1)}
    devices |= {f"RDB{index}": dict(unit) for index in range(1, LOWER_UNITS + 1)}
    for index in range(round(choices["filter_count"])):
        devices[f"MPR{'abcdefghij'[index]}"] = _mos("sg13_lv_pmos", choices["filter_w"], choices["filter_l"], 1)
    return devices


@dataclass
class Reference:
    current: float  # A, MN2's branch, which MP1 mirrors to every output
    gate: float  # V, the PMOS mirror's VSG
    vdd: float


def _pmos_current(tables, corner, device, vsd, vsg):
    if vsd < 0.05:
        raise BiasError(f"a PMOS of the bias cell has {vsd:.3f} V across it at {corner.name}")
    return tables.drain_current("sg13_lv_pmos", corner.process, corner.temp, device["l"], min(vsd, 1.2), 0.0, vsg,
                                        device["w"])


def reference(devices, corner, tables, vdd=None):
    """The beta multiplier at a corner and supply: MN1's VGS less MN2's equals MN2's current times RS.

    MP1 is MN2's diode and MP2 mirrors it into MN1 at its own drain voltage, so the two branches differ by the
    PMOS mirror's output conductance; MN2's drain sits at VDD less MP1's VSG.
    """
    vdd = corner.vdd if vdd is None else vdd
    mn1, mn2, mp1, mp2, rs = devices["MN1"], devices["MN2"], devices["MP1"], devices["MP2"], devices["RS"]
    ohms = passives.rppd_ohms(rs["w"], rs["l"], corner.res, corner.temp)

    def balance(current):
        vsg = _diode(tables, "sg13_lv_pmos", corner.process, corner.temp, mp1["l"], mp1["w"], current)
        first_current = current
        for _ in range(40):
            first = _diode(tables, "sg13_lv_nmos", corner.process, corner.temp, mn1["l"], mn1["w"], first_current)
            moved = _pmos_current(tables, corner, mp2, vdd - first, vsg)
            if abs(moved - first_current) < 1e-13:
                break
            first_current = moved
        drain = max(vdd - vsg - current * ohms, 0.05)
        second = tables.lookup("sg13_lv_nmos", corner.process, corner.temp, mn2["l"], drain, current * ohms, w=mn2["w"],
                               id=current, full=False)
        return first - second - current * ohms, vsg

    try:
        current = brentq(lambda value: balance(value)[0], 1e-6, 40e-6, xtol=1e-12)
    except (ValueError, gmid.TableError) as error:
        raise BiasError(f"no reference current at {corner.name}, {vdd:g} V: {error}") from None
    return Reference(current, balance(current)[1], vdd)


def output(devices, corner, tables, reference_point, name, vsd):
    """The current of one PMOS output of the mirror at its drain voltage, A."""
    return _pmos_current(tables, corner, devices[name], vsd, reference_point.gate)


def vb2(devices, corner, vdd, vb1, tables, reference_point=None):
    """VB2 for a VB1: MRB1 follows VB1 with MN4 less MP5 in it, RH shifts up, MRB2 adds its VGS times 1 + RDA / RDB.

    MRB2's gate sits on the divider RDA over RDB across its drain and source, so the chain adds a fraction of a VGS,
    which falls with temperature, to RH's drop, which grows with it. MP5's current falls as its drain nears VDD, which
    is the cell's ceiling, so VB2R is solved with MP5's current at its own drain voltage. No DC current flows through
    the filter devices, so VB2 is VB2R; the gate leakage of the core's MD2 through them is left out.
    """
    point = reference_point or reference(devices, corner, tables, vdd)
    mn1, mn4, mp5 = devices["MN1"], devices["MN4"], devices["MP5"]
    first = _diode(tables, "sg13_lv_nmos", corner.process, corner.temp, mn1["l"], mn1["w"], point.current)
    sink = tables.drain_current("sg13_lv_nmos", corner.process, corner.temp, mn4["l"], 0.3, 0.0, first, mn4["w"])
    rh, mrb1, mrb2 = devices["RH"], devices["MRB1"], devices["MRB2"]
    ohms = passives.rppd_ohms(rh["w"], rh["l"], corner.res, corner.temp)
    upper, lower = (sum(passives.rppd_ohms(device["w"], device["l"], corner.res, corner.temp)
                        for name, device in devices.items() if name.startswith(prefix)) for prefix in ("RDA", "RDB"))
    gain = 1 + upper / lower

    def multiplied(current, level):
        """MRB2's VGS where its own current and the divider's add up to MP5's, its drain gain times higher."""

        def excess(gate):
            own = tables.drain_current("sg13_lv_nmos", corner.process, corner.temp, mrb2["l"], min(gain * gate, 1.2), level,
                                       gate, mrb2["w"])
            return own + gate / lower - current

        # the divider alone would carry the whole current at current times RDB, so VGS lies under that
        highest = min(current * lower, 1.0)
        if excess(0.2) > 0:
            raise BiasError(f"MRB2 carries MP5's current below 0.2 V of VGS at {corner.name}, {vdd:g} V")
        return brentq(excess, 0.2, highest, xtol=1e-9)

    def chain(top):
        shift = _pmos_current(tables, corner, mp5, vdd - top, point.gate)
        follower = sink - shift
        if follower <= 0:
            raise BiasError(f"MRB1 carries no current at {corner.name}, {vdd:g} V")
        source = vb1 - 0.5
        for _ in range(60):
            gate = tables.lookup("sg13_lv_nmos", corner.process, corner.temp, mrb1["l"], min(vdd - source, 1.2), source,
                                 w=mrb1["w"], id=follower, full=False)
            moved = vb1 - gate
            if abs(moved - source) < 1e-7:
                break
            source = 0.5 * (source + moved)
        level = source + shift * ohms
        return level + gain * multiplied(shift, level) - top

    try:
        return brentq(chain, vb1, vdd - 0.05, xtol=1e-9)
    except (ValueError, gmid.TableError) as error:
        raise BiasError(f"no VB2 at {corner.name}, {vdd:g} V for VB1 {vb1:.3f} V: {error}") from None


def _rs(choices, tables, current, step):
    """RS drawn so that the beta multiplier of reference() carries the current at the typical point."""
    devices = {"MN1": _mos("sg13_lv_nmos", choices["nmos_w"], choices["nmos_l"]),
               "MN2": _mos("sg13_lv_nmos", choices["nmos_w"] * choices["multiplier"], choices["nmos_l"]),
               "MP1": _mos("sg13_lv_pmos", choices["pmos_w"], choices["pmos_l"]),
               "MP2": _mos("sg13_lv_pmos", choices["pmos_w"], choices["pmos_l"])}

    def missing(length):
        devices["RS"] = {"model": "rppd", "w": choices["rs_w"], "l": length}
        return reference(devices, TYPICAL, tables).current - current

    # MN1's VGS over MN2's lies between 50 and 120 mV for a multiplier of 4 to 8 in moderate inversion
    shortest, longest = (passives.rppd_length(volts / current, choices["rs_w"]) for volts in (0.05, 0.12))
    try:
        length = brentq(missing, shortest, longest, xtol=1e-4)
    except (ValueError, BiasError) as error:
        raise BiasError(f"no RS holds the reference at {current * 1e6:g} uA at the typical point: {error}") from None
    return {"model": "rppd", "w": choices["rs_w"], "l": passives.stepped(length, step)}


def check(choices):
    if abs(choices["stage_instances"] - round(choices["stage_instances"])) > 1e-9 or choices["stage_instances"] < 1:
        raise BiasError("bias.stage_instances must be a whole number of at least 1")
    if abs(choices["filter_count"] - round(choices["filter_count"])) > 1e-9 or choices["filter_count"] < 1:
        raise BiasError("bias.filter_count must be a whole number of at least 1")
    if choices["multiplier"] <= 1:
        raise BiasError("bias.multiplier must be above 1")
    return choices

