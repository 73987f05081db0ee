import argparse
import json
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

GDS_FOLDER = Path("build/gds")
CELLS = ("tia_core",)

# LAYERS
MAP = json.loads(Path(__file__).resolve().parents[1].joinpath("layout", "layers.json").read_text())
NUMBERS = MAP["layers"] | {"NWell": 31, "Vmim": 129}  # the kit's cmim contacts its top plate through Vmim
DRAWING, LABEL = MAP["purposes"]["drawing"], MAP["purposes"]["label"]
REQUIRED = ("Activ", "pSD", "Cont", "Metal1")
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# CONNECTIVITY
STACK = (
    ("ptap", "Cont"),
    ("diffusion", "Cont"),
    ("poly", "Cont"),
    ("Cont", "Metal1"),
    ("Metal1", "Via1"),
    ("Via1", "Metal2"),
    ("Metal2", "Via2"),
    ("Via2", "Metal3"),
    ("Metal3", "Via3"),
    ("Via3", "Metal4"),
    ("Metal4", "Via4"),
    ("Via4", "Metal5"),
    ("Metal5", "TopVia1"),
    ("TopVia1", "TopMetal1"),
    ("TopMetal1", "Vmim"),
    ("Vmim", "MIM"),
)
DRAWN = {"ptap": "Activ", "diffusion": "Activ", "poly": "GatPoly"}  # derived conductors reported on their drawn layer
REPORTED = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
            "TopVia1", "TopMetal1", "Vmim", "MIM")


class GuardRingError(RuntimeError):
    pass


# READING

def load(path, name=None):
    """The layout in path and the cell to check, by name or else the file's only top cell."""
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"{path}: no such GDS; run make layout first")
    layout = db.Layout()
    # Reader warnings go to stdout; a file that cannot be read still fails below with the reader's error.
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else "no reason given"
        raise GuardRingError(f"{path}: not a readable GDS ({reason})") from None
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise GuardRingError(f"{path}: {len(tops)} top cells; name the cell to check")
        return layout, tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise GuardRingError(f"{path}: no cell {name}")
    return layout, cell


def labels(layout, cell):
    """Port labels of the cell itself as (text, metal, point)."""
    found = []
    for metal in LABELLED:
        index = layout.find_layer(NUMBERS[metal], LABEL)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text.string, metal, shape.text.trans.disp.to_p()))
    return found


# NETS

