import numpy as np

from .place import Cell, row, split_pin, strap, wire
from .technology import PITCH

CELL = "core_support"

# Device terminals as in scout_zero/templates/core_support.spice.j2
TERMINALS = {
    # SERVO
    "MV1": {"S": "VDD", "D": "VT", "G": "VBP", "W": "VDD"},
    "MV2": {"S": "VT", "D": "VA", "G": "F", "W": "VDD"},
    "MV3": {"S": "VT", "D": "VB", "G": "IN", "W": "VDD"},
    "MV4": {"S": "VSS", "D": "VA", "G": "VA"},
    "MV5": {"S": "VSS", "D": "VB", "G": "VB"},
    "MV6": {"S": "VSS", "D": "VC", "G": "VA"},
    "MV7": {"S": "VSS", "D": "VB1", "G": "VB"},
    "MV8": {"S": "VDD", "D": "VC", "G": "VC", "W": "VDD"},
    "MV9": {"S": "VDD", "D": "VB1", "G": "VC", "W": "VDD"},
    # START-UP
    "MT1": {"S": "VSS", "D": "X", "G": "G4"},
    "MT2": {"S": "VDD", "D": "X", "G": "VSS", "W": "VDD"},
    "MT3": {"S": "VSS", "D": "Y", "G": "X"},
    "MT4": {"S": "VDD", "D": "Y", "G": "VSS", "W": "VDD"},
    "MT5": {"S": "VDD", "D": "VB1", "G": "Y", "W": "VDD"},
    # DECOUPLING
    "MD1": {"S": "VSS", "D": "VSS", "G": "VB1"},
    "CD1a": {"T": "VB1", "B": "VDD"},
    "CD1b": {"T": "VB1", "B": "VDD"},
    "CD1c": {"T": "VB1", "B": "VDD"},
    "MD2": {"S": "VSS", "D": "VSS", "G": "VB2"},
    "CD2": {"T": "VB2", "B": "VDD"},
    # SINK, REPLICA AND INTEGRATOR
    "MR1": {"S": "INR", "D": "VDD", "G": "VB1"},
    "RR1": {"A": "INR", "B": "VSS"},
    "MK": {"S": "IN", "D": "DEG", "G": "SG"},  # drain and source swapped, so that IN takes the inner strips
    "RK": {"A": "DEG", "B": "VSS"},
    "MS1": {"S": "VDD", "D": "ST", "G": "VBP", "W": "VDD"},
    "MS2": {"S": "ST", "D": "SA", "G": "INR", "W": "VDD"},
    "MS3": {"S": "ST", "D": "SB", "G": "IN", "W": "VDD"},
    "MS4": {"S": "VSS", "D": "SA", "G": "SA"},
    "MS5": {"S": "VSS", "D": "SB", "G": "SB"},
    "MS6": {"S": "VSS", "D": "SC", "G": "SA"},
    "MS7": {"S": "VSS", "D": "SG", "G": "SB"},
    "MS8": {"S": "VDD", "D": "SC", "G": "SC", "W": "VDD"},
    "MS9": {"S": "VDD", "D": "SG", "G": "SC", "W": "VDD"},
    "CS": {"T": "SG", "B": "VSS"},
    "MH": {"S": "VSS", "D": "SG", "G": "X"},
}
# IN, F and G4 first, since they load tia_core
ORDER = ("IN", "F", "G4", "VB1", "VB2", "VBP", "SG", "INR", "DEG", "VT", "ST", "VA", "VB", "VC", "SA", "SB", "SC", "X", "Y",
         "VDD", "VSS")
PORTS = ("VDD", "VSS", "IN", "F", "G4", "VB1", "VB2", "VBP")
EDGES = {"IN": "left", "F": "left", "G4": "left", "VB1": "left", "VB2": "left", "VBP": "right", "VDD": "right"}
# The decoupling of VB1 and VB2 returns through VDD and VSS, so all four nets are strapped (trunk width, column step
# and lines kept clear, in grid lines)
STRAPS = {"VB1": (3, 3, 0), "VB2": (3, 2, 0), "VDD": (3, 3, 0), "VSS": (3, 3, 0)}
DEVICE_OPTIONS = {"MK": {"inner_source": True}, **{name: {"parallel_vias": True} for name in ("CD1a", "CD1b", "CD1c", "CD2")}}


def floorplan(plan):
    """The capacitors in one row with the decoupling devices and the long PMOS under them, and both OTAs above, next to IN."""
    start = 1

    # CAPACITORS WITH THE DECOUPLING DEVICES UNDER THEM
    base = 2
    end = row(plan, ("CD1a", "CD1b", "CD1c"), start, base)
    plan.plates.clear()  # a VB1 trunk under the plates of its own capacitors only adds to their decoupling
    row(plan, ("CD2", "CS"), end, base)
    end = row(plan, ("MD1", "MD2"), start, base)
    plan.tap_row(start, end, base)
    split_pin(plan, "VB1", "MD1", "G", 6)
    # The strap meets the top plate pins of CD1a to CD1c on their fourth line and must end before that of CD2.
    stop = np.min(plan.design.elements["CD2"].pins["T"].xy[:, 0]) // PITCH - 1
    strap(plan, "VB1", range(base + 2, base + 9), 0, max(plan.right("CD1c"), min(plan.right("MD1"), stop)))

    # The top plate pin of CD2 has room for one strap column. A VB2 wire on its line gives more, and it starts after
    # MD2, because columns over the straps of MD2 would take the landing places that VSS needs.
    wire(plan, "VB2", base + 4, plan.right("MD2") + 1, np.max(plan.design.elements["CD2"].pins["T"].xy[:, 0]) // PITCH)

    # LONG PMOS, ALSO UNDER THE CAPACITORS
    row(plan, ("MT2", "MT4", "MS1"), start, plan.top("MD1"))

    # NMOS OF BOTH OTAS, THE SINK AND THE REPLICA
    line = plan.top("CD1a", "CS")
    resistors = {"RK": "R270", "RR1": "R270"}
    end = start
    for group in (("MT1", "MK"), ("RK",), ("MR1",), ("RR1",), ("MS5", "MS4", "MV5", "MV4", "MV6", "MV7", "MS6", "MS7", "MT3", "MH")):
        after = row(plan, group, end, line, resistors)
        if group[0] not in resistors:
            plan.tap_row(end, after, line)
        end = after

    # PMOS OF BOTH OTAS
    line = plan.top("MK", "MR1", "MS6")
    row(plan, ("MV2", "MV3", "MS3", "MS2", "MV8", "MV9", "MS8", "MS9", "MT5", "MV1"), start, line)
    return 0, plan.right("CS", "MS1") + 1


SPEC = Cell(CELL, TERMINALS, ORDER, PORTS, EDGES, floorplan, DEVICE_OPTIONS, STRAPS)
