"""Code and error of the slow power-on bench against the same seed's start-up from a steady supply."""

import os
from pathlib import Path

from peakstep import power_on, startup
from peakstep.measure import command

KNEE = 1.45  # knee, knee_at and slope of benches/power_on_slow.sp
KNEE_AT = 20e-6
SLOPE = 1e3


def ramp_end(vdd):
    return KNEE_AT + (vdd - KNEE) / SLOPE


def figures(steady_rows, slow_rows, vdd):
    steady = startup.figures(steady_rows, vdd, enable_at=0.0)
    slow = power_on.figures(slow_rows, vdd, ramp_end(vdd))
    return {
        "steady_code": steady["code"],
        "steady_error_mv": steady["error_mv"],
        "code": slow["code"],
        "code_diff_lsb": abs(slow["code"] - steady["code"]),
        "ready": slow["ready"],
        "error_mv": slow["error_mv"],
    }


def main(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    steady = startup.read_waveform(Path(folder, "power_on_steady_wave.txt"))
    slow = startup.read_waveform(Path(folder, "power_on_slow_wave.txt"))
    for name, value in figures(steady, slow, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command(main)
