import re
import math
import subprocess
import sys
from pathlib import Path

import pytest

from peakstep import butterworth, decks, drift, lightload, loopgain, power_on, sag, shift, startup, step
from peakstep import measure
from peakstep.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def run_module(module, folder):
    return subprocess.run([sys.executable, "-m", module, str(folder)], cwd=ROOT, capture_output=True, text=True)


# loop gain

def write_tian(folder, true_gain, forward_impedance, return_impedance, frequencies):
    """Both runs of the loop bench for a return network of gain -A and impedance Zo into an input of Zi."""
    voltage, current = [], []
    for frequency in frequencies:
        gain = true_gain(frequency) * (forward_impedance + return_impedance) / forward_impedance
        forward = forward_impedance / (return_impedance + (gain + 1) * forward_impedance)
        returned = forward - 1
        forward_current = return_impedance / (return_impedance + (gain + 1) * forward_impedance)
        probe = -forward_current
        voltage.append(f"{frequency:.9e} {returned.real:.12e} {returned.imag:.12e} {frequency:.9e} {forward.real:.12e} {forward.imag:.12e}")
        current.append(f"{frequency:.9e} {probe.real:.12e} {probe.imag:.12e}")
    Path(folder, "loop_voltage.txt").write_text("\n".join(voltage) + "\n")
    Path(folder, "loop_current.txt").write_text("\n".join(current) + "\n")


def sweep():
    return [10 ** (k / 40) for k in range(0, 321)]


def integrator_with_pole(unity, pole):
    return lambda f: unity / (1j * f) / (1 + 1j * f / pole)


def test_phase_margin_of_known_loop(tmp_path):
    # T = fu / (j f) / (1 + j f / fp) with fp = 100 kHz and fu = sqrt(2) fp crosses at fp with 45 degrees;
    # a double pole at 30 MHz takes 0.38 degrees there and brings the phase to -180 degrees inside the band
    def loop(f):
        return integrator_with_pole(math.sqrt(2) * 1e5, 1e5)(f) / (1 + 1j * f / 3e7) ** 2
    write_tian(tmp_path, loop, 1e3, 1e3, sweep())
    result = run_module("peakstep.loopgain", tmp_path)
    assert result.returncode == 0, result.stdout
    figures = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    assert float(figures["phase_margin_deg"]) == pytest.approx(45 - 2 * math.degrees(math.atan(1e5 / 3e7)), abs=0.3)
    assert float(figures["crossover_hz"]) == pytest.approx(1e5, rel=0.01)
    assert float(figures["gain_margin_db"]) > 40


def test_loop_without_a_phase_crossing_fails(tmp_path):
    # one pole and an integrator never reach -180 degrees, so the run has no gain margin and must fail by name
    write_tian(tmp_path, integrator_with_pole(math.sqrt(2) * 1e5, 1e5), 1e3, 1e3, sweep())
    result = run_module("peakstep.loopgain", tmp_path)
    assert result.returncode == 1
    assert "gain_margin_db" not in result.stdout
    assert str(tmp_path) in result.stdout and "-180" in result.stdout


def test_gain_margin_of_known_loop(tmp_path):
    # T = 4 / (1 + j f / fp)^3 reaches -180 degrees at sqrt(3) fp, where its gain is 4 / 8
    write_tian(tmp_path, lambda f: 4 / (1 + 1j * f / 1e5) ** 3, 1e3, 1e3, sweep())
    gain = loopgain.loop_gain(loopgain.read_complex(tmp_path / "loop_voltage.txt", 2),
                              loopgain.read_complex(tmp_path / "loop_current.txt", 1))
    assert loopgain.gain_margin_db(gain) == pytest.approx(20 * math.log10(2), abs=0.05)


def test_resonance_after_the_crossover_sets_the_margin():
    # an integrator crossing at 100 kHz with 90 degrees, then a resonance of Q 60 at 3 MHz that lifts the gain
    # over one again with its phase near -180 degrees: the margin where it falls back is the one reported
    def loop(f):
        s = 1j * f / 3e6
        return 1e5 / (1j * f) / (1 + s / 60 + s ** 2)
    frequencies = [10 ** (k / 200) for k in range(0, 1800)]
    gain = [(f, loop(f)) for f in frequencies]
    first = next(f for f, value in gain if abs(value) <= 1)
    _, crossover, margin = loopgain.margins(gain)
    assert crossover > 2 * first
    assert margin < 45


