"""Reading ngspice wrdata files, and the command line shared by the bench scripts."""

import argparse
import collections
import csv
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

Value = collections.namedtuple("Value", "row corner point sample value")


class MeasureError(Exception):
    pass


def read_rows(path, width, ordered=True):
    """Rows of floats from wrdata output, each exactly width numbers, the first column not decreasing."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {width}")
        if any(math.isnan(word) for word in words):
            raise MeasureError(f"{path}:{number}: nan")
        if ordered and rows and words[0] < rows[-1][0]:
            raise MeasureError(f"{path}:{number}: the first column runs backwards")
        rows.append(words)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return rows


def read_trace(path, stop):
    """(time, value) pairs from wrdata output of one signal, which must reach stop."""
    samples = [(time, value) for time, value in read_rows(path, 2)]
    if samples[-1][0] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the run stops before {stop * 1e6:g} us")
    return samples


def read_values(path):
    """The rows' values that signoff sim leaves in spec/values.csv, each with its corner, its
    parameter point (a dictionary of the words NAME=VALUE of its place) and its sample or None."""
    values = []
    with open(path, newline="") as handle:
        for number, line in enumerate(csv.DictReader(handle), 2):
            try:
                corner, *words = line["where"].split()
                sample = None
                if "sample" in words:
                    index = words.index("sample")
                    sample = int(words[index + 1])
                    del words[index:index + 2]
                point = dict(word.split("=", 1) for word in words)
                value = float(line["value"])
            except (KeyError, TypeError, ValueError, AttributeError, IndexError):
                raise MeasureError(f"{path}:{number}: not a row value: {line}") from None
            if math.isnan(value):
                raise MeasureError(f"{path}:{number}: nan")
            values.append(Value(line["row"], corner, point, sample, value))
    return values


def circuit_revision(folders=("cells", "benches")):
    """The last commit that changed the folders, and whether the tree differs from it there."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasureError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("log", "-1", "--format=%h", "--", *folders)
    changed = git("status", "--porcelain", "--", *folders)
    return commit + (f", with uncommitted changes to {', '.join(folders)}" if changed else "")


def extracted_header(cell):
    """The line that Magic's extraction of a drawn leaf starts with in a deck."""
    return f"* {cell}, extracted by Magic"


EXTRACTED = extracted_header("core")


def drawn(config=ROOT / "signoff" / "ldo.toml"):
    """The leaves that a configuration lists with a layout, in its order."""
    data = tomllib.loads(Path(config).read_text())
    cells = [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    if not cells:
        raise MeasureError(f"{config}: no drawn leaf")
    return cells


def leaf_kinds(run, cells):
    """{cell: 'extracted' or 'schematic'}, the same for every deck of a run that defines the cell."""
    kinds = {cell: set() for cell in cells}
    for deck in sorted(Path(run, "spec").glob("*/*/cells.spice")):
        text = deck.read_text()
        for cell in cells:
            if f".subckt {cell} " in text:
                kinds[cell].add("extracted" if extracted_header(cell) in text else "schematic")
    found = {}
    for cell, kind in kinds.items():
        if not kind:
            raise MeasureError(f"{run}: no deck with the {cell}")
        if len(kind) > 1:
            raise MeasureError(f"{run}: decks with both a schematic and an extracted {cell}")
        found[cell] = kind.pop()
    return found


def included(config):
    """The parsed files that a parsed configuration includes (one name or a list), from the project's root."""
    names = config.get("include", [])
    return [tomllib.loads((ROOT / name).read_text()) for name in ([names] if isinstance(names, str) else names)]


def bound_text(row):
    """A row's bounds in words, such as 'at least 45 deg'."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    if row.get("min") is not None and row.get("max") is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row.get("min") is not None:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def within(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def report_parser(description):
    """Command line of the scripts that write a record from a configuration and its values.csv."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("config", type=Path)
    parser.add_argument("values", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--corners", required=True, type=lambda text: text.split(","))
    return parser


def script(main, *arguments):
    """Run a script's main and turn a failure into an Error line and exit status 1."""
    try:
        main(*arguments)
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"Error: {error}")
        sys.exit(1)


def window_average(samples, start, stop):
    """Time average of (time, value) samples between start and stop, by the trapezoid rule."""
    inside = [(time, value) for time, value in samples if start <= time <= stop]
    if len(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(inside, inside[1:]))
    return area / (inside[-1][0] - inside[0][0])


def command(main):
    """Run main on the run folder (first argument, else SIGNOFF_DIR)."""
    script(main, sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
