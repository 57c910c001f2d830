"""The trim search and the error after trim of one seed, from its block runs."""

import math
import statistics
from dataclasses import dataclass

BITS = 5
OFF_CODE = 1 << BITS - 1
TARGET = 1.2


@dataclass(frozen=True)
class Parameters:
    """One seed at one corner. Voltages at the amplifier's input are in mV.

    trip_mv     inp - vref at which cmp falls, calibration configuration, code 00000, half unit on
    weights_mv  rise of that trip point with each bit, bit 0 first
    offset_mv   fb - vref in regulation at 1 mA with the off-state code 10000
    ratio       fb / vout of the divider
    vref        reference at the amplifier, V
    """
    trip_mv: float
    weights_mv: tuple
    offset_mv: float
    ratio: float
    vref: float = 0.6

    def __post_init__(self):
        if len(self.weights_mv) != BITS:
            raise ValueError(f"{len(self.weights_mv)} bit weights, expected {BITS}")
        if not 0 < self.ratio < 1:
            raise ValueError(f"divider ratio {self.ratio} is not between 0 and 1")


def dac_mv(parameters, code):
    return sum(weight for bit, weight in enumerate(parameters.weights_mv) if code >> bit & 1)


def trip_mv(parameters, code):
    return parameters.trip_mv + dac_mv(parameters, code)


def too_high(parameters, code):
    """cmp with both inputs at vref: high when the trip point has risen above them."""
    return trip_mv(parameters, code) > 0


def search(parameters):
    """trim_sar's keep rule: each bit from the msb is tried at 1 and cleared when cmp is high."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        code = code if too_high(parameters, trial) else trial
    return code


def offset_mv(parameters, code):
    """fb - vref in regulation, the pre-trim offset moved by the code's departure from 10000."""
    return parameters.offset_mv + dac_mv(parameters, code) - dac_mv(parameters, OFF_CODE)


def vout(parameters, code):
    return (parameters.vref + offset_mv(parameters, code) / 1000) / parameters.ratio


def error_mv(parameters, code):
    return 1000 * abs(vout(parameters, code) - TARGET)


def predict(parameters):
    """Trim code, and the error before trim (code 10000) and after it."""
    code = search(parameters)
    return {"code": code, "before_mv": error_mv(parameters, OFF_CODE), "after_mv": error_mv(parameters, code)}


def agreement(predicted, transistors):
    """Code difference in LSB and error difference in mV between the model and the transistors."""
    return {"code_error_lsb": abs(predicted["code"] - transistors["code"]),
            "error_diff_mv": abs(predicted["after_mv"] - transistors["error_mv"])}


def summary(values):
    """Mean, sample sigma and worst of one error over the seeds."""
    values = list(values)
    if len(values) < 2 or any(math.isnan(value) for value in values):
        raise ValueError("a spread needs at least two numbers")
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values), "worst": max(values)}


def histogram(codes):
    counts = [0] * (1 << BITS)
    for code in codes:
        counts[code] += 1
    return counts
