"""gm/ID tables of the kit's 1.2 V MOS devices and their lookups."""

import math
import os
import re
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import spice

KIT = "ihp-sg13g2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (0, 27, 85)
LENGTHS = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0)
VDS = (0.05,) + tuple(round(0.1 * step, 3) for step in range(1, 13))
VSB = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75)
VGS_STEP = 0.0125
VGS_STOP = 1.2

FINGER_WIDTH = 2.0  # um
FINGERS = 10
BOLTZMANN = 1.380649e-23

# one column a PSP operating-point output, in the order stored; the last two
# are the overlaps of a one-finger device beside the ten-finger one
COLUMNS = ("id", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth", "vdss", "fug", "sid",
           "cgb", "cjs", "sfl", "cgsol1", "cgdol1")


def _trace(device, column):
    instance, name = ("xu", column[:-1]) if column.endswith("1") else ("xm", column)
    return f"@n.{instance}.n{device}[{'ids' if name == 'id' else name}]"
GRID = ("l", "vsb", "vds", "vgs")
MAGIC = "# scout-zero gm/ID table"


class TableError(ValueError):
    pass


# SWEEP
@dataclass(frozen=True)
class Grid:
    lengths: tuple = LENGTHS
    vsb: tuple = VSB
    vds: tuple = VDS
    vgs_step: float = VGS_STEP

    @property
    def vgs(self):
        steps = round(VGS_STOP / self.vgs_step)
        if not math.isclose(steps * self.vgs_step, VGS_STOP, rel_tol=1e-9):
            raise TableError(f"a VGS step of {self.vgs_step} V does not divide {VGS_STOP} V")
        return tuple(round(index * self.vgs_step, 6) for index in range(steps + 1))


def check_kit(kit):
    if kit != KIT:
        raise TableError(f"unknown kit {kit!r}: the tables are swept from {KIT} only")


def table_name(device, process, temp):
    return f"{device}_{process}_{temp}.tab"


