import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19, "Via2": 29, "Metal3": 30,
          "Via3": 49, "Metal4": 50}
PIN, LABEL = 2, 25
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}

# Ring from (0, 0) to (20, 20) um, 0.6 um wide, so its hole runs from 0.6 to 19.4 um
RING = ((0, 0, 20, 0.6), (0, 19.4, 20, 20), (0, 0.6, 0.6, 19.4), (19.4, 0.6, 20, 19.4))
GAP = ((0, 19.4, 12, 20), (12.6, 19.4, 20, 20))  # top side cut for one 0.6 um grid step


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("tia_core")

    def box(self, layer, x0, y0, x1, y1, datatype=0):
        self.cell.shapes(self.layout.layer(LAYERS[layer], datatype)).insert(db.DBox(x0, y0, x1, y1))

    def stack(self, x, y, low, high):
        """A via stack from metal low up to metal high, 0.3 um pads and 0.19 um cuts centred on (x, y)."""
        metals = list(VIAS) + ["Metal4"]
        for metal in metals[metals.index(low):metals.index(high) + 1]:
            self.box(metal, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            if metal != high:
                self.box(VIAS[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(LAYERS["Metal4"], LABEL)).insert(db.DText(text, x, y))
        self.box("Metal4", x - 0.15, y - 0.15, x + 0.15, y + 0.15, PIN)


def draw(ring=RING, tie=True, labels=("IN", "VSS"), layers=None, extra=()):
    case = Case()

    # PTAP RING
    for box in ring:
        case.box("Activ", *box)
        case.box("pSD", *box)
    case.box("Metal1", 0, 0, 20, 0.6)
    if tie:
        case.box("Cont", 9.92, 0.22, 10.08, 0.38)
    case.stack(10, 0.3, "Metal1", "Metal2")
    case.box("Metal2", 9.85, -2.85, 10.15, 0.45)
    case.stack(10, -2.7, "Metal2", "Metal4")
    if "VSS" in labels:
        case.label("VSS", 10, -2.7)

    # IN DEVICE AND PORT WIRE
    case.box("Activ", 3, 3, 6, 6)
    case.box("Cont", 4.42, 4.42, 4.58, 4.58)
    case.box("Metal1", 4.2, 4.2, 4.8, 4.8)
    case.stack(4.5, 4.5, "Metal1", "Metal4")
    case.box("Metal4", -3, 4.35, 4.65, 4.65)
    if "IN" in labels:
        case.label("IN", -2.7, 4.5)

    for layer, *box in extra:
        case.box(layer, *box)
    if layers is not None:
        for name, number in LAYERS.items():
            if name not in layers:
                case.layout.delete_layer(case.layout.layer(number, 0))
    return case.layout


CASES = {
    "clean": {},
    "gap": {"ring": RING[:1] + RING[2:] + GAP},
    "untied": {"tie": False},
    "outside": {"extra": [("Metal2", 4.35, 4.35, 25, 4.65)]},
    "diffusion_outside": {"extra": [("Metal1", 4.5, 4.4, 23.5, 4.6), ("Activ", 22, 3, 25, 6), ("Cont", 23.42, 4.42, 23.58, 4.58)]},
    "two_exits": {"extra": [("Metal4", 4.35, 4.35, 25, 4.65)]},
    "on_edge": {"extra": [("Metal3", 4.35, 4.35, 19.4, 4.65)]},
    "past_edge": {"extra": [("Metal3", 4.35, 4.35, 19.401, 4.65)]},
    "no_in_label": {"labels": ("VSS",)},
    "no_psd": {"layers": set(LAYERS) - {"pSD"}},
}

if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, options in CASES.items():
        draw(**options).write(str(folder / f"{name}.gds"))
