"""Trim code found on a steady supply below the range, with the supply monitor bypassed.

The search runs at each supply level with the logic's enable taken from en directly, so that the code
can be compared with the one found at the corner's supply. The lowest level from which every level up
to the corner's supply gives that code is the floor under the monitor's rising threshold.
"""

import os
import re
import sys
from pathlib import Path

from peakstep import decks, startup
from peakstep.measure import MeasureError, command, script

LEVELS = (1.0, 1.1, 1.2, 1.25, 1.3, 1.35, 1.4, 1.45, 1.5, 1.55, 1.6)
STOP = "80u"


def bypassed(body):
    """The stimulus with the logic enabled from the pin, past the monitor's and2."""
    body, count = re.subn(r"(?m)^(Xlogic vin 0 clk )sar_en ", r"\1en ", body)
    if count != 1:
        raise MeasureError("the whole-circuit stimulus has no single Xlogic line on sar_en")
    return body


def supplied(header, level):
    header, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={level:g}", header)
    if count != 1:
        raise MeasureError("the header has no single vdd line")
    return header


def code_at(folder, level):
    name = f"search_{level:.2f}".replace(".", "v")
    deck = supplied(decks.header(), level) + decks.circuit() + "\n" + bypassed(decks.stimulus()) + "\n" + decks.startup_control(STOP)
    decks.run(folder, name, deck)
    wave = folder / f"{name}_wave.txt"
    (folder / "startup_wave.txt").rename(wave)
    rows = startup.read_waveform(wave)
    last = rows[-1]
    return startup.held_code(last, level), int(last["ready"] > level / 2)


def floor(codes, reference):
    """The lowest level from which every level above gives the reference code with ready high."""
    lowest = None
    for level in sorted(codes, reverse=True):
        if codes[level] != reference:
            break
        lowest = level
    return lowest


def main(folder):
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    reference, ready = code_at(folder, vdd)
    if not ready:
        raise MeasureError(f"ready never rose at the corner's supply, {vdd:g} V")
    print(f"code = {reference}")
    codes = {}
    for level in LEVELS:
        if level >= vdd:
            continue
        code, ready = code_at(folder, level)
        label = f"{level:.2f}".replace(".", "v")
        print(f"code_{label} = {code}")
        print(f"ready_{label} = {ready}")
        codes[level] = code if ready else None
    codes[vdd] = reference
    print(f"floor_v = {floor(codes, reference):g}")


def read_run(log):
    """The figures that one run of the bench printed, by name."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    if "floor_v" not in found or "code" not in found:
        raise MeasureError(f"{log}: no floor_v or code line")
    return found


def report(runs, output, command_line):
    """doc/supply_floor.md from every run folder of the bench."""
    folders = sorted(path for path in Path(runs).iterdir() if (path / "command.log").is_file())
    if not folders:
        raise MeasureError(f"{runs}: no run of the supply floor bench")
    lines = [f"<!-- written by `make supply-floor` (peakstep/floor.py) from `{command_line}` -->",
             "# Trim code against a steady supply", "",
             "The search ran at each supply level with the supply monitor bypassed and the logic enabled from en, "
             "1 mA and 100 pF, every drawn leaf extracted. A code is listed where ready rose, and a dash where it "
             "did not. The floor is the lowest level from which every level up to the corner's supply gives the "
             "code found at that supply.", "",
             "| run | " + " | ".join(f"{level:.2f} V" for level in LEVELS) + " | corner's supply | floor (V) |",
             "|---|" + "---|" * (len(LEVELS) + 2)]
    floors = []
    for folder in folders:
        found = read_run(folder / "command.log")
        cells = []
        for level in LEVELS:
            label = f"{level:.2f}".replace(".", "v")
            if f"code_{label}" not in found:
                cells.append("")
            elif found.get(f"ready_{label}") != 1:
                cells.append("-")
            else:
                cells.append(f"{found[f'code_{label}']:.0f}")
        floors.append((found["floor_v"], folder.name))
        lines.append(f"| {folder.name} | " + " | ".join(cells) + f" | {found['code']:.0f} | {found['floor_v']:.2f} |")
    highest, where = max(floors)
    lines += ["", f"The highest floor is {highest:.2f} V ({where})."]
    Path(output).write_text("\n".join(lines) + "\n")
    print(f"highest floor: {highest:.2f} V at {where}")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "report":
        script(report, *sys.argv[2:])
    else:
        command(main)
