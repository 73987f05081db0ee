"""Wiring capacitance per net, read from an extracted netlist."""

import re
from pathlib import Path

from .spice import NUMBER

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}


class WiringError(ValueError):
    pass


def _farads(word, where):
    match = re.fullmatch(rf"({NUMBER})([fpnuam]?)f?", word.lower())
    if not match:
        raise WiringError(f"{where}: capacitance {word!r} does not parse")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def net_of(piece):
    """The net a piece of an extracted net belongs to: Magic names them NET__suffix."""
    return piece.split("__", 1)[0].upper()


def per_net(path, nets):
    """Farads of every extracted capacitor on each named net, whatever is on its other side."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    wanted = {net.upper(): net for net in nets}
    totals = {net: 0.0 for net in nets}
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1].lower() == "c":
            continue
        words = line.split()
        where = f"{path}:{number}"
        if len(words) < 4:
            raise WiringError(f"{where}: a capacitor line with fewer than four fields")
        value = _farads(words[3], where)
        first, second = net_of(words[1]), net_of(words[2])
        if first == second:
            continue
        for side in (first, second):
            if side in wanted:
                totals[wanted[side]] += value
        count += 1
    if not count:
        raise WiringError(f"{path}: no extracted capacitors")
    return totals
