"""The retention and noise study: the core with the differential stage, evaluated on the model."""

import copy
import math
from dataclasses import dataclass, field

from . import sizing, smallsignal



# The extracted IN and D1 nets grow with M1, whose drain and source straps run
# over every finger: 0.21 and 0.23 fF per um of M1 between the layouts of
# 40 and 120 um (extractions of commits ea37df5 and 91ea30c).
WIRING_PER_M1_UM = {"IN": 0.21e-15, "D1": 0.23e-15}


def scaled_wiring(choices, extracted_m1_w):
    """The choices' wiring, moved for an M1 of another width than the extracted one."""
    width = choices.mos["M1"].get("w", extracted_m1_w)
    wiring = dict(choices.wiring)
    for net, per_um in WIRING_PER_M1_UM.items():
        wiring[net] = max(0.0, wiring[net] + per_um * (width - extracted_m1_w))
    return wiring


def vary(choices, changes):
    """A copy of the choices with dotted keys replaced, as in {"M1.w": 60.0, "resistors.R4.ohms": 3000.0}."""
    varied = copy.deepcopy(choices)
    for key, value in changes.items():
        path = key.split(".")
        if path[0] in sizing.MOS:
            target = varied.mos[path[0]]
            if path[1] in ("w", "gm_id"):
                target.pop("w", None)
                target.pop("gm_id", None)
            target[path[1]] = value
        else:
            target = getattr(varied, path[0])
            for part in path[1:-1]:
                target = target[part]
            target[path[-1]] = value
    return varied


@dataclass
class Result:
    devices: dict
    refused: list
    misses: list
    corners: dict = field(default_factory=dict)  # name: (core 0.5, core 1.0, block 0.5, block 1.0, pair)
    idd_ma: float = math.nan


def evaluate(choices, tables, stage=None, corners=None, wiring=True, extracted_m1_w=None):
    """Rules at every locked corner and supply, and the core and block figures at each corner's own supply.

    With extracted_m1_w the wiring of IN and D1 is moved for M1's width against the extracted layout's.
    """
    corners = list(corners or sizing.locked_corners())
    stage = stage or sizing.stage_model(choices)
    devices, _ = sizing.geometry(choices, tables)
    refused, points = [], {}
    for corner, vdd in sizing.every_point(corners):
        if corner.name not in {c.name for c in corners}:
            continue
        point = sizing.bias_cell(devices, corner, vdd, tables, choices.bias, choices.sink)
        refused += sizing.breaches(point, choices.rules)
        points[(corner.name, vdd)] = point
    result = Result(devices, refused, [])
    result.idd_ma = max(point.idd for point in points.values()) * 1e3
    nets = None
    if wiring:
        nets = scaled_wiring(choices, extracted_m1_w) if extracted_m1_w else choices.wiring
    for corner in corners:
        point = points[(corner.name, corner.vdd)]
        pair = smallsignal.stage_point(stage, corner, corner.vdd, point.nodes["OUT"], tables)
        figures = []
        for cpd in sizing.CAPACITANCES:
            figures.append(smallsignal.block_figures(point, devices, cpd, pair, nets, sizing.BUDGET_EXTRA_PA))
        result.corners[corner.name] = (figures[0], figures[1], pair, point)
    return result


def summary(result):
    """Worst figures over the corners."""
    retention = min(full.bw_mhz / half.bw_mhz for half, full, _, _ in result.corners.values())
    core = max(full.core_pa for half, full, _, _ in result.corners.values())
    block = max(full.in_avg_pa for half, full, _, _ in result.corners.values())
    peak = max(max(half.peak_db, full.peak_db) for half, full, _, _ in result.corners.values())
    bw_slow = result.corners["ss_slow"][0].bw_mhz if "ss_slow" in result.corners else math.nan
    return dict(retention=retention, core_pa=core, block_pa=block, peak_db=peak, bw_05_ss_slow=bw_slow,
                idd_ma=result.idd_ma, refused=len(result.refused))