def sweep_deck(device, process, temp, length, grid):
    """One ngspice deck: a 2 um x 10 finger device swept in VGS at every VSB and VDS of the grid."""
    sign = 1 if device == "sg13_lv_nmos" else -1
    lines = [
        f"* gm/ID sweep of {device}, {process}, {temp} C, L = {length} um",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
        f"xm d g 0 b {device} w={FINGER_WIDTH * FINGERS:g}u l={length:g}u ng={FINGERS}",
        f"xu d g 0 b {device} w={FINGER_WIDTH:g}u l={length:g}u ng=1",
        ".control",
        "save " + " ".join(_trace(device, column) for column in COLUMNS),
    ]
    stop = sign * VGS_STOP
    for bulk_index, vsb in enumerate(grid.vsb):
        for drain_index, vds in enumerate(grid.vds):
            lines += [
                f"alter vb dc={-sign * vsb:g}",
                f"alter vd dc={sign * vds:g}",
                f"dc vg 0 {stop:g} {sign * grid.vgs_step:g}",
                f"write s{bulk_index}_{drain_index}.raw",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def sweep_length(device, process, temp, length, grid, folder):
    """Runs one length and returns its block of rows, shaped (vsb, vds, vgs, column)."""
    folder = Path(folder)
    spice.run(sweep_deck(device, process, temp, length, grid), folder, "sweep")
    vgs = np.array(grid.vgs)
    block = np.empty((len(grid.vsb), len(grid.vds), len(vgs), len(COLUMNS)))
    for bulk_index in range(len(grid.vsb)):
        for drain_index in range(len(grid.vds)):
            raw = RawRead(str(folder / f"s{bulk_index}_{drain_index}.raw"), verbose=False)
            traces = {_bare(name): name for name in raw.get_trace_names()}
            if "v-sweep" not in traces:
                raise TableError(f"{folder}: the sweep wrote no VGS axis")
            scale = np.abs(np.real(raw.get_trace(traces["v-sweep"]).get_wave()))
            if len(scale) != len(vgs) or not np.allclose(scale, vgs, atol=1e-6):
                raise TableError(f"{folder}: the VGS sweep does not match the grid")
            for column, name in enumerate(COLUMNS):
                trace = _trace(device, name)
                if trace not in traces:
                    raise TableError(f"{folder}: the sweep wrote no {trace}")
                block[bulk_index, drain_index, :, column] = np.real(raw.get_trace(traces[trace]).get_wave())
    return block


def _bare(name):
    """A raw file's trace name without the v() or i() that ngspice wraps around some."""
    match = re.fullmatch(r"[vi]\((.*)\)", name.lower())
    return match[1] if match else name.lower()


def _sweep_job(arguments):
    device, process, temp, length, grid, folder = arguments
    started = time.monotonic()
    block = sweep_length(device, process, temp, length, grid, folder)
    return device, process, temp, length, block, time.monotonic() - started


def command_line(devices, processes, temperatures, grid):
    """The scout-zero tables call that makes these files, for their header."""
    words = ["scout-zero tables"]
    words += [f"--device {device}" for device in devices]
    words += [f"--process {process}" for process in processes]
    words += [f"--temp {temp}" for temp in temperatures]
    words += [f"--length {length:g}" for length in grid.lengths]
    words.append("--vds " + ",".join(f"{value:g}" for value in grid.vds))
    words.append("--vsb " + ",".join(f"{value:g}" for value in grid.vsb))
    words.append(f"--vgs-step {grid.vgs_step:g}")
    return " ".join(words)


def write_table(path, device, process, temp, grid, blocks, command):
    """Writes one table file whole, or nothing."""
    path = Path(path)
    header = [
        MAGIC,
        f"# generated by: {command}",
        f"# raw PSP operating-point values of one device of {FINGERS} fingers; do not edit",
        f"# kit {KIT}",
        f"# device {device}",
        f"# process {process}",
        f"# temp {temp}",
        f"# finger_width {FINGER_WIDTH:g}",
        f"# fingers {FINGERS}",
        "# l " + " ".join(f"{value:g}" for value in grid.lengths),
        "# vsb " + " ".join(f"{value:g}" for value in grid.vsb),
        "# vds " + " ".join(f"{value:g}" for value in grid.vds),
        "# vgs " + " ".join(f"{value:g}" for value in grid.vgs),
        "# columns " + " ".join(GRID + COLUMNS),
    ]
    rows = []
    for length in grid.lengths:
        block = blocks[length]
        for bulk_index, vsb in enumerate(grid.vsb):
            for drain_index, vds in enumerate(grid.vds):
                for gate_index, vgs in enumerate(grid.vgs):
                    values = " ".join(f"{value:.6e}" for value in block[bulk_index, drain_index, gate_index])
                    rows.append(f"{length:g} {vsb:g} {vds:g} {vgs:g} {values}")
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part")
    partial.write_text("\n".join(header + [f"# rows {len(rows)}"] + rows) + "\n")
    partial.replace(path)
    return path


def build(out="build/tables", devices=DEVICES, processes=PROCESSES, temperatures=TEMPERATURES,
          grid=Grid(), jobs=None, kit=KIT, progress=print, work="build/tables/runs"):
    """Sweeps every device, process and temperature, one ngspice run a worker and length."""
    check_kit(kit)
    spice.kit_root()
    for device in devices:
        if device not in DEVICES:
            raise TableError(f"unknown device {device!r}")
    for process in processes:
        if process not in PROCESSES:
            raise TableError(f"unknown process corner {process!r}")
    grid.vgs
    out = Path(out)
    work = Path(work)
    command = command_line(devices, processes, temperatures, grid)
    jobs = jobs or len(os.sched_getaffinity(0))
    tasks = [
        (device, process, temp, length, grid, work / f"{device}_{process}_{temp}_{length:g}")
        for device in devices for process in processes for temp in temperatures for length in grid.lengths
    ]
    blocks, written = {}, []
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(_sweep_job, task) for task in tasks]
        for done, future in enumerate(as_completed(futures), 1):
            device, process, temp, length, block, seconds = future.result()
            progress(f"tables: {done}/{len(tasks)} {device} {process} {temp} C L = {length:g} um ({seconds:.1f} s)")
            key = (device, process, temp)
            blocks.setdefault(key, {})[length] = block
            if len(blocks[key]) == len(grid.lengths):
                written.append(write_table(out / table_name(*key), *key, grid, blocks.pop(key), command))
    progress(f"tables: {len(written)} files in {out} after {time.monotonic() - started:.0f} s on {jobs} workers")
    return written


