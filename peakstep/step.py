"""Undershoot, overshoot and recovery of the load-step bench."""

import os
import sys
from pathlib import Path

from peakstep.loopgain import MeasureError

EDGES = {"heavy": 5e-6, "light": 25e-6}
STOP = 45e-6
SETTLED_WINDOW = 1e-6
BAND = 0.01


def read_waveform(path):
    """(time, vout) pairs from wrdata output whose first two columns are time and vout."""
    samples = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            time, value = (float(word) for word in line.split()[:2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if value != value:
            raise MeasureError(f"{path}:{number}: nan")
        if samples and time < samples[-1][0]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        samples.append((time, value))
    if not samples or samples[-1][0] < STOP * 0.999:
        raise MeasureError(f"{path}: the run stops before {STOP * 1e6:g} us")
    return samples


def window_average(samples, start, stop):
    inside = [(t, v) for t, v in samples if start <= t <= stop]
    if len(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(inside, inside[1:]))
    return area / (inside[-1][0] - inside[0][0])


def edge_figures(samples, start, stop):
    """Settled value, largest excursions below and above it, and the recovery time, for one edge."""
    settled = window_average(samples, stop - SETTLED_WINDOW, stop)
    inside = [(t, v) for t, v in samples if start <= t <= stop]
    below = settled - min(v for _, v in inside)
    above = max(v for _, v in inside) - settled
    outside = [t for t, v in inside if abs(v - settled) > BAND * settled]
    recovery = (outside[-1] - start) if outside else 0.0
    return settled, below, above, recovery


def figures(samples):
    heavy = edge_figures(samples, EDGES["heavy"], EDGES["light"])
    light = edge_figures(samples, EDGES["light"], STOP)
    return {
        "undershoot_mv": 1e3 * max(heavy[1], light[1]),
        "overshoot_mv": 1e3 * max(heavy[2], light[2]),
        "recovery_heavy_us": 1e6 * heavy[3],
        "recovery_light_us": 1e6 * light[3],
        "load_regulation_mv": 1e3 * (light[0] - heavy[0]),
    }


def main(folder):
    for name, value in figures(read_waveform(Path(folder, "step_vout.txt"))).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except (MeasureError, OSError) as error:
        print(f"Error: {error}")
        sys.exit(1)