def test_loading_is_removed(tmp_path):
    # an input as low as the return impedance halves the open-circuit gain; Tian's method must not see that
    for forward_impedance in (1e2, 1e6):
        write_tian(tmp_path, integrator_with_pole(2e5, 1e6), forward_impedance, 1e4, sweep())
        gain = loopgain.loop_gain(loopgain.read_complex(tmp_path / "loop_voltage.txt", 2),
                                  loopgain.read_complex(tmp_path / "loop_current.txt", 1))
        _, crossover, margin = loopgain.margins(gain)
        assert crossover == pytest.approx(2e5 / math.sqrt(1 + (crossover / 1e6) ** 2), rel=0.01)
        assert margin == pytest.approx(90 - math.degrees(math.atan(crossover / 1e6)), abs=0.3)


def test_positive_feedback_shows_no_margin(tmp_path):
    write_tian(tmp_path, lambda f: -integrator_with_pole(math.sqrt(2) * 1e5, 1e5)(f), 1e3, 1e3, sweep())
    gain = loopgain.loop_gain(loopgain.read_complex(tmp_path / "loop_voltage.txt", 2),
                              loopgain.read_complex(tmp_path / "loop_current.txt", 1))
    with pytest.raises(MeasureError):
        loopgain.margins(gain)


def test_loop_missing_and_garbled_input(tmp_path):
    assert run_module("peakstep.loopgain", tmp_path).returncode == 1
    write_tian(tmp_path, integrator_with_pole(1e5, 1e6), 1e3, 1e3, sweep())
    (tmp_path / "loop_current.txt").write_text("1e3 garbage\n")
    result = run_module("peakstep.loopgain", tmp_path)
    assert result.returncode == 1 and result.stdout.startswith("Error")


def test_loop_that_never_crosses():
    flat = [(10.0 ** k, complex(100, 0)) for k in range(6)]
    with pytest.raises(MeasureError):
        loopgain.margins(flat)


# load step

def piecewise(points, stop=45e-6, spacing=1e-9):
    """Samples of a piecewise-linear waveform through (time, value) points."""
    samples, index = [], 0
    for n in range(int(round(stop / spacing)) + 1):
        time = n * spacing
        while index + 1 < len(points) - 1 and time > points[index + 1][0]:
            index += 1
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        share = 0 if t1 == t0 else min(max((time - t0) / (t1 - t0), 0), 1)
        samples.append((time, v0 + share * (v1 - v0)))
    return samples


def release_dip_waveform(heavy_low):
    return piecewise([(0, 1.2), (5e-6, 1.2), (6e-6, heavy_low), (8e-6, 1.195), (25e-6, 1.195),
                      (26e-6, 1.3), (27e-6, 1.05), (28e-6, 1.2), (45e-6, 1.2)])


def test_step_takes_excursions_over_both_edges():
    # the dip after the release (150 mV) is larger than the one after the load step (95 mV)
    result = step.figures(release_dip_waveform(1.1))
    assert result["undershoot_mv"] == pytest.approx(150, abs=0.1)
    assert result["overshoot_mv"] == pytest.approx(100, abs=0.1)
    assert result["recovery_heavy_us"] == pytest.approx(2.7484, abs=0.002)
    assert result["recovery_light_us"] == pytest.approx(2.92, abs=0.002)
    assert result["load_regulation_mv"] == pytest.approx(5, abs=0.01)


def test_step_worst_in_the_other_order():
    result = step.figures(release_dip_waveform(1.0))
    assert result["undershoot_mv"] == pytest.approx(195, abs=0.1)


def test_step_missing_and_garbled_input(tmp_path):
    assert run_module("peakstep.step", tmp_path).returncode == 1
    (tmp_path / "step_vout.txt").write_text("0 1.2\n1e-6 nan\n")
    assert run_module("peakstep.step", tmp_path).returncode == 1
    (tmp_path / "step_vout.txt").write_text("0 1.2\n20e-6 1.2\n")
    assert run_module("peakstep.step", tmp_path).returncode == 1


# start-up

