"""Ready, error and code of the power-on bench, 100 us after the end of its supply ramp."""

import os
from pathlib import Path

from peakstep import startup
from peakstep.measure import MeasureError, command

RAMP_END = 21e-6  # ramp_at + ramp of benches/power_on.sp
CHECK_AFTER = 100e-6
WINDOW = 1e-6


def figures(rows, vdd, ramp_end=RAMP_END):
    check = ramp_end + CHECK_AFTER
    if rows[-1]["time"] < check * (1 - 1e-6):
        raise MeasureError(f"the run stops before {check * 1e6:g} us")
    last = [row for row in rows if check - WINDOW <= row["time"] <= check * (1 + 1e-6)]
    if len(last) < 2:
        raise MeasureError(f"fewer than two samples in the last {WINDOW * 1e6:g} us before {check * 1e6:g} us")
    found = {
        "ready": int(all(row["ready"] > vdd / 2 for row in last)),
        "error_mv": 1e3 * max(abs(row["vout"] - startup.TARGET) for row in last),
        "vout_v": last[-1]["vout"],
        "code": startup.held_code(last[-1], vdd),
    }
    rises = [row["time"] for row in rows if row["ready"] > vdd / 2]
    if rises:
        found["ready_us"] = 1e6 * (rises[0] - ramp_end)
    return found


def main(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    rows = startup.read_waveform(Path(folder, "power_on_wave.txt"))
    for name, value in figures(rows, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command(main)
