import math
import subprocess
import sys
from pathlib import Path

import pytest

from peakstep import ring, settle
from peakstep.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def run_module(module, folder):
    return subprocess.run([sys.executable, "-m", module, str(folder)], cwd=ROOT, capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.split("\n") if " = " in line)}


def trace(level, stop, spacing=1e-9):
    return [(n * spacing, level(n * spacing)) for n in range(int(round(stop / spacing)) + 1)]


def write_trace(path, samples):
    path.write_text("".join(f" {time:.9e}  {value:.12e}\n" for time, value in samples))


# ring after a small load step

def ring_trace(deviation, offset=0.0, settled=1.2):
    """vout at settled + offset until the step, then settled + deviation(time since the step),
    with the offset fading over the 20 ns edge."""
    def level(time):
        if time < ring.STEP_AT:
            return settled + offset
        since = time - ring.STEP_AT
        return settled + deviation(since) + offset * max(0.0, 1 - since / 20e-9)
    return trace(level, ring.STOP)


def damped(amplitude, ratio, frequency):
    """A sine that starts downwards and loses ratio of its size each cycle."""
    rate = -math.log(ratio) * frequency
    return lambda since: -amplitude * math.exp(-rate * since) * math.sin(2 * math.pi * frequency * since)


def half_sines(amplitudes, half=0.5e-6):
    """Lobes of half a sine each, of the given signed sizes, then nothing."""
    def deviation(since):
        k = int(since // half)
        return amplitudes[k] * math.sin(math.pi * (since - k * half) / half) if k < len(amplitudes) else 0.0
    return deviation


@pytest.mark.parametrize("ratio", [0.3, 0.6])
def test_ring_decay_of_a_known_ring(ratio):
    # load regulation leaves vout 0.4 mV high before the step, which must not count as an extremum
    frequency = 1.05e6
    result = ring.figures(ring_trace(damped(0.01, ratio, frequency), offset=0.4e-3))
    assert result["decay"] == pytest.approx(ratio, abs=0.01)
    assert result["frequency_mhz"] == pytest.approx(1.05, rel=0.005)
    rate = -math.log(ratio) * frequency
    phase = math.atan2(2 * math.pi * frequency, rate)
    assert result["first_mv"] == pytest.approx(10 * math.sin(phase) * math.exp(-rate * phase / (2 * math.pi * frequency)), abs=0.01)


def test_ring_sustained_sine():
    result = ring.figures(ring_trace(lambda since: -0.01 * math.sin(2 * math.pi * 1e6 * since)))
    assert result["decay"] == pytest.approx(1, abs=0.005)
    assert result["first_mv"] == pytest.approx(10, abs=0.01)
    assert result["frequency_mhz"] == pytest.approx(1, rel=0.002)


def test_ring_that_grows():
    assert ring.figures(ring_trace(damped(0.01, 1.2, 1.05e6)))["decay"] > 1.1


def test_ring_step_without_ring_in_numerical_noise():
    # a dip of 10 mV that creeps back without crossing, under a few microvolts of chatter at every sample
    def deviation(since):
        return -0.01 * since / 0.3e-6 * math.exp(1 - since / 0.3e-6)
    samples = ring_trace(deviation)
    samples = [(time, value + 3e-6 * math.sin(1.7 * n)) for n, (time, value) in enumerate(samples)]
    result = ring.figures(samples)
    assert result["decay"] == 0
    assert result["first_mv"] == pytest.approx(10, abs=0.01)
    assert "frequency_mhz" not in result


def test_ring_worst_ratio_in_both_orders():
    for amplitudes in ([-10e-3, 9e-3, -8e-3, 3e-3, -1.6e-3], [-10e-3, 9e-3, -2e-3, 4.5e-3, -1.6e-3]):
        result = ring.figures(ring_trace(half_sines(amplitudes)))
        assert result["decay"] == pytest.approx(0.8, abs=1e-3)
        assert result["first_mv"] == pytest.approx(10, abs=1e-3)
        assert result["frequency_mhz"] == pytest.approx(1, rel=0.002)


def test_ring_extrema_under_the_floor():
    # 2 % of the largest extremum, 0.2 mV here: the ratios of the tail would be 1.5 and 1.2
    assert ring.figures(ring_trace(half_sines([-10e-3, 3e-3, -0.1e-3, 0.15e-3, -0.12e-3])))["decay"] == 0
    # at least 50 uV, however small the ring
    assert ring.figures(ring_trace(half_sines([-1e-3, 0.5e-3, -40e-6, 45e-6, -42e-6])))["decay"] == 0
    assert ring.figures(ring_trace(half_sines([-1e-3, 0.5e-3, -60e-6, 45e-6, -42e-6])))["decay"] == pytest.approx(0.06, abs=1e-3)


def test_ring_with_no_extremum():
    with pytest.raises(MeasureError):
        ring.figures(ring_trace(lambda since: 0.0))
    with pytest.raises(MeasureError):
        ring.figures([(time, value + 20e-6 * math.sin(1.7 * n)) for n, (time, value) in enumerate(ring_trace(lambda since: 0.0))])


def test_ring_from_its_file(tmp_path):
    write_trace(tmp_path / "ring_vout.txt", ring_trace(damped(0.01, 0.6, 1.05e6)))
    result = run_module("peakstep.ring", tmp_path)
    assert result.returncode == 0, result.stdout
    assert printed(result)["decay"] == pytest.approx(0.6, abs=0.01)


# settling after the load steps to zero

EDGE_END = settle.FALL_AT + settle.EDGE


def settle_trace(after, during=lambda time: 1.2, before=1.19):
    return trace(lambda time: before if time < settle.FALL_AT else during(time) if time < EDGE_END else after(time), settle.STOP)


def test_settle_known_answer():
    # 100 mV over, falling with 1 us: within 12 mV after ln(100 / 12) us
    result = settle.figures(settle_trace(lambda time: 1.2 + 0.1 * math.exp(-(time - EDGE_END) / 1e-6)))
    assert result["settle_us"] == pytest.approx(math.log(100 / 12), abs=0.002)
    assert result["ripple_mv"] == pytest.approx(0, abs=1e-3)


def test_settle_within_the_band_throughout():
    result = settle.figures(settle_trace(lambda time: 1.2 + 0.01 * math.exp(-(time - EDGE_END) / 1e-6), during=lambda time: 1.3))
    assert result["settle_us"] == 0
    assert result["ripple_mv"] == pytest.approx(0, abs=1e-3)


def test_settle_sustained_oscillation():
    result = settle.figures(settle_trace(lambda time: 1.2 + 0.215 * math.sin(2 * math.pi * 1e6 * (time - EDGE_END))))
    assert result["ripple_mv"] == pytest.approx(430, abs=0.1)
    assert result["settle_us"] == pytest.approx(37.5, abs=0.02)


def test_settle_window_edges():
    # excursions just before the end of the edge and the ripple window do not count, just after they do
    def spikes(*places):
        return lambda time: 1.2 + (0.02 if any(abs(time - place) < 0.5e-9 for place in places) else 0.0)
    result = settle.figures(settle_trace(spikes(), during=spikes(EDGE_END - 10e-9)))
    assert result["settle_us"] == 0
    assert result["ripple_mv"] == 0
    assert settle.figures(settle_trace(spikes(EDGE_END + 10e-9)))["settle_us"] == pytest.approx(0.01, abs=1e-6)
    assert settle.figures(settle_trace(spikes(20e-6 - 10e-9)))["ripple_mv"] == 0
    assert settle.figures(settle_trace(spikes(20e-6 + 10e-9)))["ripple_mv"] == pytest.approx(20, abs=1e-6)


def test_settle_from_its_file(tmp_path):
    write_trace(tmp_path / "step_zero_vout.txt", settle_trace(lambda time: 1.2 + 0.1 * math.exp(-(time - EDGE_END) / 1e-6)))
    result = run_module("peakstep.settle", tmp_path)
    assert result.returncode == 0, result.stdout
    assert printed(result)["settle_us"] == pytest.approx(math.log(100 / 12), abs=0.002)


@pytest.mark.parametrize("module, name, samples", [
    ("peakstep.ring", "ring_vout.txt", lambda: ring_trace(damped(0.01, 0.3, 1e6))),
    ("peakstep.settle", "step_zero_vout.txt", lambda: settle_trace(lambda time: 1.2)),
])
def test_missing_short_and_garbled_input(tmp_path, module, name, samples):
    assert run_module(module, tmp_path).returncode == 1
    whole = samples()
    write_trace(tmp_path / name, whole[:len(whole) // 2])
    assert run_module(module, tmp_path).returncode == 1
    write_trace(tmp_path / name, whole)
    with open(tmp_path / name, "a") as handle:
        handle.write("4.0e-05 one.2\n")
    result = run_module(module, tmp_path)
    assert result.returncode == 1 and result.stdout.startswith("Error")
    (tmp_path / name).write_text("0 1.2\n1e-6 nan\n")
    assert run_module(module, tmp_path).returncode == 1
