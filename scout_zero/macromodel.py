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
        f"ac dec {points} {f1:g} {f2:g}",
        "let zt = v(out)",
        "write ac.raw zt",
        ".endc",
        ".end",
    ])
    folder = Path(folder).resolve()
    spice.run(deck, folder, "macromodel")
    return _read_raw(folder / "ac.raw", "zt")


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
