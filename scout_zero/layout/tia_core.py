from .place import Cell, guard_ring, well_ring

CELL = "tia_core"

# Device terminals as in scout_zero/templates/tia_core.spice.j2: MOS (S, D, G, and W for the well of a PMOS), rppd (A bottom, B top), MIM (T top plate, B bottom plate)
TERMINALS = {
    "M1": {"S": "IN", "D": "D1", "G": "VB1"},
    "M2": {"S": "S1", "D": "D1", "G": "VB2"},  # drain and source swapped, so that D1 lies on the drain line of M1
    "M3": {"S": "VSS", "D": "G4", "G": "S1"},
    "M4": {"S": "F", "D": "OUT", "G": "G4"},
    "Rbleed": {"A": "D1", "B": "VDD"},
    "R3": {"A": "S1", "B": "VDD"},
    "Rin": {"A": "IN", "B": "VSS"},
    "R4": {"A": "G4", "B": "VDD"},
    "R5": {"A": "OUT", "B": "VDD"},
    "R1": {"A": "IN", "B": "F"},
    "C1": {"T": "IN", "B": "F"},
    "R2": {"A": "F", "B": "VSS"},
    "C2": {"T": "F", "B": "VSS"},
}
# IN first, since its wiring capacitance matters most, then VB1 before any other net takes the lines over M1, then F
ORDER = ("IN", "VB1", "F", "D1", "S1", "G4", "OUT", "VB2", "VDD", "VSS")
# Nets strapped for low resistance: trunk width, column step and lines kept clear beside the trunk, in grid lines
STRAPS = {"IN": (2, 3, 1), "VB1": (2, 3, 0), "VB2": (3, 2, 0)}
PORTS = ("VDD", "VSS", "IN", "OUT", "VB1", "VB2", "F", "G4")
EDGES = {"IN": "left", "VB1": "left", "OUT": "right", "VB2": "right"}
DEVICE_OPTIONS = {
    "M1": {"inner_source": True},  # IN on the fewer, inner strips
    "M4": {"inner_source": True},  # F likewise
    "C1": {"side": "left"},  # top plate towards M1
    "C2": {"side": "right"},  # top plate towards M4
}


def floorplan(plan):
    """The input devices and the cascode inside both rings, then M3 with the loads, then M4 with R2 and C2 on its source."""
    base = 4

    # INPUT ISLAND
    # M2 is turned upside down against M1, which puts its drain strap on the line of M1's, so D1 runs straight across.
    ring_left = 4
    plan.place("M1", ring_left + 1, base)
    plan.place("M2", plan.right("M1"), base, "MX")
    plan.join("M1", "M2", "D")
    plan.place("C1", plan.right("M1"), plan.top("M2"), "MX")
    plan.place("Rin", ring_left + 1, plan.top("M1"))
    plan.place("R1", plan.right("Rin"), plan.top("C1"), "R270")
    island = ("M1", "M2", "Rin", "R1", "C1")
    ring = (ring_left, base, plan.right(*island) + 1, plan.top(*island) + 1)
    guard_ring(plan, *ring)
    outer = well_ring(plan, *ring)

    # GAIN STAGE AND LOADS
    start = outer[2] + 3
    plan.place("M3", start, base)
    plan.tap_row(start, plan.right("M3"), base)
    line, column = plan.top("M3"), start
    for name in ("Rbleed", "R3", "R4", "R5"):
        plan.place(name, column, line)
        column = plan.right(name)

    # FOLLOWER AND FEEDBACK
    middle = plan.right("M3", "R5") + 1
    plan.place("M4", middle, base)
    plan.tap_row(middle, plan.right("M4"), base)
    plan.place("R2", middle, plan.top("M4"))
    # C2 sits on M4's source strap, beside R2, so node F stays short
    plan.place("C2", plan.right("R2"), plan.top("M4"))
    return 0, plan.right("M4", "R2", "C2") + 1


SPEC = Cell(CELL, TERMINALS, ORDER, PORTS, EDGES, floorplan, DEVICE_OPTIONS, STRAPS)
