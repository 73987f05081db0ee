import json
from pathlib import Path

import pytest

from scout_zero.layout.assembly import METAL5, MIM_CLEARANCE, TOP_METAL2, Block, Part
from scout_zero.layout.place import LayoutError


def block_with(parts=()):
    block = Block("test", Path("nowhere"), Path("nowhere"))
    for part in parts:
        block.parts[part.name] = part
    return block


def trunk_part(name="XA", mims=()):
    """A part with one port A labelled on a horizontal Metal4 trunk from x 0 to 20 um at y 1 um."""
    return Part(name, "cell", 0, 0, (0, 0, 20000, 10000), {"A": ("Metal4", (0, 850, 600, 1150))}, [(0, 850, 20000, 1150)],
                list(mims))


# SPACING BETWEEN NETS

@pytest.mark.parametrize("gap, findings", [(METAL5["space"] - 5, 1), (METAL5["space"] + 5, 0)])
def test_metal5_space_between_nets(gap, findings):
    block = block_with()
    block.rect("Metal5", (0, 0, 1000, 400), "P")
    block.rect("Metal5", (1000 + gap, 0, 2000 + gap, 400), "Q")
    assert len(block.check()) == findings


@pytest.mark.parametrize("order", [("P", "Q"), ("Q", "P")])
def test_finding_names_both_nets_in_either_order(order):
    block = block_with()
    block.rect("TopMetal2", (0, 0, 2000, 2000), order[0])
    block.rect("TopMetal2", (3000, 0, 5000, 2000), order[1])
    found = block.check()
    assert len(found) == 1 and "P" in found[0] and "Q" in found[0]


def test_notch_within_one_net():
    block = block_with()
    block.rect("TopMetal2", (0, 0, 2000, 2000), "P")
    block.rect("TopMetal2", (2000 + TOP_METAL2["space"] - 10, 0, 6000, 2000), "P")
    assert len(block.check()) == 1
    block.rect("TopMetal2", (0, 0, 6000, 2000), "P")  # a bridge over the notch merges both pieces
    assert block.check() == []


# MIM KEEP-OUT

@pytest.mark.parametrize("layer", ["Metal5", "TopMetal1"])
@pytest.mark.parametrize("margin, findings", [(-5, 1), (5, 0)])
def test_route_beside_a_mim_unit(layer, margin, findings):
    mim = (10000, 10000, 20000, 20000)
    block = block_with([trunk_part(mims=[mim])])
    edge = mim[0] - MIM_CLEARANCE[layer] - margin
    block.rect(layer, (edge - 2000, 12000, edge, 14000), "P")
    assert len(block.check()) == findings


# LANDING AND LABELS

def test_landing_stays_on_the_trunk():
    block = block_with([trunk_part()])
    x, y = block.land("A", "XA", "A", along=-5.0, count=3)
    assert (x, y) == (0.145, 1.0)
    cuts = [box for layer, box, _ in block.shapes if layer == "Via4"]
    assert len(cuts) == 3 and all(box[0] >= 0 and box[2] <= 20000 for box in cuts)
    pad = next(box for layer, box, _ in block.shapes if layer == "Metal5")
    assert (pad[2] - pad[0]) * (pad[3] - pad[1]) >= 144000


def test_lone_landing_pad_meets_the_area_rule():
    block = block_with([trunk_part()])
    block.land("A", "XA", "A", along=5.0)
    pad = next(box for layer, box, _ in block.shapes if layer == "Metal5")
    assert (pad[2] - pad[0]) * (pad[3] - pad[1]) >= 144000


def test_port_that_is_missing_or_not_on_metal4():
    part = trunk_part()
    part.labels["B"] = ("Metal3", (0, 0, 600, 300))
    block = block_with([part])
    with pytest.raises(LayoutError, match="no port C"):
        block.land("C", "XA", "C")
    with pytest.raises(LayoutError, match="not Metal4"):
        block.land("B", "XA", "B")


def test_label_must_sit_on_its_net():
    block = block_with()
    block.wire("P", [(0, 0), (10, 0)])
    block.label("P", (5, 0))
    with pytest.raises(LayoutError, match="on no Metal5 shape"):
        block.label("Q", (5, 0))


def test_crooked_route_is_refused():
    with pytest.raises(LayoutError, match="not straight"):
        block_with().wire("P", [(0, 0), (5, 5)])


# CELL EXPORTS

def test_missing_cell_build_is_refused(tmp_path):
    block = Block("test", tmp_path, tmp_path)
    with pytest.raises(LayoutError, match="no such file"):
        block.place("XA", "nothing", 0, 0)


def test_garbled_cell_export_is_refused(tmp_path):
    (tmp_path / "cell").mkdir()
    (tmp_path / "cell" / "cell.json").write_text("{")
    (tmp_path / "cell" / "units.json").write_text(json.dumps({"units": {}}))
    (tmp_path / "cell.gds").write_bytes(b"")
    block = Block("test", tmp_path, tmp_path)
    with pytest.raises(LayoutError, match="does not read"):
        block.place("XA", "cell", 0, 0)
