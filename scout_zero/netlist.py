"""SPICE netlists rendered from the sizes file."""

from pathlib import Path

import jinja2

from . import sizes

TEMPLATES = Path(__file__).parent / "templates"
# Cells whose netlist carries the subcircuits it instantiates, each rendered from the same sizes file
FRONT = ("tia_core", "core_support", "bias", "dummy_filter", "dummy_input", "tia_stage")
SUBCELLS = {"tia_front": FRONT, "tia": ("tia_front", "ocl")}


def um(value):
    return f"{value:g}u"


def render(cell="tia_core", sizes_path="design/tia.sizes.toml"):
    if cell in SUBCELLS:
        # an assembly of cells, with no devices of its own
        return "".join(render(inner, sizes_path) for inner in SUBCELLS[cell]) + render_devices({}, {}, cell)
    devices, scalars = sizes.load(sizes_path, cell)
    return render_devices(devices, scalars, cell)


def render_devices(devices, scalars=None, cell="tia_core"):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(f"{cell}.spice.j2")
    return template.render(dev=devices, cell=scalars or {}, um=um, divider=sizes.DIVIDER_UNITS)


def write(cell="tia_core", sizes_path="design/tia.sizes.toml", out_dir="build/netlist"):
    text = render(cell, sizes_path)
    out = Path(out_dir) / f"{cell}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".spice.part")
    partial.write_text(text)
    partial.replace(out)
    return out

