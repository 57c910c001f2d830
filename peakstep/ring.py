"""Decay, size and frequency of vout's ring after a small load step."""

from pathlib import Path

from peakstep.measure import MeasureError, command, read_trace, window_average

STEP_AT = 2e-6  # step_at and stop of benches/ring.sp
STOP = 22e-6
SETTLED_WINDOW = 1e-6
FLOOR_SHARE = 0.02
FLOOR = 50e-6


def lobes(samples, settled):
    """(time, deviation, prominence) of the extremum of each run of samples on one side of the settled
    value, its prominence being how far it stands out beyond the deviation at either end of its run."""
    runs, run = [], []
    for time, value in samples:
        deviation = value - settled
        if run and (deviation > 0) != (run[-1][1] > 0):
            runs.append(run)
            run = []
        run.append((time, deviation))
    runs.append(run)
    found = []
    for run in runs:
        time, peak = max(run, key=lambda sample: abs(sample[1]))
        found.append((time, peak, abs(peak) - max(abs(run[0][1]), abs(run[-1][1]))))
    return found


def extrema(samples):
    """(time, deviation) of the ring's extrema after the step, one a lobe, without those under the floor."""
    settled = window_average(samples, STOP - SETTLED_WINDOW, STOP)
    after = [(time, value) for time, value in samples if STEP_AT <= time <= STOP]
    if len(after) < 2:
        raise MeasureError(f"fewer than two samples after {STEP_AT * 1e6:g} us")
    found = lobes(after, settled)

    # floor and the extrema over it
    floor = max(FLOOR_SHARE * max(prominence for _, _, prominence in found), FLOOR)
    kept = [(time, peak) for time, peak, prominence in found if prominence > floor]
    if not kept:
        raise MeasureError(f"no extremum over {floor * 1e6:.3g} uV after the step")
    return kept


def figures(samples):
    kept = extrema(samples)
    ratios, periods = [], []
    for k, (time, peak) in enumerate(kept):
        earlier = [(t, p) for t, p in kept[:k] if (p > 0) == (peak > 0)]
        if earlier:
            ratios.append(abs(peak) / abs(earlier[-1][1]))
            periods.append(time - earlier[-1][0])
    result = {"decay": max(ratios, default=0.0), "first_mv": 1e3 * abs(kept[0][1])}
    if periods:
        result["frequency_mhz"] = 1e-6 * len(periods) / sum(periods)
    return result


def main(folder):
    samples = read_trace(Path(folder, "ring_vout.txt"), STOP)
    for name, value in figures(samples).items():
        print(f"{name} = {value:.4g}")
    print("extrema (mV): " + " ".join(f"{1e3 * peak:+.3g}" for _, peak in extrema(samples)))


if __name__ == "__main__":
    command(main)
