"""Retention and noise plots of the study for the design notes, from the small-signal model."""

import argparse
import importlib.util
import math
from pathlib import Path
from typing import NamedTuple

from . import gmid, sizing, study

# The wiring of design/tia.toml comes from the layout with an M1 of 120 um.
EXTRACTED_M1_W = 120.0
POLE_CORNER = "ss_slow"
RETENTION_TARGET = 0.80
NOISE_TARGET_PA = 10.7

# SWEEPS
C2_FF = (40.0, 70.0, 85.0)
CAP_FF = (60.0, 400.0, 12)
IN_LEVELS_V = (0.23, 0.28)
M1_CURRENT_UA = (150.0, 400.0, 10)

FIGURE_INCHES = (5.0, 3.5)
DPI = 100
SOURCE = "small-signal model, wiring of the last extraction (scout_zero.plots)"


class PlotError(ValueError):
    pass


class Sample(NamedTuple):
    setting: float
    x: float
    y: float
    reasons: tuple

    @property
    def valid(self):
        return not self.reasons and math.isfinite(self.y)


def grid(low, high, count, chosen):
    """Evenly spaced values with the one nearest the chosen value moved onto it."""
    values = [round(low + (high - low) * step / (count - 1), 1) for step in range(count)]
    nearest = min(range(count), key=lambda index: abs(values[index] - chosen))
    values[nearest] = float(chosen)
    return sorted(set(values))


def sample(choices, tables, changes, setting, pick):
    """One design's figure, with the rules it breaks; a design with no DC point keeps its reason and no figure."""
    try:
        result = study.evaluate(study.vary(choices, changes), tables, extracted_m1_w=EXTRACTED_M1_W)
    except (sizing.SizingError, gmid.TableError) as error:
        return Sample(setting, math.nan, math.nan, (f"no DC point: {error}",))
    x, y = pick(result, setting)
    return Sample(setting, x, y, tuple(str(breach) for breach in result.refused))


# DATA
def retention_curves(choices, tables, c2_values=None, caps_ff=None):
    """Worst retention against the stage's pole at ss_slow in GHz, one curve for each C2: [(c2_ff, [Sample])]."""
    c2_values = c2_values or sorted(set(C2_FF) | {choices.capacitors["C2"]["ff"]})
    caps_ff = caps_ff or grid(*CAP_FF, choices.stage["cap_ff"])

    def pick(result, cap):
        return result.corners[POLE_CORNER][2].pole_hz / 1e9, study.summary(result)["retention"]

    curves = []
    for c2 in c2_values:
        samples = [sample(choices, tables, {"capacitors.C2.ff": c2, "stage.cap_ff": cap}, cap, pick) for cap in caps_ff]
        curves.append((c2, samples))
    return curves


def noise_curves(choices, tables, levels_v=None, currents_ua=None):
    """Worst core input noise at 1.0 pF against M1's current, one curve for each IN level: [(level_v, [Sample])]."""
    levels_v = levels_v or sorted(set(IN_LEVELS_V) | {choices.bias["in_level_v"]})
    currents_ua = currents_ua or grid(*M1_CURRENT_UA, choices.bias["m1_current_ua"])

    def pick(result, current):
        return current, study.summary(result)["core_pa"]

    curves = []
    for level in levels_v:
        samples = [sample(choices, tables, {"bias.in_level_v": level, "bias.m1_current_ua": current}, current, pick)
                   for current in currents_ua]
        curves.append((level, samples))
    return curves


def check(curves, name):
    if not any(point.valid for _, samples in curves for point in samples):
        raise PlotError(f"{name}: no point of the sweep holds every rule")


def check_tables(folder):
    """The n-MOS tables that the study reads, at the typical point and at every locked corner."""
    wanted = {("tt", 27)} | {(corner.process, int(corner.temp)) for corner in sizing.locked_corners()}
    for process, temp in sorted(wanted):
        path = Path(folder) / gmid.table_name("sg13_lv_nmos", process, temp)
        if not path.is_file():
            raise PlotError(f"{path}: no such table; run make tables")


