"""The zero-pole macromodel and the small-signal noise model, rendered and run in ngspice."""

import math
import re
from pathlib import Path

import jinja2
import numpy as np
from spicelib import RawRead

from . import spice

TEMPLATES = Path(__file__).parent / "templates"


def render(template, **values):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    for name, value in values.items():
        if value is not None and (isinstance(value, bool) or not math.isfinite(value)):
            raise spice.SpiceError(f"{name} = {value!r} is not a finite number")
    return environment.get_template(template).render(**values)


def _read_raw(path, name):
    if not path.is_file():
        raise spice.SpiceError(f"{path}: ngspice wrote no raw file")
    raw = RawRead(str(path), verbose=False)
    # ngspice wraps a vector of its own making in v()
    names = {re.sub(r"^v\((.*)\)$", r"\1", trace.lower()): trace for trace in raw.get_trace_names()}
    if name not in names or "frequency" not in names:
        raise spice.SpiceError(f"{path}: no trace {name}")
    frequency = np.real(raw.get_trace(names["frequency"]).get_wave())
    wave = raw.get_trace(names[name]).get_wave()
    if len(frequency) < 2 or not np.all(np.isfinite(wave)):
        raise spice.SpiceError(f"{path}: the trace {name} does not parse")
    return frequency, wave


def ac(folder, f1=1e5, f2=100e9, points=200, r1=None, c1=None, r2=None, c2=None, r5=None, cpd=None,
       a0=None, wa=None, gm4=None):
    """Vout / Iin of the macromodel from ngspice ac, as frequencies in Hz and complex ohms."""
    cells = render("macromodel.spice.j2", r1=r1, c1=c1, r2=r2, c2=c2, r5=r5, cpd=cpd, a0=a0, wa=wa, gm4=gm4)
    deck = cells + "\n".join([
        ".control",
        f"ac dec {points} {f1:.9g} {f2:.9g}",
        "let zt = v(out)",
        "write ac.raw zt",
        ".endc",
        ".end",
    ])
    folder = Path(folder).resolve()
    spice.run(deck, folder, "macromodel")
    return _read_raw(folder / "ac.raw", "zt")


def gains(folder, frequencies, **values):
    """|Vout / Iin| of the macromodel at a few frequencies, each from its own one-point ac run."""
    cells = render("macromodel.spice.j2", **values)
    lines = [".control"]
    for index, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency:.9g} {frequency:.9g}", f"let gain_{index} = mag(v(out))", f"print gain_{index}"]
    deck = cells + "\n".join(lines + [".endc", ".end"])
    result = spice.run(deck, folder, "gains")
    return [result.figure(f"gain_{index}") for index in range(len(frequencies))]


def noise(folder, f1, f2, points=200, **circuit):
    """The input-referred noise of the noise model integrated from f1 to f2, in A^2."""
    if not 0 < f1 < f2:
        raise spice.SpiceError(f"the band {f1:g} to {f2:g} Hz needs 0 < f1 < f2")
    cells = render("noise_model.spice.j2", **circuit)
    deck = cells + "\n".join([
        ".control",
        f"noise v(d3) iin dec {points} {f1:g} {f2:g}",
        "setplot noise2",
        "let inoise_a = inoise_total",
        "print inoise_a",
        ".endc",
        ".end",
    ])
    result = spice.run(deck, folder, "noise_model")
    return result.figure("inoise_a") ** 2


# SIZING
DESIGN = "design/macromodel.toml"
CAPACITANCES = (0.5e-12, 0.75e-12, 1.0e-12)
LIMIT = 0.15
GATED = ("C2", "flat gain", "bandwidth")
CHOICES = {
    "transimpedance_ohm": "flat gain of equation (10)",
    "a0": "low-frequency gain A",
    "amplifier_pole_hz": "pole of A",
    "r1_ohm": "R1",
    "r1_over_r2": "R1 / R2",
    "c1_f": "C1 before the C2 >= 2 C1 rule",
    "gm4_fraction": "1/gm4 over Reff2",
}


