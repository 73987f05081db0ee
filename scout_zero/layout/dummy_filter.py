from .place import Cell, LayoutError, row

CELL = "dummy_filter"
UNITS = tuple(f"CF{index}" for index in range(1, 11))


def terminals(scalars):
    """Device terminals as in scout_zero/templates/dummy_filter.spice.j2, the first vdd_units bottom plates on VDD."""
    if "vdd_units" not in scalars:
        raise LayoutError(f"[{CELL}] has no vdd_units")
    split = scalars["vdd_units"]
    if isinstance(split, bool) or not isinstance(split, int):
        raise LayoutError(f"[{CELL}] vdd_units must be a whole number, not {split!r}")
    if not 0 <= split <= len(UNITS):
        raise LayoutError(f"[{CELL}] vdd_units is {split}; it must lie from 0 to {len(UNITS)}")
    found = {"RF": {"A": "IN", "B": "OUT"}, "MA": {"D": "OUT", "G": "VSS", "S": "VSS"}}
    for index, name in enumerate(UNITS):
        found[name] = {"T": "OUT", "B": "VDD" if index < split else "VSS"}
    return found


ORDER = ("OUT", "IN", "VDD", "VSS")
PORTS = ("VDD", "VSS", "IN", "OUT")
EDGES = {"IN": "left", "OUT": "left", "VSS": "right"}


def floorplan(plan):
    start, base = 1, 3

    # CAPACITORS
    row(plan, UNITS[:5], start, base)
    row(plan, UNITS[5:], start, plan.top(*UNITS[:5]))

    # RESISTOR AND SUBSTRATE TIES UNDER THE PLATES
    # The ties stay two lines below the resistor's unit, clear of its pSD (pSD.b).
    line = base + 6
    plan.place("RF", start, line, "R270")
    plan.tap_row(start, plan.right("RF"), line - 2)
    plan.place("MA", plan.right("RF") + 1, line)
    return 0, plan.right(*UNITS) + 1


SPEC = Cell(CELL, terminals, ORDER, PORTS, EDGES, floorplan)