# READING
class Table:
    """One device at one process and temperature, arrays shaped (l, vsb, vds, vgs)."""

    def __init__(self, path):
        path = Path(path)
        self.path = path
        if not path.is_file():
            raise TableError(f"{path}: no such table")
        header, rows = {}, []
        with open(path) as handle:
            first = handle.readline().rstrip("\n")
            if first != MAGIC:
                raise TableError(f"{path}: not a scout-zero gm/ID table")
            for line in handle:
                if line.startswith("# "):
                    key, _, value = line[2:].rstrip("\n").partition(" ")
                    header[key] = value
                elif line.strip():
                    rows.append(line)
        for key in ("kit", "device", "process", "temp", "finger_width", "fingers", "l", "vsb", "vds", "vgs", "columns", "rows"):
            if key not in header:
                raise TableError(f"{path}: the header lacks {key}")
        check_kit(header["kit"])
        self.device = header["device"]
        self.process = header["process"]
        try:
            self.temp = float(header["temp"])
            self.width = float(header["finger_width"]) * int(header["fingers"])
            axes = {name: np.array([float(word) for word in header[name].split()]) for name in GRID}
            count = int(header["rows"])
        except ValueError as error:
            raise TableError(f"{path}: a garbled header ({error})") from None
        if header["columns"].split() != list(GRID + COLUMNS):
            raise TableError(f"{path}: unexpected columns")
        shape = tuple(len(axes[name]) for name in GRID)
        if count != len(rows) or count != math.prod(shape):
            raise TableError(f"{path}: {len(rows)} rows where the header's grid holds {math.prod(shape)}")
        try:
            data = np.loadtxt(rows, ndmin=2)
        except ValueError:
            raise TableError(f"{path}: a row that does not parse") from None
        if data.ndim != 2 or data.shape[1] != len(GRID) + len(COLUMNS):
            raise TableError(f"{path}: a row with the wrong number of columns")
        if not np.all(np.isfinite(data)):
            raise TableError(f"{path}: a value that is not finite")
        mesh = np.meshgrid(*(axes[name] for name in GRID), indexing="ij")
        for index, name in enumerate(GRID):
            if not np.allclose(data[:, index], mesh[index].ravel(), atol=1e-9):
                raise TableError(f"{path}: the {name} column does not follow the header's grid")
        for name in ("l", "vsb", "vds", "vgs"):
            if len(axes[name]) > 1 and not np.all(np.diff(axes[name]) > 0):
                raise TableError(f"{path}: the {name} axis is not increasing")
        self.axes = axes
        self.curves = {}
        self.values = {name: data[:, len(GRID) + index].reshape(shape) for index, name in enumerate(COLUMNS)}


# LOOKUP
@dataclass(frozen=True)
class Point:
    """A device at one bias; per-width figures per um, currents in A, capacitances in F.

    The per-width capacitances are those of a wide device of 2 um fingers; a
    sized device adds cgs_end and cgd_end once.
    """

    device: str
    process: str
    temp: float
    l: float
    vds: float
    vsb: float
    gm_id: float
    vgs: float
    id_w: float
    gm_gds: float
    ft: float
    cgg_w: float
    cgs_w: float
    cgd_w: float
    cdd_w: float
    cgb_w: float
    cdb_w: float
    csb_w: float
    sfl_w: float
    cgs_end: float
    cgd_end: float
    gmb_gm: float
    gamma: float
    vth: float
    vdss: float
    w: float = math.nan

    @property
    def id(self):
        return self.id_w * self.w

    @property
    def gm(self):
        return self.gm_id * self.id

    @property
    def gmb(self):
        return self.gmb_gm * self.gm

    @property
    def gds(self):
        return self.gm / self.gm_gds

    @property
    def cgg(self):
        return self.cgg_w * self.w + self.cgs_end + self.cgd_end

    @property
    def cgs(self):
        return self.cgs_w * self.w + self.cgs_end

    @property
    def cgd(self):
        return self.cgd_w * self.w + self.cgd_end

    @property
    def cdd(self):
        return self.cdd_w * self.w + self.cgd_end

    @property
    def cgb(self):
        return self.cgb_w * self.w

    @property
    def cdb(self):
        return self.cdb_w * self.w

    @property
    def csb(self):
        return self.csb_w * self.w

    @property
    def sfl(self):
        """Flicker noise of the drain current at 1 Hz, A^2/Hz; it falls as 1/f."""
        return self.sfl_w * self.w

    @property
    def sid(self):
        return 4 * BOLTZMANN * (self.temp + 273.15) * self.gamma * self.gm

    def sized(self, w):
        if not w > 0:
            raise TableError(f"width {w} um must be above zero")
        return replace(self, w=float(w))