def startup_rows(code, final, ready_at=50e-6, release_at=45e-6, vdd=1.8):
    rows = []
    for n in range(801):
        time = n * 0.1e-6
        vout = 0.0 if time < release_at else final * min(1.0, (time - release_at) / 5e-6)
        row = {"time": time, "vout": vout, "ready": vdd if time >= ready_at else 0.0, "cal": vdd if time < release_at else 0.0}
        row |= {f"trim{bit}": vdd if code >> bit & 1 else 0.0 for bit in range(5)}
        rows.append(row)
    return rows


def test_startup_known_answer():
    result = startup.figures(startup_rows(22, 1.2034), vdd=1.8)
    assert result["code"] == 22
    assert result["error_mv"] == pytest.approx(3.4, abs=1e-6)
    # vout enters the 1 % band at 45 us + 0.99 * 5 us
    assert result["ready_us"] == pytest.approx(45 + 4.95 - 2.2, abs=0.11)
    assert startup.figures(startup_rows(9, 1.1966), vdd=1.8)["error_mv"] == pytest.approx(3.4, abs=1e-6)


def test_startup_missing_and_garbled_input(tmp_path):
    assert run_module("peakstep.startup", tmp_path).returncode == 1
    (tmp_path / "startup_wave.txt").write_text("0 0 0 0\n")
    assert run_module("peakstep.startup", tmp_path).returncode == 1
    rows = startup_rows(5, 1.2)
    for row in rows:
        row["cal"] = 1.8
    with pytest.raises(MeasureError):
        startup.figures(rows, vdd=1.8)


# power-on from a supply ramp

def power_on_rows(code, late, ready_until=None, vdd=1.8):
    """vout settled at 1.2 V from 60 us, late (time, vout) points after it, ready high from 62 us until ready_until."""
    rows = []
    for n in range(1231):
        time = n * 0.1e-6
        vout = 0.0 if time < 55e-6 else 1.2 * min(1.0, (time - 55e-6) / 5e-6)
        for start, value in late:
            if time >= start:
                vout = value
        high = time >= 62e-6 and (ready_until is None or time < ready_until)
        row = {"time": time, "vout": vout, "ready": vdd if high else 0.0, "cal": 0.0 if high else vdd}
        row |= {f"trim{bit}": vdd if code >> bit & 1 else 0.0 for bit in range(5)}
        rows.append(row)
    return rows


def test_power_on_known_answer():
    result = power_on.figures(power_on_rows(17, [(100e-6, 1.2034)]), vdd=1.8)
    assert result["ready"] == 1
    assert result["code"] == 17
    assert result["error_mv"] == pytest.approx(3.4, abs=1e-6)
    assert result["ready_us"] == pytest.approx(62 - 21, abs=0.11)
    assert power_on.figures(power_on_rows(17, [(100e-6, 1.1966)]), vdd=1.8)["error_mv"] == pytest.approx(3.4, abs=1e-6)


def test_power_on_worst_of_its_window_in_both_orders():
    # the last microsecond before 121 us holds 1.205 V and 1.192 V, in either order
    for late in ([(120.2e-6, 1.205), (120.6e-6, 1.192)], [(120.2e-6, 1.192), (120.6e-6, 1.205)]):
        assert power_on.figures(power_on_rows(16, late), vdd=1.8)["error_mv"] == pytest.approx(8, abs=1e-6)


def test_power_on_ready_that_falls_or_never_rises():
    assert power_on.figures(power_on_rows(16, [], ready_until=120.5e-6), vdd=1.8)["ready"] == 0
    rows = power_on_rows(16, [], ready_until=0)
    result = power_on.figures(rows, vdd=1.8)
    assert result["ready"] == 0
    assert "ready_us" not in result


def test_power_on_missing_short_and_garbled_input(tmp_path):
    assert run_module("peakstep.power_on", tmp_path).returncode == 1
    (tmp_path / "power_on_wave.txt").write_text("0 0 0 0\n")
    assert run_module("peakstep.power_on", tmp_path).returncode == 1
    with pytest.raises(MeasureError):
        power_on.figures(power_on_rows(16, [])[:1000], vdd=1.8)


# supply sag

def sag_waveform(late):
    """vout at 1.2 V, down to 1.1 V in the sag, 1.35 V at the return, then late (time, vout) points."""
    points = [(0, 1.2), (10e-6, 1.2), (11e-6, 1.1), (31e-6, 1.1), (32e-6, 1.35), (33e-6, 1.2)]
    samples = piecewise(points + [(62e-6, 1.2)], stop=62e-6, spacing=10e-9)
    for start, value in late:
        samples = [(time, value if time >= start else level) for time, level in samples]
    return samples


