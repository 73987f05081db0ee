"""Time of the small-signal model against ngspice for the same figures."""

import random
import time
from dataclasses import replace
from pathlib import Path

from . import gmid, netlist, sizes, sizing, smallsignal, spice, support

SEED = 20261221


def variants(choices, count, seed=SEED):
    """Designs around the chosen one: IN level, M1 current and C2 moved by a few per cent."""
    draw = random.Random(seed)
    found = []
    for _ in range(count):
        bias = dict(choices.bias)
        bias["in_level_v"] *= draw.uniform(0.95, 1.05)
        bias["m1_current_ua"] *= draw.uniform(0.95, 1.05)
        capacitors = {name: dict(entry) for name, entry in choices.capacitors.items()}
        capacitors["C2"]["ff"] *= draw.uniform(0.8, 1.2)
        found.append(replace(choices, bias=bias, capacitors=capacitors))
    return found


def model_point(choices, tables, corners, supporting):
    """The core at every corner, as predict takes it: VB1 and VB2 held by core_support's decoupling, with the wiring."""
    devices, _ = sizing.geometry(choices, tables)
    figures = []
    for corner in corners:
        point = smallsignal.refine(sizing.bias_cell(devices, corner, corner.vdd, tables, choices.bias), tables)
        figures += smallsignal.sweep(point, devices, sizing.CAPACITANCES, choices.wiring,
                                     decoupling=support.returns(supporting, corner), series=choices.series)
    return devices, figures


def spice_point(devices, corners, folder, around):
    """The core benches on the schematic; around holds the drawn support and bias cells the benches read in."""
    cells = netlist.render_devices(devices) + around
    for corner in corners:
        setting = dict(process=corner.process, res=corner.res, cap=corner.cap, temp=corner.temp)
        where = Path(folder) / corner.name
        spice.bench("benches/core_op.sp", cells, where / "op", params={"vdd": corner.vdd}, **setting)
        spice.bench("benches/core_ac.sp", cells, where / "ac", params={"vdd": corner.vdd}, **setting)
        for cpd in ("0.5p", "1.0p"):
            spice.bench("benches/core_noise.sp", cells, where / f"noise_{cpd}", params={"vdd": corner.vdd, "cpd": cpd}, **setting)


def run(points=1000, spice_points=10, tables_folder="build/tables", folder="build/bench_model", progress=print,
        sizes_path="design/tia.sizes.toml"):
    choices = sizing.load_choices()
    tables = gmid.Tables(tables_folder)
    corners = sizing.locked_corners()
    supporting, _ = sizes.load(sizes_path, "core_support")
    around = netlist.render("core_support", sizes_path) + netlist.render("bias", sizes_path)
    designs = variants(choices, max(points, spice_points))
    model_point(designs[0], tables, corners, supporting)  # read the tables before the clock starts

    started = time.perf_counter()
    kept = []
    for index, design in enumerate(designs[:points], 1):
        kept.append(model_point(design, tables, corners, supporting)[0])
        if index % 100 == 0:
            progress(f"bench-model: {index}/{points} model points")
    model = (time.perf_counter() - started) / points

    started = time.perf_counter()
    for index, devices in enumerate(kept[:spice_points]):
        spice_point(devices, corners, Path(folder) / f"point_{index}", around)
        progress(f"bench-model: {index + 1}/{spice_points} ngspice points")
    simulated = (time.perf_counter() - started) / spice_points
    return model, simulated, len(corners)