def extract(layout, cell):
    """Connectivity of the cell, and its conductors by name."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: l2n.make_polygon_layer(layout.layer(number, DRAWING), name) for name, number in NUMBERS.items()}

    # Derived conductors
    # Gate poly splits a device's diffusion into source and drain, and a PolyRes body is no conductor.
    ptap = (drawn["Activ"] & drawn["pSD"]) - drawn["NWell"] - drawn["GatPoly"]
    conductors = {name: drawn[name] for name in REPORTED if name not in DRAWN}
    conductors |= {
        "ptap": ptap,
        "diffusion": drawn["Activ"] - drawn["GatPoly"] - ptap,
        "poly": drawn["GatPoly"] - drawn["PolyRes"],
        # A TopVia1 on MIM lands on the top plate, not on Metal5, as in the kit's LVS deck.
        "TopVia1": drawn["TopVia1"] - drawn["MIM"],
        "Vmim": (drawn["Vmim"] + drawn["TopVia1"]) & drawn["MIM"],
    }
    for name in ("ptap", "diffusion", "poly", "TopVia1", "Vmim"):
        l2n.register(conductors[name], f"{name}_conductor")

    for region in conductors.values():
        l2n.connect(region)
    for lower, upper in STACK:
        l2n.connect(conductors[lower], conductors[upper])
    l2n.extract_netlist()
    return l2n, conductors


def nets(l2n, conductors, found, text, cell):
    """The nets that carry a label, one entry per net."""
    points = [(metal, point) for string, metal, point in found if string == text]
    if not points:
        raise GuardRingError(f"no {text} label in {cell.name}")
    result = {}
    for metal, point in points:
        net = l2n.probe_net(conductors[metal], point)
        if net is None:
            raise GuardRingError(f"{text} label at {at(point, cell)} um lies on no {metal} shape")
        result[net.cluster_id] = net
    return list(result.values())


# GEOMETRY

def flat(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(NUMBERS[name], DRAWING))).merged()


def at(point, cell):
    dbu = cell.layout().dbu
    return f"({number(point.x * dbu)}, {number(point.y * dbu)})"


def span(box, cell):
    dbu = cell.layout().dbu
    return f"({number(box.left * dbu)}, {number(box.bottom * dbu)}; {number(box.right * dbu)}, {number(box.top * dbu)})"


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def holes(rings):
    for polygon in rings.each():
        for index in range(polygon.holes()):
            yield polygon, db.Region(db.Polygon(list(polygon.each_point_hole(index))))


# CHECK

def check(layout, cell):
    """Findings for the cell, one line each; an empty list means the IN net sits inside a closed ring tied to VSS."""
    drawn = {name: flat(layout, cell, name) for name in NUMBERS}
    missing = [name for name in REQUIRED if drawn[name].is_empty()]
    if missing:
        raise GuardRingError(f"no {' or '.join(f'{name} ({NUMBERS[name]}/{DRAWING})' for name in missing)} shapes in {cell.name}")

    found = labels(layout, cell)
    l2n, conductors = extract(layout, cell)
    inputs = nets(l2n, conductors, found, "IN", cell)
    grounds = nets(l2n, conductors, found, "VSS", cell)
    findings = []
    if {net.cluster_id for net in inputs} & {net.cluster_id for net in grounds}:
        findings.append("IN and VSS are one net")

    # IN SHAPES
    # Whole diffusion and poly polygons count, so that a channel and a resistor body are enclosed too.
    # The kit's rppd draws its body on PolyRes alone, with GatPoly only at the heads.
    whole = {"Activ": drawn["Activ"], "GatPoly": (drawn["GatPoly"] + drawn["PolyRes"]).merged()}
    shapes = {name: db.Region() for name in REPORTED}
    for net in inputs:
        for conductor, region in conductors.items():
            layer = DRAWN.get(conductor, conductor)
            pieces = l2n.shapes_of_net(net, region, True)
            shapes[layer] += whole[layer].interacting(pieces) if layer in whole else pieces
    shapes = {layer: region.merged() for layer, region in shapes.items()}

    # The port wire has to cross the ring to reach the label at the cell edge, so the polygon that carries
    # an IN label is let out of the ring once.
    wires = {}
    for string, metal, point in found:
        if string == "IN":
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            wires[metal] = wires.get(metal, db.Region()) + shapes[metal].interacting(probe)
            shapes[metal] = shapes[metal].not_interacting(probe)
    inside = db.Region()
    for region in shapes.values():
        inside += region

    # RING
    # Of the rings around the most of the net, a tied one is taken, so that an extra untied ring does no harm.
    tied = db.Region()
    for net in grounds:
        tied += l2n.shapes_of_net(net, conductors["ptap"], True)
    rings = ((drawn["Activ"] & drawn["pSD"]) - drawn["NWell"] - drawn["GatPoly"]).merged()
    covers = [((inside & hole).area(), not db.Region(polygon).interacting(tied).is_empty(), polygon, hole)
              for polygon, hole in holes(rings)]
    covered, grounded, ring, hole = max(covers, key=lambda entry: entry[:2], default=(0, False, None, None))
    if not covered:
        extent = inside.bbox()
        open_rings = [polygon for polygon in rings.each() if not polygon.holes() and extent.inside(polygon.bbox())]
        if open_rings and not extent.empty():
            findings.append(f"ptap ring at {span(open_rings[0].bbox(), cell)} um around the IN net is open")
        else:
            findings.append("no closed ptap ring (Activ and pSD with a hole) around the IN net")
        return findings

    if not grounded:
        findings.append(f"guard ring at {span(ring.bbox(), cell)} um is not tied to VSS")

    # ENCLOSURE
    for layer in REPORTED:
        for polygon in (shapes[layer] - hole).merged().each():
            findings.append(f"IN shape on {layer} at {at(polygon.bbox().center(), cell)} um lies outside the guard ring")
    for metal, wire in wires.items():
        exits = (wire - hole).merged().count()
        if exits > 1:
            findings.append(f"IN port wire on {metal} leaves the guard ring {exits} times")
    return findings


# COMMAND

def summary(cell, findings):
    lines = [f"{cell}: {finding}" for finding in findings]
    if findings:
        lines.append(f"{cell}: FAIL, {len(findings)} finding{'s' if len(findings) > 1 else ''}")
    else:
        lines.append(f"{cell}: guard ring clean")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m scout_zero.checks.guard_ring",
        description="Check that a closed ptap guard ring, tied to the VSS label's net, encloses every shape of the IN label's net. "
                    "It needs the klayout module, so run it with KLayout's Python from the project folder: "
                    "$PYTHON_EXE -m scout_zero.checks.guard_ring, as make check-guard does.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"cell to check in {GDS_FOLDER}/CELL.gds (default: {' '.join(CELLS)})")
    parser.add_argument("--gds", type=Path, help="check this file instead, in the one CELL given or else in its only top cell")
    args = parser.parse_args(argv)

    if db is None:
        print(f"guard_ring: FAIL, not checked: {sys.executable} has no klayout module; run it with $PYTHON_EXE", file=sys.stderr)
        return 1
    if args.gds and len(args.cells) > 1:
        parser.error("--gds takes at most one CELL")
    jobs = [(args.gds, args.cells[0] if args.cells else None)] if args.gds else [(GDS_FOLDER / f"{cell}.gds", cell) for cell in args.cells or CELLS]

    status = 0
    for path, name in jobs:
        cell = name or Path(path).stem
        try:
            layout, top = load(path, name)
            cell = top.name
            findings = check(layout, top)
        except GuardRingError as error:
            print(f"{cell}: FAIL, not checked: {' '.join(str(error).split())}", file=sys.stderr)
            status = 1
            continue
        print("\n".join(summary(cell, findings)), flush=True)
        if findings:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
