from pathlib import Path

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

LIBRARY = "scout_zero_units"
LAYER_MAP = Path(__file__).with_name("layers.json")
PITCH = 600  # nm, placement and routing
WIRE = 300  # nm, every routed metal

# Each routing grid pairs a vertical and a horizontal metal with the via between them.
ROUTING = {
    "routing_12": ("Metal1", "Metal2", "via12"),
    "routing_23": ("Metal3", "Metal2", "via23"),
    "routing_34": ("Metal3", "Metal4", "via34"),
}


def templates(table):
    """A NativeInstanceTemplate for each unit cell that the kit step drew."""
    made = {}
    for name, unit in table["units"].items():
        pins = {pin: Pin(xy=np.array(entry["box"]), layer=[entry["layer"], "pin"], netname=pin) for pin, entry in unit["pins"].items()}
        width, height = unit["size"]
        box = [[-width // 2, -height // 2], [width // 2, height // 2]] if unit["centred"] else [[0, 0], [width, height]]
        made[name] = NativeInstanceTemplate(libname=LIBRARY, cellname=name, bbox=np.array(box), pins=pins)
    return made


def _axis(name):
    return OneDimGrid(name=name, scope=[0, PITCH], elements=[0])


def _mapping(value):
    return CircularMapping(elements=[value], dtype=object)


def grids(made):
    """The placement grid and the three routing grids, all on one pitch."""
    found = {"placement": PlacementGrid(name="placement", vgrid=_axis("x"), hgrid=_axis("y"))}
    for name, (vertical, horizontal, via) in ROUTING.items():
        found[name] = RoutingGrid(
            name=name, vgrid=_axis("x"), hgrid=_axis("y"),
            vwidth=CircularMapping([WIRE]), hwidth=CircularMapping([WIRE]),
            vextension=CircularMapping([WIRE // 2]), hextension=CircularMapping([WIRE // 2]),
            vlayer=_mapping([vertical, "drawing"]), hlayer=_mapping([horizontal, "drawing"]),
            pin_vlayer=_mapping([vertical, "pin"]), pin_hlayer=_mapping([horizontal, "pin"]),
            viamap=CircularMappingArray(elements=np.array([[made[via]]], dtype=object), dtype=object),
            primary_grid="vertical",
        )
    return found
