"""Phase margin from the two ac runs of the loop bench (Tian's method)."""

import math
from pathlib import Path

from peakstep.measure import MeasureError, command, read_rows


def read_complex(path, count):
    """Rows of wrdata output: frequency, then real and imaginary part of each of count vectors."""
    return [(words[0], [complex(words[3 * k + 1], words[3 * k + 2]) for k in range(count)])
            for words in read_rows(path, 3 * count)]


def loop_gain(voltage_rows, current_rows):
    """T(f) from a series voltage probe (return side x, forward side y) and a current probe into x.

    voltage run: v(x), v(y); current run: i(vprobe), the probe's + terminal on y.
    """
    if [f for f, _ in voltage_rows] != [f for f, _ in current_rows]:
        raise MeasureError("the two runs have different frequencies")
    result = []
    for (frequency, (returned, forward)), (_, (probe_current,)) in zip(voltage_rows, current_rows):
        if forward == 0 or probe_current == 0:
            raise MeasureError(f"zero forward signal at {frequency:g} Hz")
        voltage_ratio = -returned / forward
        forward_current = -probe_current
        current_ratio = (1 - forward_current) / forward_current
        result.append((frequency, (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)))
    return result


def phase_deg(gain):
    """The loop's phase in degrees at each frequency, unwrapped from the lowest one."""
    phase, previous, unwrapped = [], None, 0.0
    for _, value in gain:
        angle = math.degrees(math.atan2(value.imag, value.real))
        if previous is not None:
            while angle + unwrapped - previous > 180:
                unwrapped -= 360
            while angle + unwrapped - previous < -180:
                unwrapped += 360
        previous = angle + unwrapped
        phase.append(previous)
    return phase


def margins(gain):
    """DC gain in dB, and the crossover in Hz and phase margin in degrees at the worst unity crossing.

    A resonance above the first crossover can lift the gain over one again, and the margin where it falls
    back counts as much as the first.
    """
    phase = phase_deg(gain)
    if abs(gain[0][1]) <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    if not -170 < phase[0] < 10:
        raise MeasureError(f"the loop phase is {phase[0]:.0f} degrees at the lowest frequency, so the feedback is not negative")
    crossings = []
    for index in range(1, len(gain)):
        low, high = abs(gain[index - 1][1]), abs(gain[index][1])
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            f_low, f_high = gain[index - 1][0], gain[index][0]
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            crossings.append((180 + angle, f_low * (f_high / f_low) ** share))
    if not crossings:
        raise MeasureError("the loop gain never falls to one")
    margin, crossover = min(crossings)
    return 20 * math.log10(abs(gain[0][1])), crossover, margin


def gain_margin_db(gain):
    """How far the loop gain is below one where its phase first reaches -180 degrees, or None if it never does."""
    phase = phase_deg(gain)
    for index in range(1, len(gain)):
        if phase[index - 1] > -180 >= phase[index]:
            share = (phase[index - 1] + 180) / (phase[index - 1] - phase[index])
            low, high = math.log(abs(gain[index - 1][1])), math.log(abs(gain[index][1]))
            return -20 / math.log(10) * (low + share * (high - low))
    return None


def main(folder):
    gain = loop_gain(read_complex(Path(folder, "loop_voltage.txt"), 2), read_complex(Path(folder, "loop_current.txt"), 1))
    dc_db, crossover, margin = margins(gain)
    print(f"dc_gain_db = {dc_db:.2f}")
    print(f"crossover_hz = {crossover:.4g}")
    print(f"phase_margin_deg = {margin:.2f}")
    margin_db = gain_margin_db(gain)
    if margin_db is None:
        raise MeasureError(f"{folder}: the loop phase never reaches -180 degrees between "
                           f"{gain[0][0]:g} and {gain[-1][0]:g} Hz, so the run gives no gain margin")
    print(f"gain_margin_db = {margin_db:.2f}")


if __name__ == "__main__":
    command(main)
