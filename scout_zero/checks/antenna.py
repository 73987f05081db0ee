"""The kit's antenna deck on each generated GDS, with its violations counted per rule."""

import argparse
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

GDS_FOLDER = Path("build/gds")
RUNS = Path("build/antenna")
RUNNER = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")

# Rules of the kit's rule_decks/antenna.drc, in the order it writes them
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = (
    "Ant.a",
    "Ant.c",
    *(f"Ant.{kind}_{metal}" for metal in METALS for kind in "be"),
    *(f"Ant.{kind}_{via}" for via in VIAS for kind in "df"),
    "Ant.g",
    "Ant.h",
    "Ant.i",
)


class AntennaError(RuntimeError):
    pass


# KIT RUNNER

def command(gds, cell, folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    runner = Path(root, RUNNER)
    if not runner.is_file():
        raise AntennaError(f"{runner} does not exist; PDK_ROOT must hold ihp-sg13g2")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise AntennaError("PYTHON_EXE is not set; it must name a python that has the klayout module")
    if shutil.which(python) is None:
        raise AntennaError(f"PYTHON_EXE names {python}, which is not a program")
    if shutil.which("klayout") is None:
        raise AntennaError("klayout is not on PATH")

    # The runner hands --density_thr to KLayout as its thread count for every deck, this one included.
    # One thread keeps the run the same on any machine.
    return [python, str(runner), f"--path={gds}", f"--topcell={cell}", "--antenna_only", "--mp=1", "--density_thr=1",
            f"--run_dir={folder}"]


def reason(done):
    lines = [line.strip() for line in (done.stderr + "\n" + done.stdout).splitlines() if line.strip()]
    kit_errors = [line for line in lines if line.startswith("ERROR")]
    python_errors = [line.strip() for line in done.stderr.splitlines() if "Error" in line]
    if kit_errors:
        return kit_errors[0]
    if python_errors:
        return python_errors[-1]
    return lines[-1] if lines else "no output"


def run(gds, runs=RUNS):
    """The report and its counts per rule from one run of the kit's antenna deck on gds, in its own folder under runs."""
    gds = Path(gds)
    cell = gds.stem
    if not gds.is_file():
        raise AntennaError(f"{gds}: no such GDS; run make layout first")

    # Clear the folder first, so that a run which writes nothing cannot pass on an earlier report.
    folder = (Path(runs) / cell).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    argv = command(gds.resolve(), cell, folder)
    done = subprocess.run(argv, capture_output=True, text=True)
    (folder / "runner.out").write_text(done.stdout + done.stderr)
    report = folder / f"{cell}_{cell}_antenna.lyrdb"
    if "Traceback" in done.stderr:
        raise AntennaError(f"the kit's runner crashed: {reason(done)}")
    if done.returncode != 0 and not report.is_file():
        raise AntennaError(f"the kit's runner exited {done.returncode} and wrote no report: {reason(done)}")
    counts = read_report(report, cell)

    # The runner exits 1 on violations, so only a non-zero exit over a clean report is a fault of the run.
    if done.returncode != 0 and not any(counts.values()):
        raise AntennaError(f"the kit's runner exited {done.returncode} over a clean report: {reason(done)}")
    return report, counts


# REPORT

def category_name(text):
    # KLayout quotes a category name that holds a dot, as in 'Ant.b_Metal1'.
    name = (text or "").strip()
    if len(name) >= 2 and name[0] == name[-1] == "'":
        name = name[1:-1]
    return name


def read_report(path, cell):
    """Violations per rule in a KLayout report database, every rule of the antenna deck present."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"{path}: the kit's runner wrote no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: not a report database ({error})") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path}: the root element is <{root.tag}>, not <report-database>")

    # Sections
    sections = {name: root.find(name) for name in ("top-cell", "categories", "cells", "items")}
    missing = [name for name, section in sections.items() if section is None]
    if missing:
        raise AntennaError(f"{path}: no <{'>, <'.join(missing)}> section")
    top = (sections["top-cell"].text or "").strip()
    if top != cell:
        raise AntennaError(f"{path}: the report is for top cell {top or 'none'}, not {cell}")

    # Rules
    counts = {}
    for category in sections["categories"]:
        name = category_name(category.findtext("name"))
        if category.tag != "category" or not name:
            raise AntennaError(f"{path}: a <{category.tag}> in <categories> has no rule name")
        counts[name] = 0
    absent = [rule for rule in RULES if rule not in counts]
    if absent:
        raise AntennaError(f"{path}: no category for {', '.join(absent)}; the deck did not run to its end")

    # Deep mode writes a marker once, in the cell that holds it, so a cell placed twice still counts once.
    for number, item in enumerate(sections["items"], 1):
        name = category_name(item.findtext("category"))
        if item.tag != "item" or name not in counts:
            raise AntennaError(f"{path}: item {number} names no rule of the report ({name or 'none'})")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise AntennaError(f"{path}: item {number} has multiplicity {multiplicity!r}")
        counts[name] += int(multiplicity)
    return counts


def summary(cell, counts, seconds=None):
    """Lines for the log, one a rule and one for the cell, and whether the cell is clean."""
    width = max(len(rule) for rule in counts)
    lines = [f"{cell}  {rule:<{width}}  {count}" for rule, count in counts.items()]
    total = sum(counts.values())
    broken = [rule for rule, count in counts.items() if count]
    took = f", {seconds:.1f} s" if seconds is not None else ""
    if broken:
        lines.append(f"{cell}: FAIL, antenna violations {total} in {len(broken)} of {len(counts)} rules ({', '.join(broken)}){took}")
    else:
        lines.append(f"{cell}: clean, antenna violations 0 in {len(counts)} rules{took}")
    return lines, not broken


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scout_zero.checks.antenna",
                                     description="Run the kit's antenna deck on each GDS and count its violations per rule.")
    parser.add_argument("gds", nargs="*", type=Path, metavar="GDS", help=f"layout to check, its cell named by the file (default: every {GDS_FOLDER}/*.gds)")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder for one run folder per cell")
    args = parser.parse_args(argv)

    paths = args.gds or sorted(GDS_FOLDER.glob("*.gds"))
    if not paths:
        print(f"antenna: no GDS in {GDS_FOLDER}; run make layout first", file=sys.stderr)
        return 1

    status = 0
    for path in paths:
        cell = Path(path).stem
        started = time.monotonic()
        try:
            _, counts = run(path, args.runs)
        except AntennaError as error:
            print(f"{cell}: FAIL, not checked: {' '.join(str(error).split())}", file=sys.stderr)
            status = 1
            continue
        lines, clean = summary(cell, counts, time.monotonic() - started)
        print("\n".join(lines), flush=True)
        if not clean:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