def _bracket(axis, value, name, unit):
    """Indices and weights of the two grid points around a value; outside the grid is an error."""
    low, high = axis[0], axis[-1]
    if not (low - 1e-9 <= value <= high + 1e-9):
        raise TableError(f"{name} = {value:g} {unit} is outside the swept range {low:g} to {high:g} {unit}")
    upper = int(np.searchsorted(axis, value - 1e-9))
    if upper < len(axis) and abs(axis[upper] - value) <= 1e-9:
        return ((upper, 1.0),)
    lower = upper - 1
    fraction = (value - axis[lower]) / (axis[upper] - axis[lower])
    return ((lower, 1.0 - fraction), (upper, fraction))


def _curve(table, index):
    """Quantities along VGS at one grid point, reduced to the branch above the gm/ID peak."""
    values = {name: table.values[name][index] for name in COLUMNS}
    current = values["id"]
    gm_id = values["gm"] / np.where(current > 0, current, np.nan)
    peak = int(np.nanargmax(gm_id))
    branch = slice(peak, len(current))
    curve = {name: values[name][branch] for name in COLUMNS}
    curve["vgs"] = table.axes["vgs"][branch]
    curve["gm_id"] = gm_id[branch]
    curve["log_id"] = np.log(np.maximum(curve["id"], 1e-300))
    curve["id_monotonic"] = bool(np.all(np.diff(curve["log_id"]) > 0))
    curve["gm_id_monotonic"] = bool(np.all(np.diff(curve["gm_id"][::-1]) > 0))
    return curve


def _at(curve, key, target, name, unit, full=True):
    """The quantities where the curve's key reaches a target, interpolated in VGS; with full False, VGS alone."""
    increasing = key == "id"
    ordered = curve["log_id"] if increasing else curve["gm_id"][::-1]
    if not curve[f"{key}_monotonic"]:
        raise TableError(f"{key} is not monotonic along VGS at this bias")
    wanted = math.log(target) if increasing else target
    if not (ordered[0] <= wanted <= ordered[-1]):
        low, high = (math.exp(ordered[0]), math.exp(ordered[-1])) if increasing else (ordered[0], ordered[-1])
        raise TableError(f"{name} = {target:g} {unit} is outside the swept range {low:g} to {high:g} {unit}")
    vgs = curve["vgs"] if increasing else curve["vgs"][::-1]
    gate = float(np.interp(wanted, ordered, vgs))
    found = {"vgs": gate}
    if not full:
        return found
    for column in COLUMNS + ("gm_id",):
        series = curve[column]
        if column in ("id", "sid", "fug", "sfl"):
            found[column] = float(np.exp(np.interp(gate, curve["vgs"], np.log(np.maximum(series, 1e-300)))))
        else:
            found[column] = float(np.interp(gate, curve["vgs"], series))
    # gm from gm/ID keeps a lookup by current and one by gm/ID the inverse of each other
    found["gm"] = found["gm_id"] * found["id"]
    return found


