"""Settling and ripple of vout after the load steps down to zero."""

from pathlib import Path

from peakstep.measure import MeasureError, command, read_trace, window_average

FALL_AT = 2e-6  # fall_at, edge and stop of benches/step_zero.sp
EDGE = 500e-9
STOP = 40e-6
SETTLED_WINDOW = 1e-6
RIPPLE_WINDOW = 20e-6
BAND = 0.01


def figures(samples):
    final = window_average(samples, STOP - SETTLED_WINDOW, STOP)
    after = [(time, value) for time, value in samples if FALL_AT + EDGE <= time <= STOP]
    tail = [value for time, value in samples if STOP - RIPPLE_WINDOW <= time <= STOP]
    if len(tail) < 2:
        raise MeasureError(f"fewer than two samples in the last {RIPPLE_WINDOW * 1e6:g} us")
    outside = [time for time, value in after if abs(value - final) > BAND * final]
    return {
        "settle_us": 1e6 * (outside[-1] - FALL_AT - EDGE) if outside else 0.0,
        "ripple_mv": 1e3 * (max(tail) - min(tail)),
    }


def main(folder):
    for name, value in figures(read_trace(Path(folder, "step_zero_vout.txt"), STOP)).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    command(main)
