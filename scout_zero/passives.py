"""The kit's rppd and cap_cmim as the sizing code sees them, with their constants read from the kit."""

import math
import re
from dataclasses import dataclass
from functools import lru_cache

from . import spice

GRID = 0.005  # um, the kit's drawing grid
TNOM = 27.0
CORNERS = ("typ", "bcs", "wcs")


class PassiveError(ValueError):
    pass


def _number(text, where):
    """A constant or a product of constants as the kit writes them (0.9*1.5E-15)."""
    try:
        return math.prod(float(part) for part in text.split("*"))
    except ValueError:
        raise PassiveError(f"{where}: {text!r} is not a number the sizing code can read") from None


def _find(pattern, text, where):
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise PassiveError(f"{where}: no match for {pattern!r}")
    return match[1]


def _corner_values(text, prefix, name, where):
    values = {}
    for corner in CORNERS:
        match = re.search(rf"^\.LIB\s+{prefix}_{corner}\s*$(.*?)^\.ENDL", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise PassiveError(f"{where}: no library {prefix}_{corner}")
        block = match[1]
        values[corner] = _number(_find(rf"\.param\s+{name}\s*=\s*([0-9.eE+*-]+)", block, where), where)
    return values


@dataclass(frozen=True)
class Kit:
    sheet: dict  # ohm per square by corner
    width_offset: float  # um
    end: float  # ohm um at each end
    tc1: float
    tc2: float
    end_tc1: float
    area_cap: dict  # F/um2 by corner
    perimeter_cap: float  # F/um
    cap_tc1: float
    cap_tc2: float
    body_area: float  # F/um2, rppd to its body
    body_perimeter: float  # F/um
    head: float  # um


@lru_cache(maxsize=1)
def kit():
    models = spice.kit_root() / "libs.tech/ngspice/models"
    try:
        corner_res = (models / "cornerRES.lib").read_text()
        corner_cap = (models / "cornerCAP.lib").read_text()
        resistors = (models / "resistors_mod.lib").read_text()
        capacitors = (models / "capacitors_mod.lib").read_text()
    except OSError as error:
        raise PassiveError(f"the kit's model files: {error}") from None
    match = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd", resistors, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise PassiveError("resistors_mod.lib: no rppd subcircuit")
    rppd = match[1]
    where = "resistors_mod.lib rppd"
    # the subcircuit widens w by 0.006 um and the model by xw
    subckt_offset = _number(_find(r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", rppd, where), where) * 1e6
    model_offset = _number(_find(r"^\+\s*xw\s*=\s*([0-9.eE+-]+)", rppd, where), where)
    match = re.search(r"\.model\s+cmim_core\s+C\s*\((.*?)\)", capacitors, re.IGNORECASE)
    if not match:
        raise PassiveError("capacitors_mod.lib: no cmim_core model")
    cmim = match[1]
    where_cap = "capacitors_mod.lib cmim_core"
    return Kit(
        sheet=_corner_values(corner_res, "res", "rsh_rppd", "cornerRES.lib"),
        width_offset=subckt_offset + model_offset,
        end=_number(_find(r"^\+\s*rzspec\s*=\s*([0-9.eE+-]+)", rppd, where), where) * 1e6,
        tc1=_number(_find(r"^\+\s*tc1\s*=\s*([0-9.eE+-]+)", rppd, where), where),
        tc2=_number(_find(r"^\+\s*tc2\s*=\s*([0-9.eE+-]+)", rppd, where), where),
        end_tc1=_number(_find(r"^\+\s*tc1rc\s*=\s*([0-9.eE+-]+)", rppd, where), where),
        area_cap=_corner_values(corner_cap, "cap", "cap_carea", "cornerCAP.lib"),
        perimeter_cap=_number(_find(r"CJSW\s*=\s*([0-9.eE+-]+)", cmim, where_cap), where_cap),
        cap_tc1=_number(_find(r"TC1\s*=\s*([0-9.eE+-]+)", cmim, where_cap), where_cap),
        cap_tc2=_number(_find(r"TC2\s*=\s*([0-9.eE+-]+)", cmim, where_cap), where_cap),
        body_area=_number(_find(r"^\+\s*cax\s*=\s*([0-9.eE+-]+)", rppd, where), where),
        body_perimeter=_number(_find(r"^\+\s*cpx\s*=\s*([0-9.eE+-]+)", rppd, where), where),
        head=_number(_find(r"^\+\s*lhead\s*=\s*([0-9.eE+-]+)", rppd, where), where) * 1e6,
    )


def _check(corner, **sizes):
    if corner not in CORNERS:
        raise PassiveError(f"unknown passive corner {corner!r}")
    for name, value in sizes.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PassiveError(f"{name} = {value!r} must be a number above zero")


# RPPD
def stepped(value, step):
    """A drawn length rounded to the sizing's step, kept to the kit's nm."""
    return round(round(value / step) * step, 3)


def rppd_ohms(w, l, corner="typ", temp=TNOM):
    """Sheet resistance over the effective width, and 35 ohm um over W at each end, each with its own TC."""
    _check(corner, w=w, l=l)
    constants = kit()
    delta = temp - TNOM
    body = constants.sheet[corner] * l / (w + constants.width_offset) * (1 + delta * (constants.tc1 + delta * constants.tc2))
    ends = 2 * constants.end / w * (1 + delta * constants.end_tc1)
    return body + ends


def rppd_length(ohms, w, corner="typ", temp=TNOM):
    """The drawn length, on the kit's grid, nearest to a resistance."""
    _check(corner, ohms=ohms, w=w)
    per_um = rppd_ohms(w, 2.0, corner, temp) - rppd_ohms(w, 1.0, corner, temp)
    ends = rppd_ohms(w, 1.0, corner, temp) - per_um
    if ohms <= ends:
        raise PassiveError(f"{ohms:g} ohm is below the {ends:.1f} ohm that the ends of a {w:g} um wide rppd carry")
    length = round((ohms - ends) / per_um / GRID) * GRID
    if length < 0.5:
        raise PassiveError(f"{ohms:g} ohm at {w:g} um wide needs a length under the kit's 0.5 um")
    return round(length, 3)


def rppd_body_cap(w, l):
    """The capacitance from each end of an rppd to its body, F."""
    _check("typ", w=w, l=l)
    constants = kit()
    area = 0.5 * (l + constants.head) * w
    perimeter = l + constants.head + w
    return constants.body_area * area + constants.body_perimeter * perimeter


# CAP_CMIM
def cmim_farads(w, l, corner="typ", temp=TNOM):
    _check(corner, w=w, l=l)
    constants = kit()
    delta = temp - TNOM
    value = constants.area_cap[corner] * w * l + constants.perimeter_cap * 2 * (w + l)
    return value * (1 + delta * (constants.cap_tc1 + delta * constants.cap_tc2))


def cmim_length(farads, w, corner="typ"):
    """The drawn length, on the kit's grid, nearest to a capacitance at a given width."""
    _check(corner, farads=farads, w=w)
    constants = kit()
    per_um = constants.area_cap[corner] * w + 2 * constants.perimeter_cap
    length = round((farads - 2 * constants.perimeter_cap * w) / per_um / GRID) * GRID
    if length < 1.14:
        raise PassiveError(f"{farads:g} F at {w:g} um wide needs a length under the kit's 1.14 um")
    return round(length, 3)
