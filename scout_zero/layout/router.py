import math
from collections import defaultdict

from laygo2.object.physical import Rect

from .technology import PITCH, WIRE

BLOCKING = 40  # pitches of detour worth sparing a pin's only landing place
SPARE = 8  # a strap column may cross only the landings of pins with at least this many places
OVERLAP = 0.5  # pitches of wire worth one landing place of another net under a strap trunk


class RoutingError(RuntimeError):
    pass


class Router:
    """Trunk routing on the grid: each pin drops a Metal3 column to one Metal4 trunk per net.

    Metal2 stays inside the unit cells, so a column or trunk can cross any unit. Two segments of different
    nets never share a grid line where they overlap, which keeps every space at or above one pitch less a wire.
    """

    def __init__(self, design, grids):
        self.design = design
        self.grids = grids
        self.columns = defaultdict(list)  # Metal3: x line -> [(low, high, net)]
        self.rows = defaultdict(list)  # Metal4: y line -> [(low, high, net)]
        self.covered = []  # boxes in lines where a trunk runs under a MIM plate
        self.trunks = {}
        self.lengths = {}  # grid pitches of Metal3 and Metal4
        self.landings = defaultdict(dict)  # (y line, x line): {net with a pin there: cost of crossing it}

    # OCCUPANCY

    def reserve(self, box, net):
        """Keep the lines of a Metal4 shape that a unit cell already holds."""
        (x0, y0), (x1, y1) = box
        for line in range(math.floor(y0 / PITCH), math.ceil(y1 / PITCH) + 1):
            if abs(line * PITCH - (y0 + y1) / 2) < (y1 - y0) / 2 + WIRE:
                self.rows[line].append((math.floor(x0 / PITCH), math.ceil(x1 / PITCH), net))

    def cover(self, box):
        (x0, y0), (x1, y1) = box
        self.covered.append((x0 / PITCH, y0 / PITCH, x1 / PITCH, y1 / PITCH))

    @staticmethod
    def free(table, line, low, high, net):
        return all(other == net or high < start or low > end for start, end, other in table[line])

    # ACCESS

    @staticmethod
    def access(pin):
        """(layer, [(y line, x line)] where a via lands wholly on the pin)."""
        layer, ((x0, y0), (x1, y1)) = pin
        points = [(line, column) for line in range(math.ceil((y0 + WIRE // 2) / PITCH), math.floor((y1 - WIRE // 2) / PITCH) + 1)
                  for column in range(math.ceil((x0 + WIRE // 2) / PITCH), math.floor((x1 - WIRE // 2) / PITCH) + 1)]
        if not points:
            raise RoutingError(f"a {layer} pin from ({x0 / 1000:g}, {y0 / 1000:g}) to ({x1 / 1000:g}, {y1 / 1000:g}) um holds no grid point")
        return layer, points

    def _under_plate(self, line, low, high):
        return sum(max(0, min(high, x1) - max(low, x0)) for x0, y0, x1, y1 in self.covered if y0 <= line <= y1)

    def expect(self, pins):
        """Note every net's pins first, so that a column keeps off the landing places of pins still to be joined.

        Crossing a landing place costs more the fewer places its pin has, since a pin with one place is lost by one crossing.
        """
        for net, found in pins.items():
            for pin in found:
                points = self.access(pin)[1]
                for point in points:
                    self.landings[point][net] = max(self.landings[point].get(net, 0), BLOCKING / len(points))

    def _crossings(self, net, column, low, high):
        return sum(weight for line in range(low, high + 1) for other, weight in self.landings.get((line, column), {}).items() if other != net)

    def _rank(self, net, trunk, target, point):
        """Columns that cross no other net's pin come first, then the shortest."""
        line, column = point
        low, high = sorted((line, trunk))
        return self._crossings(net, column, low, high), abs(line - trunk) + abs(column - target), point

    def _attempt(self, net, pins, trunk, edge):
        centres = sorted(points[len(points) // 2][1] for _, points in pins)
        target = centres[len(centres) // 2]
        chosen = []
        for layer, points in pins:
            for line, column in sorted(points, key=lambda point: self._rank(net, trunk, target, point)):
                if line != trunk and self.free(self.columns, column, min(line, trunk), max(line, trunk), net):
                    chosen.append((layer, line, column))
                    break
            else:
                return None
        xs = [column for _, _, column in chosen] + ([edge] if edge is not None else [])
        low, high = min(xs), max(xs)
        if high == low:
            high += 1
        if not self.free(self.rows, trunk, low, high, net):
            return None
        crossings = sum(self._crossings(net, column, *sorted((line, trunk))) for _, line, column in chosen)
        cost = sum(abs(line - trunk) for _, line, _ in chosen) + (high - low) + 2 * self._under_plate(trunk, low, high) + crossings
        return cost, chosen, (low, high)

    def connect(self, net, pins, edge=None, reach=16, width=1, step=None, clear=0):
        """Join the pins [(layer, box in nm)] of one net; edge is an x line that the trunk must reach.

        With a step, the net is strapped instead (see strap).
        """
        if step is not None:
            return self.strap(net, pins, edge, reach, width, step, clear)
        pins = [self.access(pin) for pin in pins]
        lines = [line for _, points in pins for line, _ in points]
        best = None
        for trunk in range(min(lines) - reach, max(lines) + reach + 1):
            found = self._attempt(net, pins, trunk, edge)
            if found and (best is None or found[0] < best[0][0]):
                best = (found, trunk)
        if best is None:
            raise RoutingError(f"no trunk for net {net} within {reach} lines of its pins")
        (_, chosen, (low, high)), trunk = best

        # WIRES AND VIAS
        for layer, line, column in chosen:
            self.design.via(grid=self.grids["routing_23" if layer == "Metal2" else "routing_34"], mn=[column, line])
            self.design.route(grid=self.grids["routing_34"], mn=[[column, line], [column, trunk]])
            self.design.via(grid=self.grids["routing_34"], mn=[column, trunk])
            self.columns[column].append((*sorted((line, trunk)), net))
        self.design.route(grid=self.grids["routing_34"], mn=[[low, trunk], [high, trunk]])
        self.rows[trunk].append((low, high, net))
        self.trunks[net] = (trunk, low, high)
        self.lengths[net] = sum(abs(line - trunk) for _, line, _ in chosen) + high - low
        return trunk, low, high

    # STRAPS

    def _span(self, line, trunk, width):
        return min(line, trunk), max(line, trunk + width - 1)

    def _stackable(self, net, column, line, trunk, width):
        """A free column that is longer than its via pads, since a lone Metal3 pad falls below M3.d."""
        low, high = self._span(line, trunk, width)
        return high > low and self.free(self.columns, column, low, high, net)

    def _strap_columns(self, net, points, trunk, width, step):
        """Columns every step lines along a pin, each from the pin's line nearest the trunk across every trunk line."""
        top = trunk + width - 1
        line = min({line for line, _ in points}, key=lambda line: 0 if trunk <= line <= top else min(abs(line - trunk), abs(line - top)))
        taken = []
        for column in sorted(column for row, column in points if row == line):
            if taken and column - taken[-1] < step:
                continue
            if not self._stackable(net, column, line, trunk, width):
                continue
            low, high = self._span(line, trunk, width)
            crossed = [weight for row in range(low, high + 1) for other, weight in self.landings.get((row, column), {}).items() if other != net]
            if any(weight > BLOCKING / SPARE for weight in crossed):
                continue
            taken.append(column)
        return [(line, column) for column in taken]

    def _attempt_strap(self, net, pins, trunk, edge, width, step):
        top = trunk + width - 1
        chosen = []
        for layer, points in pins:
            found = self._strap_columns(net, points, trunk, width, step)
            if not found:
                centres = sorted(column for _, column in points)
                for line, column in sorted(points, key=lambda point: self._rank(net, trunk, centres[len(centres) // 2], point)):
                    if self._stackable(net, column, line, trunk, width):
                        found = [(line, column)]
                        break
                else:
                    return None
            chosen += [(layer, line, column) for line, column in found]
        xs = [column for _, _, column in chosen] + ([edge] if edge is not None else [])
        low, high = min(xs), max(xs)
        if high == low:
            high += 1
        if not all(self.free(self.rows, line, low, high, net) for line in range(trunk, top + 1)):
            return None
        rise = sum(0 if trunk <= line <= top else min(abs(line - trunk), abs(line - top)) for _, line, _ in chosen)
        crossings = sum(self._crossings(net, column, *self._span(line, trunk, width)) for _, line, column in chosen)
        plate = sum(self._under_plate(line, low, high) for line in range(trunk, top + 1))
        overlap = sum(1 for line in range(trunk, top + 1) for column in range(low, high + 1)
                      if any(other != net for other in self.landings.get((line, column), {})))
        cost = rise + width * (high - low) + 2 * plate + crossings + OVERLAP * overlap
        return cost, chosen, (low, high)

    def strap(self, net, pins, edge=None, reach=16, width=1, step=2, clear=0):
        """Join a net of low resistance: one Metal4 trunk width lines wide and a column every step lines along each pin.

        Each column crosses every line of the trunk with a via, and a pin on a trunk line gets a stacked Via2 and Via3, so
        the current spreads over many vias in parallel. The trunk is drawn solid across its lines. The clear lines on either
        side are kept from other trunks, which would otherwise couple to it along its whole length.
        """
        pins = [self.access(pin) for pin in pins]
        lines = [line for _, points in pins for line, _ in points]
        best = None
        for trunk in range(min(lines) - reach - width + 1, max(lines) + reach + 1):
            found = self._attempt_strap(net, pins, trunk, edge, width, step)
            if found and (best is None or found[0] < best[0][0]):
                best = (found, trunk)
        if best is None:
            raise RoutingError(f"no strap for net {net} within {reach} lines of its pins")
        (_, chosen, (low, high)), trunk = best
        top = trunk + width - 1

        # WIRES AND VIAS
        for layer, line, column in chosen:
            if layer == "Metal4" and trunk <= line <= top:
                continue
            self.design.via(grid=self.grids["routing_23" if layer == "Metal2" else "routing_34"], mn=[column, line])
            low_line, high_line = self._span(line, trunk, width)
            self.design.route(grid=self.grids["routing_34"], mn=[[column, low_line], [column, high_line]])
            for row in range(trunk, top + 1):
                self.design.via(grid=self.grids["routing_34"], mn=[column, row])
            self.columns[column].append((low_line, high_line, net))
        half = WIRE // 2
        self.design.append(Rect(xy=[[low * PITCH - half, trunk * PITCH - half], [high * PITCH + half, top * PITCH + half]],
                                layer=["Metal4", "drawing"], netname=net))
        for row in range(trunk - clear, top + clear + 1):
            self.rows[row].append((low, high, net))
        self.trunks[net] = (trunk, low, high)
        self.lengths[net] = sum(abs(line - trunk) for _, line, _ in chosen) + width * (high - low)
        return trunk, low, high

    def label(self, net, end="low"):
        """A pin shape and text on the net's trunk, one pitch long, at one end."""
        trunk, low, high = self.trunks[net]
        start = low if end == "low" else high - 1
        self.design.pin(name=net, grid=self.grids["routing_34"], mn=[[start, trunk], [start + 1, trunk]], netname=net)
