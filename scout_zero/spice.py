"""Batch ngspice runs through spicelib, one folder and one thread a run."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

# The kit's models rely on ngspice's own semantics, so spicelib's default
# compatibility switch (ngbehavior=kiltpsa) is turned off.
NGspiceSimulator.set_compatibility_mode(None)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
FAILED = re.compile(r"(?im)^\s*meas\w*\s+\w+\s+(\w+)\s.*\bfailed!?\s*$|^Error: measure\s+(\w+)")
ERROR = re.compile(r"(?m)^(?:Error|ERROR)\b.*$")
CAUSE = re.compile(r"(?i)\b(error|undefined|unknown|cannot|could not)\b")

CORNERS = {
    "process": {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"},
    "res": {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"},
    "cap": {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"},
}


class SpiceError(RuntimeError):
    pass


@dataclass
class Result:
    values: dict = field(default_factory=dict)
    log: str = ""

    def figure(self, name):
        """The last value printed under a name; a missing or garbled one is an error."""
        found = self.values.get(name.lower())
        if not found:
            raise SpiceError(f"ngspice printed no figure {name}")
        if not all(math.isfinite(value) for value in found):
            raise SpiceError(f"ngspice printed {name} as a value that does not parse")
        return found[-1]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SpiceError(f"no ihp-sg13g2 under PDK_ROOT ({root})")
    return kit


def kit_models(process="tt", res="typ", cap="typ"):
    """.lib lines of one corner of the 1.2 V devices, rppd and cap_cmim."""
    lines = []
    for kind, value in (("process", process), ("res", res), ("cap", cap)):
        if value not in CORNERS[kind]:
            raise SpiceError(f"unknown {kind} corner {value!r}")
    lines.append(f".lib cornerMOSlv.lib {CORNERS['process'][process]}")
    lines.append(f".lib cornerRES.lib {CORNERS['res'][res]}")
    lines.append(f".lib cornerCAP.lib {CORNERS['cap'][cap]}")
    return "\n".join(lines)


def prepare(folder):
    """A run folder with the kit's .spiceinit, held to one thread."""
    # spicelib runs ngspice inside the folder, so a relative path would be taken twice
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_root()
    # The kit's .spiceinit names its files through $PDK_ROOT/$PDK, so the
    # copy gets the kit's own path and needs no PDK in the environment.
    init = (kit / "libs.tech/ngspice/.spiceinit").read_text().replace("$PDK_ROOT/$PDK", str(kit))
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return folder


def parse(text):
    """{name: [values]} of every 'name = number' line; a failed measure reads nan."""
    found = {}
    for match in FAILED.finditer(text):
        found.setdefault((match[1] or match[2]).lower(), []).append(math.nan)
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        word = match[2].rstrip(",")
        number = float(word) if re.fullmatch(NUMBER, word) else math.nan
        found.setdefault(match[1].lower(), []).append(number)
    return found


def run(deck, folder, name="deck"):
    """Runs one deck in its own folder and returns what it printed."""
    folder = prepare(folder)
    netlist = folder / f"{name}.sp"
    netlist.write_text(deck if deck.endswith("\n") else deck + "\n")
    with open(folder / f"{name}.out", "w") as stdout:
        code = NGspiceSimulator.run(netlist, stdout=stdout, stderr=stdout, cwd=folder)
    log_path = folder / f"{name}.log"
    if not log_path.is_file():
        raise SpiceError(f"{netlist}: ngspice wrote no log (exit {code})")
    text = log_path.read_text(errors="replace") + (folder / f"{name}.out").read_text(errors="replace")
    if code != 0:
        reasons = [line.strip() for line in text.splitlines() if CAUSE.search(line)]
        raise SpiceError(f"{netlist}: ngspice exited {code}: {reasons[0] if reasons else 'no reason printed'}")
    errors = ERROR.findall(text)
    if errors:
        raise SpiceError(f"{netlist}: {errors[0].strip()}")
    failed = FAILED.search(text)
    if failed:
        raise SpiceError(f"{netlist}: the measure {failed[1] or failed[2]} failed")
    return Result(parse(text), text)


INCLUDE = re.compile(r"""(?i)^\s*\.inc\w*\s+['"]?([^'"\s]+)""")


def read_deck(path, parents=()):
    """The deck's lines with its own .include files read in from beside it, less .end."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such {'include' if parents else 'bench'}")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            other = path.parent / match[1]
            if other in parents or other == path:
                raise SpiceError(f"{path}: {match[1]} includes itself")
            lines += read_deck(other, (*parents, path))
        elif line.strip().lower() != ".end":
            lines.append(line)
    return lines


def bench(deck_path, cells, folder, params=None, process="tt", res="typ", cap="typ", temp=27):
    """A bench deck composed as the sign-off command composes it: cells first, corner parameters last."""
    deck_path = Path(deck_path)
    lines = read_deck(deck_path)
    params = {"vdd": 1.2, **(params or {})}
    body = [
        lines[0],
        kit_models(process, res, cap),
        cells,
        *lines[1:],
        f".temp {temp}",
        *(f".param {key}={value}" for key, value in params.items()),
    ]
    return run("\n".join(body), folder, deck_path.stem)