# DRAWING
def draw(curves, chosen, labels, target, target_label, chosen_x):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.lines import Line2D

    figure, axes = pyplot.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    refused = gap = False
    for setting, samples in curves:
        bold = math.isclose(setting, chosen)
        xs = [point.x if math.isfinite(point.y) else math.nan for point in samples]
        ys = [point.y for point in samples]
        line, = axes.plot(xs, ys, linewidth=2.0 if bold else 1.2, label=labels(setting, bold))
        color = line.get_color()
        valid = [point for point in samples if point.valid]
        broken = [point for point in samples if point.reasons and math.isfinite(point.y)]
        axes.plot([point.x for point in valid], [point.y for point in valid], "o", color=color, markersize=4)
        axes.plot([point.x for point in broken], [point.y for point in broken], "o", color=color, markersize=5,
                  markerfacecolor="none")
        refused |= bool(broken)
        gap |= any(not math.isfinite(point.y) for point in samples)

    axes.axhline(target, color="black", linestyle="--", linewidth=1.0, label=target_label)
    axes.axvline(chosen_x, color="grey", linestyle=":", linewidth=1.0)
    handles, names = axes.get_legend_handles_labels()
    if refused:
        handles.append(Line2D([], [], marker="o", color="grey", linestyle="none", markerfacecolor="none"))
        names.append("refused: a rule fails")
    if gap:
        handles.append(Line2D([], [], color="none"))
        names.append("gap: no DC point")
    axes.legend(handles, names, fontsize=7, loc="best", frameon=False)
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=8)
    return figure, axes, pyplot


def plot_retention(curves, choices, path):
    chosen_x = next(point.x for _, samples in curves for point in samples
                    if math.isclose(point.setting, choices.stage["cap_ff"]) and math.isfinite(point.x))
    figure, axes, pyplot = draw(
        curves, choices.capacitors["C2"]["ff"],
        lambda c2, bold: f"C2 {c2:g} fF" + (" (chosen)" if bold else ""),
        RETENTION_TARGET, f"target {RETENTION_TARGET:.2f}", chosen_x)
    caps = [point.setting for point in curves[0][1]]
    axes.set_xlabel(f"stage pole at {POLE_CORNER} (GHz), from stage.cap_ff {max(caps):g} to {min(caps):g} fF",
                    fontsize=8)
    axes.set_ylabel("worst retention, bw 1.0 pF / bw 0.5 pF", fontsize=8)
    axes.set_title(f"Retention over the {len(sizing.locked_corners())} locked corners, core with the stage\n{SOURCE}",
                   fontsize=8)
    save(figure, pyplot, path)


def plot_noise(curves, choices, path):
    figure, axes, pyplot = draw(
        curves, choices.bias["in_level_v"],
        lambda level, bold: f"IN {level:g} V" + (" (chosen)" if bold else ""),
        NOISE_TARGET_PA, f"target {NOISE_TARGET_PA:g} pA/rtHz", choices.bias["m1_current_ua"])
    axes.set_xlabel("M1 branch current (uA)", fontsize=8)
    axes.set_ylabel("worst core input noise at 1.0 pF (pA/rtHz)", fontsize=8)
    axes.set_title(f"Core input noise over the {len(sizing.locked_corners())} locked corners\n{SOURCE}", fontsize=8)
    save(figure, pyplot, path)


def save(figure, pyplot, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def describe(path, curves):
    samples = [point for _, points in curves for point in points]
    refused = sum(1 for point in samples if point.reasons and math.isfinite(point.y))
    missing = sum(1 for point in samples if not math.isfinite(point.y))
    return f"{path}: {len(curves)} curves, {len(samples)} points, {refused} refused, {missing} without a DC point"


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scout_zero.plots", description=__doc__)
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--choices", default=sizing.CHOICES)
    arguments = parser.parse_args(argv)
    try:
        check_tables(arguments.tables)
        choices = sizing.load_choices(arguments.choices)
        tables = gmid.Tables(arguments.tables)
        retention = retention_curves(choices, tables)
        check(retention, "retention")
        noise = noise_curves(choices, tables)
        check(noise, "noise")
        if importlib.util.find_spec("matplotlib") is None:
            raise PlotError("matplotlib is not installed: pip install -e '.[plots]'")

        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, curves, plot in (("retention", retention, plot_retention), ("noise", noise, plot_noise)):
            path = out / f"{name}.png"
            plot(curves, choices, path)
            print(describe(path, curves))
    except (PlotError, sizing.SizingError, gmid.TableError) as error:
        raise SystemExit(f"scout_zero.plots: {error}") from None


if __name__ == "__main__":
    main()