def load_choices(path=DESIGN):
    """The macromodel's choices; an unknown, missing or out-of-range key is an error."""
    import tomllib

    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text()).get("macromodel")
    except tomllib.TOMLDecodeError as error:
        raise spice.SpiceError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise spice.SpiceError(f"{path}: no [macromodel] table")
    for key in data:
        if key not in CHOICES:
            raise spice.SpiceError(f"{path}: unknown key {key!r}")
    for key in CHOICES:
        value = data.get(key)
        if value is None:
            raise spice.SpiceError(f"{path}: missing {key!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise spice.SpiceError(f"{path}: {key} = {value!r} must be a number above zero")
    if data["gm4_fraction"] >= 0.02:
        raise spice.SpiceError(f"{path}: gm4_fraction = {data['gm4_fraction']} must keep 1/gm4 under 2 % of Reff2")
    return data


def size(choices, cpd):
    """The macromodel's element values at one photodiode capacitance."""
    from . import paper

    r1 = choices["r1_ohm"]
    ratio = choices["r1_over_r2"]
    r2 = r1 / ratio
    a0 = choices["a0"]
    r5 = choices["transimpedance_ohm"] / paper.flat_gain(a0, 1.0, r1, r2)
    # C2 >= 2 C1 holds for any C1 once R1/R2 >= 2; below that, equation (9)
    # bounds C1 by (1 + R1/R2) Cpd / ((1 + A)(2 - R1/R2))
    c1 = choices["c1_f"]
    if ratio < 2:
        c1 = min(c1, (1 + ratio) * cpd / ((1 + a0) * (2 - ratio)))
    reff2 = r1 * r2 / (r1 + r2)
    return dict(
        r1=r1, r2=r2, c1=c1, c2=paper.cancelling_c2(r1, r2, c1, cpd, a0), r5=r5, cpd=cpd, a0=a0,
        wa=2 * math.pi * choices["amplifier_pole_hz"], gm4=1 / (choices["gm4_fraction"] * reff2),
    )


# NGSPICE FIGURES
def gain_at(response, frequency):
    frequencies, values = response
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise spice.SpiceError(f"the ac run does not reach {frequency:g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(np.abs(values)))))


def first_crossing(frequencies, magnitudes, reference=10e6):
    """The first downward crossing above the reference of the reference gain less 3 dB, in Hz."""
    frequencies = np.asarray(frequencies)
    magnitudes = np.asarray(magnitudes)
    level = np.interp(np.log(reference), np.log(frequencies), np.log(magnitudes)) - 0.5 * math.log(2)
    logs = np.log(magnitudes)
    for index in range(1, len(frequencies)):
        if frequencies[index] <= reference:
            continue
        if logs[index - 1] >= level > logs[index]:
            fraction = (logs[index - 1] - level) / (logs[index - 1] - logs[index])
            return float(np.exp(np.log(frequencies[index - 1]) + fraction * np.log(frequencies[index] / frequencies[index - 1])))
    raise spice.SpiceError("the response never falls 3 dB below its 10 MHz value")


def peaking(frequencies, magnitudes, reference=10e6):
    """The largest gain above the reference's, in dB; zero for a falling response."""
    frequencies = np.asarray(frequencies)
    magnitudes = np.asarray(magnitudes)
    level = np.exp(np.interp(np.log(reference), np.log(frequencies), np.log(magnitudes)))
    above = magnitudes[frequencies >= reference]
    return max(0.0, 20 * math.log10(above.max() / level))


def simulated_c2(values, folder, steps=40):
    """The C2 at which the gain ten times above the input pole equals that ten times below, with A given no pole."""
    from . import paper

    plain = {**values, "wa": None}
    reff1, ceff1, _, _ = paper.miller(values["r1"], values["c1"], values["r2"], 0.0, values["a0"])
    pole = 1 / (2 * math.pi * reff1 * (ceff1 + values["cpd"]))
    below, above = pole / 10, pole * 10

    def excess(c2):
        low_gain, high_gain = gains(folder, (below, above), **{**plain, "c2": c2})
        return math.log(high_gain / low_gain)

    low, high = values["c1"] / 100, 100 * values["c2"]
    if excess(low) >= 0 or excess(high) <= 0:
        raise spice.SpiceError("the C2 search does not bracket the balance")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# CHECK
def row(cpd, figure, predicted, simulated, unit, gated):
    error = predicted / simulated - 1 if simulated else math.inf
    return dict(cpd=cpd, figure=figure, predicted=predicted, simulated=simulated, unit=unit, error=error, gated=gated)


def judge(rows, limit=LIMIT):
    """The gated rows whose error passes the limit, and the gated row of largest error."""
    gated = [entry for entry in rows if entry["gated"]]
    if not gated:
        raise spice.SpiceError("no prediction was compared")
    for entry in gated:
        if not (math.isfinite(entry["predicted"]) and math.isfinite(entry["simulated"])):
            raise spice.SpiceError(f"{entry['figure']} at Cpd {entry['cpd'] * 1e12:g} pF is not a finite number")
    misses = [entry for entry in gated if not abs(entry["error"]) <= limit]
    worst = max(gated, key=lambda entry: abs(entry["error"]))
    return misses, worst


def compare(choices, cpd, folder):
    """Every prediction at one Cpd beside its ngspice figure."""
    from . import paper

    folder = Path(folder)
    values = size(choices, cpd)
    response = ac(folder / "ac", **values)
    bandwidth = first_crossing(response[0], np.abs(response[1]))
    rows = [
        row(cpd, "C2", values["c2"], simulated_c2(values, folder / "c2"), "F", True),
        row(cpd, "flat gain", paper.flat_gain(values["a0"], values["r5"], values["r1"], values["r2"]),
            gain_at(response, 1e6), "Ohm", True),
        row(cpd, "bandwidth", paper.bandwidth(**values), bandwidth, "Hz", True),
    ]

    # retention and peaking of this C2 at 0.5 and 1.0 pF, printed beside ngspice's
    predicted, simulated = {}, {}
    grid = np.logspace(5, 11, 1201)
    for other in (0.5e-12, 1.0e-12):
        moved = {**values, "cpd": other}
        curve = ac(folder / f"ac_{other * 1e12:g}", **moved)
        predicted[other] = (paper.bandwidth(**moved),
                            peaking(grid, [abs(paper.transfer(2j * math.pi * f, **moved)) for f in grid]))
        simulated[other] = (first_crossing(curve[0], np.abs(curve[1])), peaking(curve[0], np.abs(curve[1])))
    rows.append(row(cpd, "retention", predicted[1.0e-12][0] / predicted[0.5e-12][0],
                    simulated[1.0e-12][0] / simulated[0.5e-12][0], "", False))
    rows.append(row(cpd, "peaking at 0.5 pF", predicted[0.5e-12][1], simulated[0.5e-12][1], "dB", False))
    return values, rows


def verify(choices_path=DESIGN, folder="build/macromodel", capacitances=CAPACITANCES, limit=LIMIT):
    """All predictions at every Cpd against ngspice; returns the rows, the misses and the worst."""
    choices = load_choices(choices_path)
    rows = []
    for cpd in capacitances:
        rows += compare(choices, cpd, Path(folder) / f"cpd_{cpd * 1e12:g}p")[1]
    misses, worst = judge(rows, limit)
    return rows, misses, worst


def format_value(value, unit):
    scales = {"F": (1e15, "fF"), "Hz": (1e-6, "MHz"), "Ohm": (1, "Ohm"), "dB": (1, "dB"), "": (1, "")}
    factor, name = scales[unit]
    return f"{value * factor:.4g} {name}".rstrip()


def table(rows):
    lines = [f"{'Cpd':>8}  {'figure':18}  {'prediction':>14}  {'ngspice':>14}  {'error':>8}"]
    for entry in rows:
        error = f"{entry['error'] * 100:+.1f} %" if entry["unit"] != "dB" else "printed"
        if not entry["gated"] and entry["unit"] != "dB":
            error += " *"
        lines.append(f"{entry['cpd'] * 1e12:6.2f} pF  {entry['figure']:18}  {format_value(entry['predicted'], entry['unit']):>14}  "
                     f"{format_value(entry['simulated'], entry['unit']):>14}  {error:>8}")
    lines.append("* printed beside ngspice's, not held to the limit")
    return "\n".join(lines)


def miss_line(entry, limit=LIMIT):
    return (f"MISS {entry['figure']} at Cpd {entry['cpd'] * 1e12:g} pF: predicted {format_value(entry['predicted'], entry['unit'])}, "
            f"ngspice {format_value(entry['simulated'], entry['unit'])}, error {entry['error'] * 100:+.1f} % (limit {limit * 100:g} %)")
