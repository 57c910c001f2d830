"""Undershoot, overshoot and recovery of the load-step bench."""

from pathlib import Path

from peakstep.measure import command, read_trace, window_average

EDGES = {"heavy": 5e-6, "light": 25e-6}
STOP = 45e-6
SETTLED_WINDOW = 1e-6
BAND = 0.01


def read_waveform(path):
    """(time, vout) pairs from wrdata output of time and vout."""
    return read_trace(path, STOP)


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
    command(main)
