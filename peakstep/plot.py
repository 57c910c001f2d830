"""Start-up plot of one run of the start-up bench."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from peakstep import startup  # noqa: E402


def startup_plot(folder, output, vdd=1.8):
    rows = startup.read_waveform(Path(folder, "startup_wave.txt"))
    time = [1e6 * row["time"] for row in rows]
    code = [sum(1 << bit for bit in range(5) if row[f"trim{bit}"] > vdd / 2) for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(time, [row["vout"] for row in rows], label="vout")
    top.plot(time, [row["cal"] for row in rows], label="cal", linewidth=0.8)
    top.plot(time, [row["ready"] for row in rows], label="ready", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="center left")
    top.grid(True, linewidth=0.3)
    bottom.step(time, code, where="post")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-1, 32)
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


if __name__ == "__main__":
    startup_plot(sys.argv[1], sys.argv[2])
