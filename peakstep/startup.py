"""Ready time, error after trim and trim code of the start-up bench."""

import os
from pathlib import Path

from peakstep.measure import MeasureError, command, read_rows, window_average

TARGET = 1.2
ENABLE_AT = 2.2e-6  # enable_at of benches/steady_supply.inc
BAND = 0.01
SETTLED_WINDOW = 2e-6
COLUMNS = ("vout", "ready", "cal", "trim0", "trim1", "trim2", "trim3", "trim4")


def read_waveform(path, columns=COLUMNS):
    """One dictionary a row of wrdata output, which holds a time and a value for each of the columns."""
    return [{"time": words[0]} | {name: words[2 * k + 1] for k, name in enumerate(columns)}
            for words in read_rows(path, 2 * len(columns))]


def held_code(row, vdd):
    return sum(1 << bit for bit in range(5) if row[f"trim{bit}"] > vdd / 2)


def figures(rows, vdd, enable_at=ENABLE_AT):
    stop = rows[-1]["time"]
    final = window_average([(row["time"], row["vout"]) for row in rows], stop - SETTLED_WINDOW, stop)
    ready_rows = [row["time"] for row in rows if row["ready"] > vdd / 2]
    if not ready_rows:
        raise MeasureError("ready never rose")
    if rows[-1]["cal"] > vdd / 2:
        raise MeasureError("the loop never closed")
    outside = [row["time"] for row in rows if row["time"] >= enable_at and abs(row["vout"] - final) > BAND * final]
    if outside and outside[-1] > stop - SETTLED_WINDOW:
        raise MeasureError("vout has not settled within 1 % at the end of the run")
    code = held_code(rows[-1], vdd)
    return {
        "ready_us": 1e6 * ((outside[-1] if outside else enable_at) - enable_at),
        "error_mv": 1e3 * abs(final - TARGET),
        "vout_v": final,
        "code": code,
        "logic_ready_us": 1e6 * (ready_rows[0] - enable_at),
    }


def main(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    for name, value in figures(read_waveform(Path(folder, "startup_wave.txt")), vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command(main)
