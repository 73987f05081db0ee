import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session", autouse=True)
def kit():
    """The tests run ngspice on the kit's models; a missing tool or kit fails, never skips."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2").is_dir(), "no ihp-sg13g2 under PDK_ROOT"
    os.chdir(ROOT)


def standin_bench(name, folder):
    """A copy of a core bench with the ideal servo and replica VB2 of the model tests in place of the drawn cells."""
    folder.mkdir(parents=True, exist_ok=True)
    for include in ("servo_standin.inc", "bias_standin.inc"):
        shutil.copy(CASES / include, folder)
    text = (ROOT / "benches" / name).read_text()
    text = text.replace(".include core_cells.inc", ".include servo_standin.inc\n.include bias_standin.inc")
    # the sink's source is a node of core_support, which these decks leave out
    text = text.replace("v(in) - v(xsup.deg)", "v(in)")
    path = folder / name
    path.write_text(text)
    return path


# KLayout's own Python reads the GDS, since the project's environment has no klayout module. The bottom plate of
# each MIM is probed for its net through Metal5 down to the labelled Metal4 trunks.
LAYOUT_DUMP = r'''
import json
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cells()[0]
found = {"tops": [cell.name for cell in layout.top_cells()], "top": top.name,
         "size": [top.dbbox().width(), top.dbbox().height()], "units": {}, "labels": []}


def region(cell, number, datatype=0):
    index = layout.find_layer(number, datatype)
    return pya.Region(cell.begin_shapes_rec(index)) if index is not None else pya.Region()


def boxes(found_region):
    return [[box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu]
            for box in (polygon.bbox() for polygon in found_region.each())]


for instance in top.each_inst():
    cell = instance.cell
    gates = (region(cell, 5) & region(cell, 1)).merged()
    box = instance.dbbox()
    unit = found["units"].setdefault(cell.name, {
        "count": 0,
        "boxes": [],
        "transforms": [],
        "fingers": [[b.width() * layout.dbu, b.height() * layout.dbu] for b in (p.bbox() for p in gates.each())],
        "resistor": [[b.width() * layout.dbu, b.height() * layout.dbu] for b in (p.bbox() for p in region(cell, 128).merged().each())],
        "mim": [[b.width() * layout.dbu, b.height() * layout.dbu] for b in (p.bbox() for p in region(cell, 36).merged().each())],
    })
    unit["count"] += 1
    unit["boxes"].append([box.left, box.bottom, box.right, box.top])
    unit["transforms"].append(instance.dcplx_trans.to_s().split()[0])
    unit["active"] = boxes(region(cell, 1).merged().transformed(instance.trans))

for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            point = pya.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
            metal = region(top, info.layer)
            found["labels"].append({"text": shape.text.string, "layer": info.layer, "datatype": info.datatype,
                                    "x": shape.text.trans.disp.x * layout.dbu, "y": shape.text.trans.disp.y * layout.dbu,
                                    "on_metal": not metal.interacting(pya.Region(point)).is_empty()})

# BOTTOM PLATE NETS
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
stack = [l2n.make_layer(layout.layer(number, 0), str(number)) for number in (10, 29, 30, 49, 50, 66, 67)]
for lower, upper in zip(stack, stack[1:]):
    l2n.connect(lower)
    l2n.connect(lower, upper)
l2n.connect(stack[-1])
text = l2n.make_text_layer(layout.layer(50, 25), "text")
l2n.connect(stack[4], text)
l2n.extract_netlist()
mim = region(top, 36).merged()
found["plates"] = []
for polygon in mim.each():
    centre = polygon.bbox().center()
    net = l2n.probe_net(stack[-1], pya.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
    found["plates"].append(net.expanded_name() if net else None)
ties = (region(top, 1) & region(top, 14)).merged()
found["rings"] = [[[point.x * layout.dbu, point.y * layout.dbu] for point in polygon.each_point_hole(0)]
                  for polygon in ties.each() if polygon.holes() == 1]
open(out, "w").write(json.dumps(found))
'''


def dump_layout(gds, folder):
    """What the layout tests read of a generated GDS, through KLayout's own Python."""
    script = folder / "dump.py"
    script.write_text(LAYOUT_DUMP)
    out = folder / f"{gds.stem}.dump.json"
    done = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}", "-rd", f"out={out}"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return json.loads(out.read_text())


def assert_units_follow(dumped, devices):
    """Each device of the sizes file placed once, with the w, l and fingers it is drawn with."""
    units = {name: unit for name, unit in dumped["units"].items() if name in devices}
    assert set(units) == set(devices)
    for name, device in devices.items():
        unit = units[name]
        assert unit["count"] == 1
        if device["model"] == "sg13_lv_nmos":
            assert len(unit["fingers"]) == device["ng"]
            assert all(length == pytest.approx(device["l"]) for length, _ in unit["fingers"])
            assert sum(width for _, width in unit["fingers"]) == pytest.approx(device["w"])
        elif device["model"] == "rppd":
            assert unit["resistor"] == [pytest.approx([device["w"], device["l"]])]
        else:
            assert unit["mim"] == [pytest.approx([device["w"], device["l"]])]
