"""Lowest load that keeps the phase margin, and both margins at every point and seed, from the values of a
light-load sweep of the loop bench."""

import argparse
import math
import sys
from pathlib import Path

import tomllib

from peakstep.butterworth import number
from peakstep.measure import MeasureError, drawn, leaf_kinds, read_values, script

ROW = "phase_margin_light"
KEEPER_ROW = "phase_margin_keeper"
GAIN_ROW = "gain_margin_light"
KEEPER_GAIN_ROW = "gain_margin_keeper"
FLOOR = 45.0
STEP = 2e-6


def keeper_threshold(config):
    """The keeper's nominal threshold in A, the one nonzero load of the keeper row in a configuration."""
    rows = [row for row in tomllib.loads(Path(config).read_text()).get("spec", []) if row.get("name") == KEEPER_ROW]
    if len(rows) != 1:
        raise MeasureError(f"{config}: {len(rows)} rows named {KEEPER_ROW}, expected one")
    loads = [number(load) for load in rows[0].get("at", {}).get("iload", [])]
    nonzero = [load for load in loads if load > 0]
    if len(nonzero) != 1:
        raise MeasureError(f"{config}: {KEEPER_ROW} has loads {loads}, expected 0 and one threshold")
    return nonzero[0]


def grid(loads, threshold, step=STEP):
    """The given loads and a grid of step from 0.4 to 1.5 times the threshold, as signoff's comma list."""
    first = math.ceil(0.4 * threshold / step - 1e-9)
    last = math.floor(1.5 * threshold / step + 1e-9)
    points = {round(number(load) * 1e9) for load in loads}
    points |= {round(index * step * 1e9) for index in range(first, last + 1)}
    return ",".join("0" if nano == 0 else f"{nano / 1000:g}u" for nano in sorted(points))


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


def read_both(path, corners, cloads, loads):
    """{(corner, cload, sample): {load in A: (phase margin, gain margin)}}, sample None for the nominal
    devices (the light rows) and the seeds of the keeper rows; every point needs both margins."""
    kinds = {ROW: (0, False), GAIN_ROW: (1, False), KEEPER_ROW: (0, True), KEEPER_GAIN_ROW: (1, True)}
    found = {}
    for entry in read_values(path):
        if entry.row not in kinds:
            continue
        index, seeded = kinds[entry.row]
        if (entry.sample is not None) != seeded:
            raise MeasureError(f"{path}: {entry.row} at {entry.corner} {entry.point} has sample {entry.sample}")
        if "cload" not in entry.point or "iload" not in entry.point:
            raise MeasureError(f"{path}: {entry.row} at {entry.corner} {entry.point} is not a light-load point")
        key = (entry.corner, entry.point["cload"], entry.sample)
        pair = found.setdefault(key, {}).setdefault(number(entry.point["iload"]), [None, None])
        pair[index] = entry.value
    wanted = sorted(number(load) for load in loads)
    for corner in corners:
        for cload in cloads:
            if (corner, cload, None) not in found:
                raise MeasureError(f"{path}: {corner} cload={cload} has no margins of the nominal devices")
    for (corner, cload, sample), points in found.items():
        where = f"{corner} cload={cload}" + ("" if sample is None else f" sample {sample}")
        got = sorted(points)
        if len(got) != len(wanted) or any(abs(a - b) > 1e-3 * max(b, 1e-9) for a, b in zip(got, wanted)):
            raise MeasureError(f"{path}: {where} has margins at {got} A, expected {wanted} A")
        for load, pair in points.items():
            if None in pair:
                kind = "phase" if pair[0] is None else "gain"
                raise MeasureError(f"{path}: {where} has no {kind} margin at {load * 1e6:g} uA")
    return {key: {load: tuple(pair) for load, pair in points.items()} for key, points in found.items()}


def lowest_stable(points, floor=FLOOR):
    """The lowest load from which every heavier load of the sweep keeps the floor, or None."""
    lowest = None
    for load in sorted(points, reverse=True):
        if points[load] < floor:
            break
        lowest = load
    return lowest


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["grid"]:
        parser = argparse.ArgumentParser(description="the sweep's loads, with the grid around the keeper's threshold")
        parser.add_argument("config", type=Path)
        parser.add_argument("--loads", required=True, type=lambda text: text.split(","))
        args = parser.parse_args(argv[1:])
        print(grid(args.loads, keeper_threshold(args.config)))
        return
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path)
    for name in ("corners", "cloads", "loads"):
        parser.add_argument(f"--{name}", required=True, type=lambda text: text.split(","))
    parser.add_argument("--run", type=Path, help="the sweep's run folder, whose decks tell which leaves it simulated")
    args = parser.parse_args(argv)
    margins = read_margins(args.values, args.corners, args.cloads, args.loads)
    kind = ""
    if args.run:
        kind = ", ".join(f"{found} {cell}" for cell, found in leaf_kinds(args.run, drawn()).items()) + ", "
    print(f"lowest load that keeps {FLOOR:g} deg, {kind}from {args.values}")
    for (corner, cload), points in sorted(margins.items()):
        lowest = lowest_stable(points)
        below = [load for load in sorted(points) if lowest is None or load < lowest]
        found = "none of the sweep" if lowest is None else f"{lowest * 1e6:g} uA"
        text = f"{corner} cload={cload}: {found}"
        if below:
            text += f" ({points[below[-1]]:.1f} deg at {below[-1] * 1e6:g} uA)"
        print(text)
    both = read_both(args.values, args.corners, args.cloads, args.loads)
    print("phase and gain margin at every point, nominal devices and seeds")
    for (corner, cload, sample), points in sorted(both.items(), key=lambda item: (item[0][0], item[0][1], item[0][2] or 0)):
        devices = "nominal" if sample is None else f"sample {sample}"
        worst = min(points, key=lambda load: points[load][1])
        print(f"{corner} cload={cload} {devices}: least gain margin {points[worst][1]:.2f} dB at {worst * 1e6:g} uA")
        for load in sorted(points):
            print(f"  {load * 1e6:g} uA: {points[load][0]:.1f} deg, {points[load][1]:.2f} dB")


if __name__ == "__main__":
    script(main)
