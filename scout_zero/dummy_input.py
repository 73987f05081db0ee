"""The dummy core's input: a fixed MIM that stands in for the photodiode."""

from . import passives

RANGES = {"ff": (0.0, 5000.0), "w": (1.1399, 100.0)}
DEVICES = ("CDUM",)


def geometry(choices, step):
    length = passives.stepped(passives.cmim_length(choices["ff"] * 1e-15, choices["w"]), step)
    return {"CDUM": {"model": "cap_cmim", "w": choices["w"], "l": length}}
