"""Recovery of vout after the supply sag bench's return, against its level before the sag."""

from pathlib import Path

from peakstep.measure import MeasureError, command, read_trace, window_average

SAG_AT = 10e-6  # sag_at, edge and low of benches/supply_sag.sp
EDGE = 1e-6
LOW = 20e-6
RETURN = SAG_AT + 2 * EDGE + LOW
SETTLE = 10e-6
STOP = 62e-6
BEFORE = 1e-6


def figures(samples):
    before = window_average(samples, SAG_AT - BEFORE, SAG_AT)
    during = [value for time, value in samples if time >= SAG_AT]
    after = [value for time, value in samples if time >= RETURN + SETTLE]
    if len(after) < 2:
        raise MeasureError(f"fewer than two samples after {(RETURN + SETTLE) * 1e6:g} us")
    return {
        "error_pct": 100 * max(abs(value - before) for value in after) / before,
        "overshoot_mv": 1e3 * max(0.0, max(during) - before),
        "dip_mv": 1e3 * (before - min(during)),
        "vout_before_v": before,
    }


def main(folder):
    for name, value in figures(read_trace(Path(folder, "supply_sag_vout.txt"), STOP)).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    command(main)
