"""Sags of the supply on the whole circuit with its logic and supply monitor.

Each bench writes one waveform, and the script reads the one that is in the run folder. Logic levels are
read against half of vin, since the logic runs on it.
"""

from pathlib import Path

from peakstep import startup
from peakstep.measure import MeasureError, command, window_average

COLUMNS = ("vin", "vout", "ready", "cal", "sar_en", "trim0", "trim1", "trim2", "trim3", "trim4")
EDGE = 1e-6
SETTLE = 10e-6
CHECK_AFTER = 100e-6
WINDOW = 1e-6

# sag_at, low and stop of each bench
BENCHES = {
    "supply_sag_held": (70e-6, 20e-6, 122e-6),
    "supply_sag_deep": (70e-6, 20e-6, 193e-6),
    "supply_sag_search": (11e-6, 5e-6, 119e-6),
}


def high(row, name):
    return row[name] > row["vin"] / 2


def code(row):
    return startup.held_code(row, row["vin"])


def between(rows, start, stop):
    inside = [row for row in rows if start <= row["time"] <= stop]
    if len(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start * 1e6:g} and {stop * 1e6:g} us")
    return inside


def held(rows, sag_at, back, stop):
    """Code kept and ready high through a sag that the regulator rides, and vout's recovery."""
    before = window_average([(row["time"], row["vout"]) for row in rows], sag_at - WINDOW, sag_at)
    after = between(rows, back + SETTLE, stop)
    return {
        "ready": int(all(high(row, "ready") for row in between(rows, sag_at - WINDOW, stop))),
        "code_change": abs(code(after[-1]) - code(between(rows, sag_at - WINDOW, sag_at)[-1])),
        "error_pct": 100 * max(abs(row["vout"] - before) for row in after) / before,
        "dip_mv": 1e3 * (before - min(row["vout"] for row in between(rows, sag_at, stop))),
        "vout_before_v": before,
    }


def rerun(rows, sag_at, back, stop):
    """Ready and error after a sag that resets the logic, once the search has run again."""
    check = between(rows, back + CHECK_AFTER - WINDOW, back + CHECK_AFTER)
    if rows[-1]["time"] < (back + CHECK_AFTER) * (1 - 1e-6):
        raise MeasureError(f"the run stops before {(back + CHECK_AFTER) * 1e6:g} us")
    during = between(rows, sag_at, back + EDGE)
    rises = [row["time"] for row in between(rows, back, stop) if high(row, "ready")]
    found = {
        "reset": int(any(not high(row, "sar_en") for row in during)),
        "ready_fell": int(any(not high(row, "ready") for row in between(rows, sag_at, stop))),
        "ready": int(all(high(row, "ready") for row in check)),
        "error_mv": 1e3 * max(abs(row["vout"] - startup.TARGET) for row in check),
        "code": code(check[-1]),
    }
    if rises:
        found["ready_us"] = 1e6 * (rises[0] - back)
    return found


def main(folder):
    present = [name for name in BENCHES if Path(folder, f"{name}_wave.txt").is_file()]
    if len(present) != 1:
        raise MeasureError(f"{folder}: expected the waveform of exactly one sag bench, found {present}")
    name = present[0]
    sag_at, low, stop = BENCHES[name]
    back = sag_at + 2 * EDGE + low
    rows = startup.read_waveform(Path(folder, f"{name}_wave.txt"), COLUMNS)
    if rows[-1]["time"] < stop * (1 - 1e-6):
        raise MeasureError(f"{name}: the run stops before {stop * 1e6:g} us")
    measure = held if name == "supply_sag_held" else rerun
    for figure, value in measure(rows, sag_at, back, stop).items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    command(main)
