from ..sizes import DIVIDER_UNITS
from .place import Cell

CELL = "bias"

# Device terminals as in the bias subcircuit: MOS (S, D, G, and W for the well of a PMOS), rppd (A bottom, B top)
TERMINALS = {
    "MN1": {"S": "VSS", "D": "VN", "G": "VN"},
    "MN2": {"S": "SRS", "D": "VPD", "G": "VN"},
    "RS": {"A": "SRS", "B": "VSS"},
    "MP1": {"S": "VDD", "D": "VPD", "G": "VPD", "W": "VDD"},
    "MP2": {"S": "VDD", "D": "VN", "G": "VPD", "W": "VDD"},
    "MSA": {"S": "VDD", "D": "Y", "G": "VSS", "W": "VDD"},
    "MSB": {"S": "VSS", "D": "Y", "G": "VN"},
    "MSC": {"S": "VSS", "D": "VPD", "G": "Y"},
    "MP3": {"S": "VDD", "D": "VBP", "G": "VBP", "W": "VDD"},
    "MN3": {"S": "VSS", "D": "VBP", "G": "VN"},
    **{f"MP4{part}": {"S": "VDD", "D": "ISTG", "G": "VPD", "W": "VDD"} for part in "abcde"},
    "MRB1": {"S": "INRB", "D": "VDD", "G": "VB1"},
    "MN4": {"S": "VSS", "D": "INRB", "G": "VN"},
    "MP5": {"S": "VDD", "D": "VB2R", "G": "VPD", "W": "VDD"},
    "MRB2": {"S": "HR", "D": "VB2R", "G": "GM"},
    "RH": {"A": "HR", "B": "INRB"},
    "MPRa": {"S": "VB2R", "D": "P1", "G": "VSS", "W": "VDD"},
    "MPRb": {"S": "P1", "D": "P2", "G": "VSS", "W": "VDD"},
    "MPRc": {"S": "P2", "D": "P3", "G": "VSS", "W": "VDD"},
    "MPRd": {"S": "P3", "D": "VB2", "G": "VSS", "W": "VDD"},
}
# The divider stands in one row from HR to VB2R, each unit turned end for end from the last, so each junction
# joins two neighbouring ends.
UPPER, LOWER = DIVIDER_UNITS
DIVIDER = tuple(f"RDB{index}" for index in range(LOWER, 0, -1)) + tuple(f"RDA{index}" for index in range(UPPER, 0, -1))
LOWER_JUNCTIONS = tuple(f"DB{index}" for index in range(LOWER - 1, 0, -1))
UPPER_JUNCTIONS = tuple(f"DA{index}" for index in range(UPPER - 1, 0, -1))
JUNCTIONS = ("HR",) + LOWER_JUNCTIONS + ("GM",) + UPPER_JUNCTIONS + ("VB2R",)
for position, name in enumerate(DIVIDER):
    low, high = JUNCTIONS[position], JUNCTIONS[position + 1]
    TERMINALS[name] = {"A": low, "B": high} if position % 2 == 0 else {"A": high, "B": low}
ORDER = ("VN", "VPD", "SRS", "Y", "VBP", "ISTG", "INRB", "HR", "GM") + LOWER_JUNCTIONS + UPPER_JUNCTIONS + (
    "VB2R", "P1", "P2", "P3", "VB2", "VB1", "VDD", "VSS")
PORTS = ("VDD", "VSS", "VB1", "VB2", "VBP", "ISTG")
EDGES = {"VB1": "left", "VB2": "left", "VBP": "right", "ISTG": "right"}
MIRROR = ("MP4a", "MP4b", "MP5", "MP1", "MP4c", "MP2", "MP3", "MP4d", "MP4e")  # common centroid on MP4c


def floorplan(plan):
    """Reference, start-up and replica devices on the left, the PMOS mirror turned on its side on the right."""
    base, start = 2, 1

    # NMOS ROW
    column = start
    for name in ("MRB1", "MN4", "MN1", "MN2", "MN3", "MSB", "MSC", "MRB2"):
        plan.place(name, column, base)
        column = plan.right(name)
    plan.tap_row(start, column, base)

    # RESISTORS
    line = plan.top("MRB1")
    plan.place("RS", start, line, "R270")
    plan.place("RH", start, plan.top("RS"), "R270")

    # LONG PMOS
    plan.place("MSA", start, plan.top("RH"))
    line = plan.top("MSA")
    plan.place("MPRd", start, line)
    plan.place("MPRc", plan.right("MPRd"), line)
    line = plan.top("MPRd")
    plan.place("MPRa", start, line)
    plan.place("MPRb", plan.right("MPRa"), line)

    # DIVIDER OF MRB2'S GATE
    column = plan.right("MSC", "RS", "RH", "MSA", "MPRc", "MPRb") + 1
    for name in DIVIDER:
        plan.place(name, column, base)
        column = plan.right(name)

    # MIRROR
    column += 1
    for name in MIRROR:
        plan.place(name, column, base, "R270")
        column = plan.right(name)
    return 0, column + 1


SPEC = Cell(CELL, TERMINALS, ORDER, PORTS, EDGES, floorplan)