def test_sag_known_answer():
    result = sag.figures(sag_waveform([(50e-6, 1.206)]))
    assert result["overshoot_mv"] == pytest.approx(150, abs=0.01)
    assert result["dip_mv"] == pytest.approx(100, abs=0.01)
    assert result["error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert result["vout_before_v"] == pytest.approx(1.2, abs=1e-9)


def test_sag_error_counts_only_from_ten_us_after_the_return():
    # 1.17 V from 41 us is before 10 us after the return (42 us) and does not count; 1.19 V from 41.99 us does
    result = sag.figures(sag_waveform([(41e-6, 1.17), (41.99e-6, 1.19)]))
    assert result["error_pct"] == pytest.approx(100 * 0.01 / 1.2, abs=1e-6)


def test_sag_worst_in_both_orders():
    for late in ([(45e-6, 1.209), (55e-6, 1.195)], [(45e-6, 1.195), (55e-6, 1.209)]):
        assert sag.figures(sag_waveform(late))["error_pct"] == pytest.approx(0.75, abs=1e-6)


def test_sag_missing_short_and_garbled_input(tmp_path):
    assert run_module("peakstep.sag", tmp_path).returncode == 1
    (tmp_path / "supply_sag_vout.txt").write_text("0 1.2\n1e-6 nan\n")
    assert run_module("peakstep.sag", tmp_path).returncode == 1
    (tmp_path / "supply_sag_vout.txt").write_text("0 1.2\n40e-6 1.2\n")
    assert run_module("peakstep.sag", tmp_path).returncode == 1


# butterworth placement

def test_placement_known_answer():
    gbw, c1, c2 = butterworth.placement(20e-6, 5e-6, 15e-6, 2.02e-3, 100e-12, 0.5)
    assert gbw == pytest.approx(5e6)
    assert c1 == pytest.approx(2e-12)
    assert c2 == pytest.approx(2.02e-12)


def test_placement_refuses_bad_input():
    with pytest.raises(ValueError):
        butterworth.placement(20e-6, 5e-6, 15e-6, 19e-6, 100e-12, 0.5)
    with pytest.raises(ValueError):
        butterworth.placement(-20e-6, 5e-6, 15e-6, 2e-3, 100e-12, 0.5)
    with pytest.raises(ValueError):
        butterworth.number("12x")


def test_placement_with_the_gate_capacitance():
    # the solved C2 must reproduce itself through gm3 C2 / (C2 + Cpg), and Cpg of zero changes nothing
    args = (20e-6, 5e-6, 15e-6, 2.02e-3, 100e-12, 0.5)
    assert butterworth.placement_with_gate(*args, 0.0) == pytest.approx(butterworth.placement(*args))
    gbw, c1, c2 = butterworth.placement_with_gate(*args, 1e-12)
    again = butterworth.placement(20e-6, 5e-6, 15e-6, 2.02e-3 * c2 / (c2 + 1e-12), 100e-12, 0.5)
    assert (gbw, c1, c2) == pytest.approx(again, rel=1e-5)
    assert c2 > 2.02e-12 and gbw < 5e6


def test_zero_of_the_resistor():
    # 1 / (2 pi C2 (Rz - 1 / gm3)) with 1 / gm3 of 1 kohm
    assert butterworth.zero_hz(1e-3, 1e-12, 1e3 + 1e6 / (2 * math.pi)) == pytest.approx(1e6)
    with pytest.raises(ValueError):
        butterworth.zero_hz(1e-3, 1e-12, 900)


# held-code drift

def test_held_code_levels():
    body = drift.held(decks.stimulus(), 22, 1.8)
    levels = dict(re.findall(r"(?m)^Vhold_(\w+) hold_\w+ 0 (\S+)$", body))
    assert levels == {"cal": "0", "eq": "0", "trim0": "0", "trim1": "1.8", "trim2": "1.8", "trim3": "0", "trim4": "1.8"}
    assert "Xlogic" not in body and "trim_logic" not in body
    assert "meas tran vout_held" in body


def test_held_code_refuses_a_deck_without_logic(monkeypatch, tmp_path):
    with pytest.raises(MeasureError):
        drift.held("Vsup sup 0 1.8\n.control\n.endc", 3, 1.8)
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(MeasureError):
        decks.header(temperature=85)
    header.write_text(".temp 27\n.option seed=1\n")
    with pytest.raises(MeasureError):
        decks.header(temperature=85)


def test_drift_runs_keep_the_corner_supply(monkeypatch, tmp_path):
    # the stimulus must not set vdd, or it would replace the corner's supply in the header
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=1.65\n.option seed=3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    for deck in (decks.header(temperature=85) + drift.calibrated(decks.stimulus()), decks.header(temperature=85) + drift.held(decks.stimulus(), 16, 1.65)):
        assert re.findall(r"(?m)^\.param vdd=.*$", deck) == [".param vdd=1.65"]
        assert re.findall(r"(?m)^\.temp .*$", deck) == [".temp 85"]


# lowest load that keeps the margin

def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},deg,schematic\n" for row, where, value in lines))


