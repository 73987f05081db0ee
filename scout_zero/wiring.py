"""Wiring capacitance and series resistance per net, read from an extracted netlist."""

import re
from pathlib import Path

import numpy as np

from .spice import NUMBER

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}


class WiringError(ValueError):
    pass


# the main core's nets and the stage outputs by their names in the extracted tia_front
FRONT = {"IN": "IN", "D1": "xmain_d1", "S1": "xmain_s1", "G4": "G4M", "F": "FM", "OUT": "OUTM", "VB1": "VB1M",
         "VB2": "VB2", "OUTP": "OUTP", "OUTN": "OUTN"}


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


# SERIES RESISTANCE
OHMS = {"meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "": 1.0}


def _ohms(word, where):
    match = re.fullmatch(rf"({NUMBER})(meg|[gkmu]?)(?:ohms?)?", word.lower())
    if not match:
        raise WiringError(f"{where}: resistance {word!r} does not parse")
    value = float(match[1]) * OHMS[match[2]]
    if not value > 0:
        raise WiringError(f"{where}: resistance {word!r} is not above zero")
    return value


def _statements(path):
    """(line number, words) of every element line, continuation lines joined."""
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise WiringError(f"{path}:{number}: a continuation line with nothing to continue")
            found[-1][1].extend(([words[0][1:]] if words[0] != "+" else []) + words[1:])
            continue
        found.append((number, words))
    return found


def _pins(words):
    """The nodes of a subcircuit instance: every word before its model name and parameters."""
    named = [index for index, word in enumerate(words) if "=" in word]
    last = named[0] if named else len(words)
    return words[1:last - 1]


def series(path, nets):
    """Effective series resistance of each named net, ohms, from a netlist extracted with its wiring resistance.

    Each net's root is the node named after the net alone: its port, or where Magic puts the driving point of an
    inner net. One ampere leaves the net at its root, drawn from the device pins on it in equal shares, and the
    resistance is the mean voltage of the pins above the root. The wiring's own capacitors are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    wanted = {net.upper(): net for net in nets}
    resistors = {net: [] for net in nets}
    pins = {}
    for number, words in _statements(path):
        kind = words[0][0].lower()
        where = f"{path}:{number}"
        if kind == "r":
            if len(words) < 4:
                raise WiringError(f"{where}: a resistor line with fewer than four fields")
            first, second = net_of(words[1]), net_of(words[2])
            if first not in wanted and second not in wanted:
                continue
            if first != second:
                raise WiringError(f"{where}: {words[0]} joins {words[1]} to {words[2]}, another net")
            resistors[wanted[first]].append((words[1], words[2], _ohms(words[3], where)))
        elif kind in "xm":
            for node in _pins(words):
                pins[node] = pins.get(node, 0) + 1
    return {net: _effective(path, net, resistors[net], pins) for net in nets}


def _effective(path, net, resistors, pins):
    if not resistors:
        raise WiringError(f"{path}: no extracted resistors on {net}; extract with rc parasitics")
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)})
    roots = [node for node in nodes if node.upper() == net.upper()]
    if not roots:
        raise WiringError(f"{path}: {net} has resistors but no node named {net} to measure from")
    weights = np.array([pins.get(node, 0) for node in nodes], dtype=float)
    if not weights.sum():
        raise WiringError(f"{path}: no device pin on the resistors of {net}")
    index = {node: number for number, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for first, second, ohms in resistors:
        a, b = index[first], index[second]
        laplacian[a, a] += 1 / ohms
        laplacian[b, b] += 1 / ohms
        laplacian[a, b] -= 1 / ohms
        laplacian[b, a] -= 1 / ohms

    reached, frontier = {roots[0]}, [roots[0]]
    while frontier:
        node = frontier.pop()
        for first, second, _ in resistors:
            for near, far in ((first, second), (second, first)):
                if near == node and far not in reached:
                    reached.add(far)
                    frontier.append(far)
    if len(reached) < len(nodes):
        stray = sorted(set(nodes) - reached)[0]
        raise WiringError(f"{path}: {stray} of {net} is not joined to {roots[0]} by its resistors")

    # the root is held at zero, so the pins' voltages are the inverse of the rest of the network times their shares
    rest = [number for number, node in enumerate(nodes) if node != roots[0]]
    shares = weights[rest] / weights.sum()
    voltages = np.linalg.solve(laplacian[np.ix_(rest, rest)], shares)
    return float(shares @ voltages)
