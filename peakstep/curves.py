"""The datasheet's curves: load step, loop gain, supply rejection and noise, from runs of the sign-off benches."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from peakstep import loopgain, settle, step  # noqa: E402
from peakstep.measure import MeasureError, drawn, leaf_kinds, read_rows, read_trace, script  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
SIZE = (6.4, 4.8)
DPI = 100
# the loop's loads on its curve, as signoff names their run folders: no load, where the keeper holds the pass current up, and the specified range
LOOP_LOADS = ("0.0", "100u", "10m")
NETLIST = "every analog block extracted"


def run_folder(runs, bench, corner, **point):
    """The folder of one run that signoff sim left, named by its corner and its parameters in order of name."""
    name = "_".join([corner] + [f"{key}_{point[key]}" for key in sorted(point)])
    folder = Path(runs, "spec", bench, name)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run")
    return folder


def caption(figure, text):
    figure.text(0.5, 0.995, text, ha="center", va="top", fontsize=7)


def step_plot(runs, zero_runs, output, corner, cloads, zero_load="5m"):
    figure, axes = plt.subplots(3, 1, figsize=(SIZE[0], 1.4 * SIZE[1]), dpi=DPI)
    for cload in cloads:
        samples = step.read_waveform(run_folder(runs, "step", corner, cload=cload) / "step_vout.txt")
        zero = read_trace(run_folder(zero_runs, "step_zero", corner, cload=cload, iload=zero_load)
                          / "step_zero_vout.txt", settle.STOP)
        edges = [(edge, start, samples) for edge, start in step.EDGES.items()] + [("zero", settle.FALL_AT, zero)]
        for axis, (edge, start, trace) in zip(axes, edges):
            window = [(1e6 * (time - start), 1e3 * value) for time, value in trace
                      if start - 1e-6 <= time <= start + 8e-6]
            axis.plot([t for t, _ in window], [v for _, v in window], label=f"{cload}F", linewidth=1)
            what = {"heavy": "100 uA to 10 mA", "light": "10 mA to 100 uA", "zero": f"{zero_load}A to no load"}[edge]
            axis.set_title(f"{'step to no load' if edge == 'zero' else edge + ' edge'}, {what} in 500 ns", fontsize=9)
    for axis in axes:
        axis.set_ylabel("vout (mV)")
        axis.grid(True, linewidth=0.3)
        axis.legend(loc="upper right", fontsize=8)
    axes[-1].set_xlabel("time from the start of the edge (us)")
    caption(figure, f"step bench at {corner}, {NETLIST} (make curves)")
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    figure.savefig(output)
    plt.close(figure)


def loop_curve(folder):
    folder = Path(folder)
    gain = loopgain.loop_gain(loopgain.read_complex(folder / "loop_voltage.txt", 2),
                              loopgain.read_complex(folder / "loop_current.txt", 1))
    return gain, loopgain.phase_deg(gain)


def loop_plot(runs, output, corner, cload, iloads):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for iload in iloads:
        gain, phase = loop_curve(run_folder(runs, "loop", corner, cload=cload, iload=iload))
        _, crossover, margin = loopgain.margins(gain)
        name = "no load" if iload == "0.0" else f"{iload}A"
        label = f"{name}: {crossover / 1e3:.0f} kHz, {margin:.1f} deg"
        frequency = [f for f, _ in gain]
        top.semilogx(frequency, [20 * math.log10(abs(value)) for _, value in gain], label=label, linewidth=1)
        bottom.semilogx(frequency, phase, linewidth=1)
    top.axhline(0, color="black", linewidth=0.5)
    bottom.axhline(-180 + 45, color="black", linewidth=0.5, linestyle="--")
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(loc="lower left", fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    top.set_xlim(1, 1e9)
    caption(figure, f"loop bench at {corner} and {cload}F, {NETLIST} (make curves)")
    figure.tight_layout(rect=(0, 0, 1, 0.97))
    figure.savefig(output)
    plt.close(figure)


def rejection_noise_plot(runs, output, cload):
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1] * 0.7), dpi=DPI)
    for corner in CORNERS:
        rows = read_rows(run_folder(runs, "psrr", corner, cload=cload) / "psrr_curve.txt", 2)
        left.semilogx([f for f, _ in rows], [-gain for _, gain in rows], label=corner, linewidth=1)
        rows = read_rows(run_folder(runs, "noise", corner, cload=cload) / "noise_density.txt", 2)
        right.loglog([f for f, _ in rows], [1e9 * density for _, density in rows], label=corner, linewidth=1)
    left.plot([1e5], [26], marker="o", color="black", markersize=4, linestyle="none", label="26 dB at 100 kHz")
    left.set_ylabel("supply rejection at 10 mA (dB)")
    right.set_ylabel("output noise at 1 mA (nV/rtHz)")
    for axis in (left, right):
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=8)
    caption(figure, f"psrr and noise benches at {cload}F, {NETLIST} (make curves)")
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    figure.savefig(output)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the folder of make curves' runs")
    parser.add_argument("output", type=Path, help="the folder of the PNG files")
    options = parser.parse_args(arguments)
    options.output.mkdir(parents=True, exist_ok=True)
    for part in ("step", "step_zero", "loop", "ac"):
        schematic = [cell for cell, kind in leaf_kinds(options.runs / part, drawn()).items() if kind != "extracted"]
        if schematic:
            raise MeasureError(f"{options.runs / part}: the decks read the schematic of {', '.join(schematic)}")
    step_plot(options.runs / "step", options.runs / "step_zero", options.output / "step.png", "fast_hot", ("20p", "100p"))
    loop_plot(options.runs / "loop", options.output / "loop.png", "slow_cold", "100p", LOOP_LOADS)
    for corner in CORNERS:
        for iload in LOOP_LOADS:
            gain, _ = loop_curve(run_folder(options.runs / "loop", "loop", corner, cload="100p", iload=iload))
            _, crossover, margin = loopgain.margins(gain)
            print(f"loop {corner} {iload}A 100pF: crossover {crossover / 1e3:.0f} kHz, phase margin {margin:.1f} deg")
    rejection_noise_plot(options.runs / "ac", options.output / "psrr_noise.png", "100p")


if __name__ == "__main__":
    script(main)