def test_lowest_stable_load_in_both_orders(tmp_path):
    points = [("0.0", -80), ("10u", -20), ("20u", 50), ("30u", 60)]
    for order in (points, points[::-1]):
        lines = [("phase_margin", f"fast_hot cload=100p iload={load}", 99) for load, _ in order]
        lines += [("phase_margin_light", f"fast_hot cload=100p iload={load}", margin) for load, margin in order]
        write_values(tmp_path / "values.csv", lines)
        margins = lightload.read_margins(tmp_path / "values.csv", ["fast_hot"], ["100p"], ["0", "10u", "20u", "30u"])
        found = sorted(margins[("fast_hot", "100p")].items())
        assert [load for load, _ in found] == pytest.approx([0.0, 10e-6, 20e-6, 30e-6])
        assert [margin for _, margin in found] == [-80, -20, 50, 60]
        assert lightload.lowest_stable(margins[("fast_hot", "100p")]) == pytest.approx(20e-6)


def test_lowest_stable_load_stops_at_a_dip():
    # 45 degrees at no load does not count when a heavier load of the sweep misses it
    assert lightload.lowest_stable({0.0: 50, 10e-6: 40, 20e-6: 60}) == pytest.approx(20e-6)
    assert lightload.lowest_stable({0.0: 50, 10e-6: 46}) == 0.0
    assert lightload.lowest_stable({0.0: 50, 10e-6: 44.9}) is None


def test_light_load_grid_around_the_threshold():
    loads = lightload.grid(["0", "10u", "100u"], 54e-6).split(",")
    assert loads[0] == "0" and loads[-1] == "100u"
    grid = [lightload.number(load) for load in loads if load not in ("0", "10u", "100u")]
    assert grid[0] == pytest.approx(22e-6) and grid[-1] == pytest.approx(80e-6)
    assert all(b - a == pytest.approx(2e-6) for a, b in zip(grid, grid[1:]))
    # a point of the grid that is also given appears once
    assert lightload.grid(["30u"], 50e-6).split(",").count("30u") == 1


def test_keeper_threshold_from_its_row(tmp_path):
    config = tmp_path / "config.toml"
    row = '[[spec]]\nname = "phase_margin_keeper"\nat = {{iload = [{loads}], cload = ["20p"]}}\n'
    config.write_text(row.format(loads='"0", "54u"'))
    assert lightload.keeper_threshold(config) == pytest.approx(54e-6)
    for loads in ('"0"', '"0", "40u", "54u"'):
        config.write_text(row.format(loads=loads))
        with pytest.raises(lightload.MeasureError):
            lightload.keeper_threshold(config)
    config.write_text(row.format(loads='"0", "54u"') * 2)
    with pytest.raises(lightload.MeasureError):
        lightload.keeper_threshold(config)


