"""Lowest load that keeps the phase margin, from the values of a light-load sweep of the loop bench."""

import argparse
from pathlib import Path

from peakstep.butterworth import number
from peakstep.measure import MeasureError, core_kind, read_values, script

ROW = "phase_margin_light"
FLOOR = 45.0


def read_margins(path, corners, cloads, loads, row=ROW):
    """{(corner, cload): {load in A: margin in degrees}} from the row's values in a values.csv."""
    margins = {}
    for entry in read_values(path):
        if entry.row != row:
            continue
        if "cload" not in entry.point or "iload" not in entry.point:
            raise MeasureError(f"{path}: {row} at {entry.corner} {entry.point} is not a light-load point")
        margins.setdefault((entry.corner, entry.point["cload"]), {})[number(entry.point["iload"])] = entry.value
    wanted = sorted(number(load) for load in loads)
    for key in ((corner, cload) for corner in corners for cload in cloads):
        found = sorted(margins.get(key, {}))
        if len(found) != len(wanted) or any(abs(a - b) > 1e-3 * max(b, 1e-9) for a, b in zip(found, wanted)):
            raise MeasureError(f"{path}: {key[0]} cload={key[1]} has margins at {found} A, expected {wanted} A")
    return margins


def lowest_stable(points, floor=FLOOR):
    """The lowest load from which every heavier load of the sweep keeps the floor, or None."""
    lowest = None
    for load in sorted(points, reverse=True):
        if points[load] < floor:
            break
        lowest = load
    return lowest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path)
    for name in ("corners", "cloads", "loads"):
        parser.add_argument(f"--{name}", required=True, type=lambda text: text.split(","))
    parser.add_argument("--run", type=Path, help="the sweep's run folder, whose decks tell which core it simulated")
    args = parser.parse_args(argv)
    margins = read_margins(args.values, args.corners, args.cloads, args.loads)
    kind = f"{core_kind(args.run)} core, " if args.run else ""
    print(f"lowest load that keeps {FLOOR:g} deg, {kind}from {args.values}")
    for (corner, cload), points in sorted(margins.items()):
        lowest = lowest_stable(points)
        below = [load for load in sorted(points) if lowest is None or load < lowest]
        found = "none of the sweep" if lowest is None else f"{lowest * 1e6:g} uA"
        text = f"{corner} cload={cload}: {found}"
        if below:
            text += f" ({points[below[-1]]:.1f} deg at {below[-1] * 1e6:g} uA)"
        print(text)


if __name__ == "__main__":
    script(main)
