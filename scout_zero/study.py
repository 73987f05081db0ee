"""The retention and noise study: the core with the differential stage, evaluated on the model."""

import copy
import math
from dataclasses import dataclass, field

from . import gmid, sizing, smallsignal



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
    nets = ohms = None
    if wiring:
        nets = scaled_wiring(choices, extracted_m1_w) if extracted_m1_w else choices.wiring
        ohms = choices.series
    for corner in corners:
        point = smallsignal.refine(points[(corner.name, corner.vdd)], tables)
        pair = smallsignal.stage_point(stage, corner, corner.vdd, point.nodes["OUT"], tables)
        figures = []
        for cpd in sizing.CAPACITANCES:
            figures.append(smallsignal.block_figures(point, devices, cpd, pair, nets, sizing.BUDGET_EXTRA_PA, ohms))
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


# RANDOM SEARCH
RANGES = {
    "bias.m1_current_ua": (180.0, 400.0),
    "bias.in_level_v": (0.21, 0.30),
    "M1.w": (40.0, 140.0),
    "bias.bleed_share": (0.3, 0.75),
    "M2.w": (16.0, 80.0),
    "M3.w": (4.0, 16.0),
    "M4.w": (20.0, 60.0),
    "resistors.R4.ohms": (1200.0, 5000.0),
    "resistors.R2.ohms": (800.0, 2000.0),
    "r1_over_r2": (2.0, 4.0),
    "capacitors.C2.ff": (40.0, 120.0),
    "capacitors.C1.ff": (20.0, 60.0),
    "stage.cap_ff": (60.0, 400.0),
}
TARGETS = {"retention": 0.80, "bw_05_ss_slow": 1000.0, "peak_db": 1.5, "idd_ma": 1.3}


def draw(count, seed, transimpedance_ohm=1400.0):
    """Designs drawn evenly from RANGES with a fixed seed; widths on whole 2 um fingers, R5 kept for the flat gain."""
    import random

    generator = random.Random(seed)
    designs = []
    for _ in range(count):
        changes = {}
        for key, (low, high) in RANGES.items():
            value = generator.uniform(low, high)
            changes[key] = float(2 * round(value / 2)) if key.endswith(".w") else value
        ratio = changes.pop("r1_over_r2")
        changes["resistors.R1.ohms"] = changes["resistors.R2.ohms"] * ratio
        changes["resistors.R5.ohms"] = transimpedance_ohm / (0.95 * (1 + ratio))
        designs.append(changes)
    return designs


_TABLES = None


def _start(folder):
    global _TABLES
    _TABLES = gmid.Tables(folder)


def _score(arguments):
    choices, changes, extracted_m1_w = arguments
    try:
        result = evaluate(vary(choices, changes), _TABLES, extracted_m1_w=extracted_m1_w)
    except (sizing.SizingError, gmid.TableError) as error:
        return changes, None, str(error)
    return changes, summary(result), str(result.refused[0]) if result.refused else ""


def search(choices, count, seed, tables_folder="build/tables", jobs=None, extracted_m1_w=120.0):
    """Every drawn design scored on the model: (changes, summary or None, first refusal or error)."""
    import os
    from concurrent.futures import ProcessPoolExecutor

    jobs = jobs or len(os.sched_getaffinity(0))
    tasks = [(choices, changes, extracted_m1_w) for changes in draw(count, seed)]
    with ProcessPoolExecutor(max_workers=jobs, initializer=_start, initargs=(tables_folder,)) as pool:
        return list(pool.map(_score, tasks, chunksize=16))


def meets(figures):
    return all((figures[key] >= bound) if key in ("retention", "bw_05_ss_slow") else (figures[key] <= bound)
               for key, bound in TARGETS.items())