def test_light_load_missing_and_garbled_input(tmp_path):
    values = tmp_path / "values.csv"

    def run(*grid):
        arguments = ["--corners", "typical", "--cloads", "20p,100p", "--loads", ",".join(grid) or "5u"]
        return subprocess.run([sys.executable, "-m", "peakstep.lightload", str(values), *arguments], cwd=ROOT,
                              capture_output=True, text=True)

    assert run().returncode == 1
    both = [("phase_margin_light", "typical cload=20p iload=5u", 70), ("gain_margin_light", "typical cload=20p iload=5u", 9),
            ("phase_margin_light", "typical cload=100p iload=5u", 70), ("gain_margin_light", "typical cload=100p iload=5u", 7)]
    write_values(values, both)
    assert run("5u").returncode == 0
    # a point without its gain margin
    write_values(values, both[:3])
    assert run("5u").returncode == 1
    write_values(values, [("phase_margin_light", "typical cload=20p iload=5u", 70),
                          ("phase_margin_light", "typical cload=100p iload=5u", 70)])
    # a point that did not run, a point not asked for, a garbled value, a point without its load
    assert run("5u", "10u").returncode == 1
    write_values(values, [("phase_margin_light", "typical cload=20p iload=5u", 70)])
    assert run("5u").returncode == 1
    write_values(values, [("phase_margin_light", "typical cload=20p iload=5u", 70),
                          ("phase_margin_light", "typical cload=100p iload=5u", "nan?")])
    assert run("5u").returncode == 1
    write_values(values, [("phase_margin_light", "typical cload=20p iload=5u", 70),
                          ("phase_margin_light", "typical cload=100p", 70)])
    assert run("5u").returncode == 1