class Tables:
    """Every table file in one folder, read on first use."""

    def __init__(self, folder="build/tables", kit=KIT):
        check_kit(kit)
        self.folder = Path(folder)
        self._read = {}

    def table(self, device, process, temp):
        if device not in DEVICES:
            raise TableError(f"unknown device {device!r}")
        if process not in PROCESSES:
            raise TableError(f"process corner {process!r} was not swept ({', '.join(PROCESSES)})")
        if temp not in TEMPERATURES:
            raise TableError(f"temperature {temp:g} C was not swept ({', '.join(f'{value:g}' for value in TEMPERATURES)} C)")
        key = (device, process, temp)
        if key not in self._read:
            self._read[key] = Table(self.folder / table_name(device, process, int(temp)))
        return self._read[key]

    def lookup(self, device, process, temp, l, vds, vsb=0.0, gm_id=None, w=None, id=None, full=True):
        """A device's figures at a gm/ID, or at a width (um) and drain current (A); with full False, its VGS alone."""
        if (gm_id is None) == (id is None):
            raise TableError("give either a gm/ID or a width and a drain current")
        if id is not None and (w is None or not w > 0 or not id > 0):
            raise TableError("a width and a drain current must both be above zero")
        if gm_id is not None and not gm_id > 0:
            raise TableError(f"gm/ID = {gm_id} must be above zero")
        table = self.table(device, process, temp)
        weights = [
            _bracket(table.axes["l"], l, "L", "um"),
            _bracket(table.axes["vsb"], vsb, "VSB", "V"),
            _bracket(table.axes["vds"], vds, "VDS", "V"),
        ]
        total = {}
        for length_index, length_weight in weights[0]:
            for bulk_index, bulk_weight in weights[1]:
                for drain_index, drain_weight in weights[2]:
                    index = (length_index, bulk_index, drain_index)
                    curve = table.curves.get(index)
                    if curve is None:
                        curve = table.curves[index] = _curve(table, index)
                    if gm_id is not None:
                        found = _at(curve, "gm_id", gm_id, "gm/ID", "1/V", full)
                    else:
                        found = _at(curve, "id", id / w * table.width, "ID/W", "A/um", full)
                    weight = length_weight * bulk_weight * drain_weight
                    for key, value in found.items():
                        total[key] = total.get(key, 0.0) + weight * value
        if not full:
            return total["vgs"]
        width = table.width
        current, gm = total["id"], total["gm"]
        # PSP's cgs and cgd leave out the overlaps, which it gives as cgsol and cgdol.
        # An overlap grows by a part per finger plus a part per device (about
        # 0.4 fF a side), so both are fitted from the ten- and one-finger devices.
        # The junction cjd is that of an even finger count.
        source_finger = (total["cgsol"] - total["cgsol1"]) / (FINGERS - 1)
        drain_finger = (total["cgdol"] - total["cgdol1"]) / (FINGERS - 1)
        cgg = total["cgg"] + (source_finger + drain_finger) * FINGERS
        point = Point(
            device=device, process=process, temp=float(temp), l=l, vds=vds, vsb=vsb,
            gm_id=gm / current,
            vgs=total["vgs"],
            id_w=current / width,
            gm_gds=gm / total["gds"],
            ft=gm / (2 * math.pi * cgg),
            cgg_w=cgg / width,
            cgs_w=(total["cgs"] + source_finger * FINGERS) / width,
            cgd_w=(total["cgd"] + drain_finger * FINGERS) / width,
            cdd_w=(total["cdd"] + drain_finger * FINGERS + total["cjd"]) / width,
            cgb_w=total["cgb"] / width,
            cdb_w=total["cjd"] / width,
            csb_w=total["cjs"] / width,
            sfl_w=total["sfl"] / width,
            cgs_end=total["cgsol1"] - source_finger,
            cgd_end=total["cgdol1"] - drain_finger,
            gmb_gm=total["gmb"] / gm,
            gamma=total["sid"] / (4 * BOLTZMANN * (float(temp) + 273.15) * gm),
            vth=total["vth"],
            vdss=total["vdss"],
        )
        return point.sized(w) if w is not None else point

    def drain_current(self, device, process, temp, l, vds, vsb, vgs, w):
        """ID in A of a device of width w um at a gate-source voltage, interpolated in log ID along VGS."""
        table = self.table(device, process, temp)
        axis = table.axes["vgs"]
        if not axis[0] <= vgs <= axis[-1]:
            raise TableError(f"VGS = {vgs:g} V is outside the swept range {axis[0]:g} to {axis[-1]:g} V")
        weights = [
            _bracket(table.axes["l"], l, "L", "um"),
            _bracket(table.axes["vsb"], vsb, "VSB", "V"),
            _bracket(table.axes["vds"], vds, "VDS", "V"),
        ]
        total = 0.0
        for length_index, length_weight in weights[0]:
            for bulk_index, bulk_weight in weights[1]:
                for drain_index, drain_weight in weights[2]:
                    current = table.values["id"][length_index, bulk_index, drain_index]
                    total += length_weight * bulk_weight * drain_weight * np.interp(vgs, axis, np.log(np.maximum(current, 1e-300)))
        return float(np.exp(total)) * w / table.width

    def across(self, corners, pick, quantity, **bias):
        """The corner whose figure is least or greatest, with its point."""
        points = [((process, temp), self.lookup(process=process, temp=temp, **bias)) for process, temp in corners]
        return extreme(points, quantity, pick)


def choose(items, value_of, pick, error=TableError, finite=True):
    """The item whose value is least or greatest; the first such on a tie."""
    if pick not in ("least", "greatest"):
        raise error(f"pick must be least or greatest, not {pick!r}")
    if not items:
        raise error("no points to pick from")
    sign = 1 if pick == "least" else -1
    best = None
    for item in items:
        value = value_of(item)
        if finite and not math.isfinite(value):
            raise error(f"a value to pick from is not finite ({value})")
        if best is None or sign * value < sign * best[1]:
            best = (item, value)
    return best[0]


def extreme(points, quantity, pick):
    """The (label, point) whose quantity is least or greatest; the first such on a tie."""
    return choose(points, lambda entry: getattr(entry[1], quantity), pick)
