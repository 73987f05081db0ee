from .place import Cell

CELL = "dummy_input"

TERMINALS = {"CDUM": {"T": "IN", "B": "VSS"}}
ORDER = ("IN", "VSS")
PORTS = ("IN", "VSS")
EDGES = {"IN": "left", "VSS": "right"}


def floorplan(plan):
    """One MIM unit, its top plate on IN."""
    plan.place("CDUM", 1, 2)
    return 0, plan.right("CDUM") + 1


SPEC = Cell(CELL, TERMINALS, ORDER, PORTS, EDGES, floorplan)