def test_light_load_lists_both_margins_of_every_seed(tmp_path):
    values = tmp_path / "values.csv"
    rows = []
    for load, phase, gain in (("0", 60, 7.5), ("10u", 62, 8.0)):
        rows += [("phase_margin_light", f"fast_hot cload=100p iload={load}", phase),
                 ("gain_margin_light", f"fast_hot cload=100p iload={load}", gain)]
        for sample in (1, 2):
            rows += [("phase_margin_keeper", f"fast_hot cload=100p iload={load} sample {sample}", phase - sample),
                     ("gain_margin_keeper", f"fast_hot cload=100p iload={load} sample {sample}", gain - sample)]
    write_values(values, rows)
    both = lightload.read_both(values, ["fast_hot"], ["100p"], ["0", "10u"])
    assert both[("fast_hot", "100p", None)][0.0] == (60, 7.5)
    assert [both[("fast_hot", "100p", 2)][load] for load in sorted(both[("fast_hot", "100p", 2)])] == [(58, 5.5), (60, 6.0)]
    result = subprocess.run([sys.executable, "-m", "peakstep.lightload", str(values), "--corners", "fast_hot",
                             "--cloads", "100p", "--loads", "0,10u"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert "fast_hot cload=100p sample 2: least gain margin 5.50 dB at 0 uA" in result.stdout
    # a seed that lost one of its points
    write_values(values, rows[:-1])
    with pytest.raises(MeasureError):
        lightload.read_both(values, ["fast_hot"], ["100p"], ["0", "10u"])


# blocks at the crossings

CROSSINGS = """
[[corner]]
name = "cold"
process = "ss"
vdd = 1.65
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.65
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "tail"
figure = "bias.tail_ua"
min = 1.8
max = 2.2
unit = "uA"
about = "tail current"

[[spec]]
name = "margin"
figure = "loop.phase_margin_deg"
min = 45
unit = "deg"
about = "phase margin"

[[spec]]
name = "margin_with_mismatch"
figure = "loop.phase_margin_deg"
min = 45
samples = 16
"""


def write_crossings(folder, lines):
    (folder / "crossings.toml").write_text(CROSSINGS)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line},x,schematic\n" for line in lines))
    return subprocess.run([sys.executable, "-m", "peakstep.crossings", str(folder / "crossings.toml"), str(folder / "values.csv"),
                           str(folder / "crossings.md"), "--corners", "cold,hot"], cwd=ROOT, capture_output=True, text=True)


def test_crossings_judge_each_block_at_each_crossing(tmp_path):
    lines = ["tail,cold,1.9", "tail,hot,2.3", "margin,cold cload=20p iload=100u,60", "margin,hot cload=20p iload=100u,44.9",
             "margin,cold cload=100p iload=100u,61", "margin,hot cload=100p iload=100u,62"]
    for order in (lines, lines[::-1]):
        done = write_crossings(tmp_path, order)
        assert done.returncode == 0, done.stderr
        text = (tmp_path / "crossings.md").read_text()
        rows = {tuple(cell.strip() for cell in line.split("|")[1:3]): line for line in text.split("\n") if line.startswith("| bias") or line.startswith("| loop")}
        assert rows[("bias", "cold")].split("|")[4].strip() == "met"
        assert rows[("bias", "hot")].split("|")[4].strip() == "missed"
        assert rows[("loop", "cold")].split("|")[4].strip() == "met"
        assert rows[("loop", "hot")].split("|")[4].strip() == "missed"
        misses = [line for line in text.split("\n") if line.startswith("- ")]
        assert len(misses) == 2
        assert any("tail current, 2.3 against 1.8 to 2.2 uA" in line for line in misses)
        assert any("phase margin at cload=20p iload=100u, 44.9 against at least 45 deg" in line for line in misses)


def test_crossings_missing_and_garbled_input(tmp_path):
    # a row without a value at a crossing, a garbled value, no values file
    assert write_crossings(tmp_path, ["tail,cold,1.9", "tail,hot,2.0", "margin,cold cload=20p,60"]).returncode == 1
    assert write_crossings(tmp_path, ["tail,cold,1.9", "tail,hot,two", "margin,cold,60", "margin,hot,60"]).returncode == 1
    assert write_crossings(tmp_path, ["tail,cold,1.9", "tail,hot,2.0", "margin,cold,60", "margin,hot,60"]).returncode == 0
    (tmp_path / "values.csv").unlink()
    done = subprocess.run([sys.executable, "-m", "peakstep.crossings", str(tmp_path / "crossings.toml"), str(tmp_path / "values.csv"),
                           str(tmp_path / "crossings.md"), "--corners", "cold,hot"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1


# mismatch of the loop and the quiescent current

SCHEMATIC_ROWS = """
[[spec]]
name = "phase_margin_mismatch"
figure = "loop.phase_margin_deg"
min = 45

[[spec]]
name = "quiescent_mismatch"
figure = "branches.iq_ua"
max = 30

[[spec]]
name = "mf2_idle_mismatch"
figure = "branches.mf2_ua"
max = 6
"""


def run_mismatch(folder, lines, count=3):
    (folder / "schematic.toml").write_text(SCHEMATIC_ROWS)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line},x,schematic\n" for line in lines))
    return subprocess.run([sys.executable, "-m", "peakstep.mismatch", str(folder / "schematic.toml"), str(folder / "values.csv"),
                           str(folder / "mismatch.md"), "--corners", "typical", "--samples", str(count), "--command", "sim"],
                          cwd=ROOT, capture_output=True, text=True)


def mismatch_lines(margins, currents, idles):
    lines = [f"phase_margin_mismatch,typical cload=100p iload=70u sample {k},{v}" for k, v in enumerate(margins, 1)]
    lines += [f"quiescent_mismatch,typical sample {k},{v}" for k, v in enumerate(currents, 1)]
    lines += [f"mf2_idle_mismatch,typical sample {k},{v}" for k, v in enumerate(idles, 1)]
    return lines


def test_mismatch_worst_seeds_in_both_orders(tmp_path):
    lines = mismatch_lines([60, 44, 70], [8, 31, 9], [1.5, 1.2, 1.8])
    for order in (lines, lines[::-1]):
        done = run_mismatch(tmp_path, order)
        assert done.returncode == 0, done.stderr
        rows = {line.split("|")[2].strip(): [cell.strip() for cell in line.split("|")[3:7]]
                for line in (tmp_path / "mismatch.md").read_text().split("\n") if line.startswith("| typical")}
        assert rows["phase margin at cload=100p iload=70u (deg)"][:3] == ["44.0", "2", "58.0"]
        assert rows["quiescent current (uA)"][:3] == ["31", "2", "16"]
        assert rows["MF2 idle current (uA)"][:2] == ["1.8", "3"]
        listed = [line for line in (tmp_path / "mismatch.md").read_text().split("\n") if line.startswith("- ")]
        assert listed == ["- typical, sample 2: phase margin at cload=100p iload=70u 44",
                          "- typical, sample 2: quiescent current (uA) 31"]


def test_mismatch_missing_and_garbled_input(tmp_path):
    lines = mismatch_lines([60, 50, 70], [8, 9, 9], [1.5, 1.2, 1.8])
    assert run_mismatch(tmp_path, lines).returncode == 0
    assert run_mismatch(tmp_path, lines[1:]).returncode == 1
    assert run_mismatch(tmp_path, lines, count=4).returncode == 1
    assert run_mismatch(tmp_path, [line.replace(",8", ",eight") for line in lines]).returncode == 1
    assert run_mismatch(tmp_path, [line for line in lines if not line.startswith("mf2")]).returncode == 1


# schematic against extracted core

def write_deck(run, bench, corner, core):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    head = {"extracted": "* core, extracted by Magic\n", "schematic": "* core\n"}[core]
    body = ".subckt core vin vss\nCw0 n1 vss 2e-14\nCw1 n1 ta 1e-14\nCw2 ta pg 3e-15\nCw3 pg vout 9e-14\n"
    body += "Cw4 n1c vout 1.7e-13\nCw5 g2 pg 1e-14\nCw6 fb vss 1e-15\n.ends core\n"
    (folder / "cells.spice").write_text("* The cells of bench loop\n" + head + body)


def test_core_kind_from_the_decks(tmp_path):
    with pytest.raises(MeasureError):
        measure.leaf_kinds(tmp_path, ["core"])
    write_deck(tmp_path, "loop", "typical", "extracted")
    assert measure.leaf_kinds(tmp_path, ["core"])["core"] == "extracted"
    write_deck(tmp_path, "loop", "fast_hot", "schematic")
    with pytest.raises(MeasureError):
        measure.leaf_kinds(tmp_path, ["core"])


def test_worst_of_a_row_by_its_bound(tmp_path):
    lines = [("margin", "typical cload=20p", 70), ("margin", "slow_cold cload=100p", 60), ("margin", "fast_hot", 65)]
    for order in (lines, lines[::-1]):
        write_values(tmp_path / "values.csv", order)
        values = shift.read_values(tmp_path / "values.csv")
        assert shift.worst({"name": "margin", "min": 45}, values) == (60, "slow_cold cload=100p")
        assert shift.worst({"name": "margin", "max": 99}, values) == (70, "typical cload=20p")
    assert shift.worst({"name": "other", "min": 1}, values) is None


def test_shift_table_and_its_failures(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "core"\nlayout = "core.gds"\n'
                      '[[spec]]\nname = "margin"\nfigure = "loop.pm"\nmin = 45\nunit = "deg"\n')
    one, two = tmp_path / "one", tmp_path / "two"
    write_deck(one, "loop", "typical", "schematic")
    write_deck(two, "loop", "typical", "extracted")
    for run, margin in ((one, 74.0), (two, 70.0)):
        write_values(run / "spec" / "values.csv", [("margin", "typical", margin)])
    output = tmp_path / "shift.md"
    shift.main(config, one, two, output, "signoff sim", ["loop"])
    text = output.read_text()
    assert "| margin | at least 45 deg | 74 deg | typical | 70 deg | typical | -4 deg |" in text
    assert "| n1 | 30.0 fF | - | 30.0 fF |" in text
    assert "| vout | 260.0 fF | 50.0 fF | 310.0 fF |" in text
    # runs the wrong way round, and a row with no value in one run
    with pytest.raises(MeasureError):
        shift.main(config, two, one, output, "signoff sim", ["loop"])
    write_values(two / "spec" / "values.csv", [("other", "typical", 1.0)])
    with pytest.raises(MeasureError):
        shift.main(config, one, two, output, "signoff sim", ["loop"])
    # a configuration with no drawn leaf
    config.write_text('[[spec]]\nname = "margin"\nfigure = "loop.pm"\nmin = 45\nunit = "deg"\n')
    write_values(two / "spec" / "values.csv", [("margin", "typical", 70.0)])
    with pytest.raises(MeasureError):
        shift.main(config, one, two, output, "signoff sim", ["loop"])


def test_mismatch_run_sees_the_signed_threshold():
    """The loop's mismatch run in benches/schematic.toml holds no load and the sign-off's keeper threshold."""
    import tomllib

    threshold = lightload.keeper_threshold(ROOT / "signoff" / "ldo.toml")
    rows = tomllib.loads((ROOT / "benches" / "schematic.toml").read_text())["spec"]
    loads = [lightload.number(load) for row in rows if row["name"] == "phase_margin_mismatch" for load in row["at"]["iload"]]
    assert 0.0 in loads
    assert any(load == pytest.approx(threshold) for load in loads)
