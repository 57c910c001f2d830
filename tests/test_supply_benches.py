import subprocess
import sys
from pathlib import Path

import pytest

from peakstep import floor, power_on_slow, sags
from peakstep.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def run_module(module, folder):
    return subprocess.run([sys.executable, "-m", module, str(folder)], cwd=ROOT, capture_output=True, text=True)


def levels(code, vin):
    return {f"trim{bit}": vin if code >> bit & 1 else 0.0 for bit in range(5)}


# slow power-on

def startup_rows(code, stop, settle_at, vout_final=1.2, ready_at=None, vdd=1.8):
    """vout rising to vout_final by settle_at, ready from ready_at (settle_at if None), samples every 0.1 us."""
    rows = []
    ready_at = settle_at if ready_at is None else ready_at
    for n in range(int(round(stop / 0.1e-6)) + 1):
        time = n * 0.1e-6
        vout = vout_final * min(1.0, time / settle_at)
        high = time >= ready_at
        rows.append({"time": time, "vout": vout, "ready": vdd if high else 0.0, "cal": 0.0 if high else vdd}
                    | levels(code, vdd))
    return rows


def test_power_on_slow_known_answer():
    end = power_on_slow.ramp_end(1.8)
    assert end == pytest.approx(370e-6)
    steady = startup_rows(13, 80e-6, 50e-6)
    slow = startup_rows(14, end + 101e-6, end - 20e-6, vout_final=1.2042)
    result = power_on_slow.figures(steady, slow, 1.8)
    assert result["steady_code"] == 13
    assert result["code"] == 14
    assert result["code_diff_lsb"] == 1
    assert result["ready"] == 1
    assert result["error_mv"] == pytest.approx(4.2, abs=1e-6)


def test_power_on_slow_code_two_steps_away_and_ready_late():
    end = power_on_slow.ramp_end(1.65)
    steady = startup_rows(16, 80e-6, 50e-6, vdd=1.65)
    slow = startup_rows(18, end + 101e-6, end - 20e-6, ready_at=end + 100.5e-6, vdd=1.65)
    result = power_on_slow.figures(steady, slow, 1.65)
    assert result["code_diff_lsb"] == 2
    assert result["ready"] == 0


def test_power_on_slow_missing_and_short_input(tmp_path):
    assert run_module("peakstep.power_on_slow", tmp_path).returncode == 1
    end = power_on_slow.ramp_end(1.8)
    with pytest.raises(MeasureError):
        power_on_slow.figures(startup_rows(16, 80e-6, 50e-6), startup_rows(16, end + 50e-6, end - 20e-6), 1.8)


# sags with the logic

def sag_rows(stop, vin_at, vout_at, ready_at, sar_en_at, code_at):
    """Rows every 0.1 us; each *_at maps a time to the value it holds from then on."""
    def value(table, time):
        return [level for start, level in sorted(table) if time >= start][-1]

    rows = []
    for n in range(int(round(stop / 0.1e-6)) + 1):
        time = n * 0.1e-6
        vin = value(vin_at, time)
        row = {"time": time, "vin": vin, "vout": value(vout_at, time), "cal": 0.0,
               "ready": vin * value(ready_at, time), "sar_en": vin * value(sar_en_at, time)}
        rows.append(row | levels(value(code_at, time), vin))
    return rows


def test_held_sag_keeps_code_and_ready():
    sag_at, low, stop = sags.BENCHES["supply_sag_held"]
    back = sag_at + 2 * sags.EDGE + low
    rows = sag_rows(stop, [(0, 1.8), (sag_at, 1.25), (back, 1.8)], [(0, 1.2), (sag_at + 0.5e-6, 1.15), (back, 1.2), (110e-6, 1.206)],
                    [(0, 1)], [(0, 1)], [(0, 19)])
    result = sags.held(rows, sag_at, back, stop)
    assert result["ready"] == 1
    assert result["code_change"] == 0
    assert result["error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert result["dip_mv"] == pytest.approx(50, abs=1e-6)


def test_held_sag_that_drops_ready_or_changes_the_code():
    sag_at, low, stop = sags.BENCHES["supply_sag_held"]
    back = sag_at + 2 * sags.EDGE + low
    rows = sag_rows(stop, [(0, 1.8)], [(0, 1.2)], [(0, 1), (80e-6, 0), (80.2e-6, 1)], [(0, 1)], [(0, 19), (90e-6, 18)])
    result = sags.held(rows, sag_at, back, stop)
    assert result["ready"] == 0
    assert result["code_change"] == 1


def test_deep_sag_resets_and_trims_again():
    sag_at, low, stop = sags.BENCHES["supply_sag_deep"]
    back = sag_at + 2 * sags.EDGE + low
    rows = sag_rows(stop, [(0, 1.8), (sag_at, 0.8), (back, 1.8)], [(0, 1.2), (sag_at, 0.7), (back + 60e-6, 1.2071)],
                    [(0, 1), (sag_at + 0.5e-6, 0), (back + 50e-6, 1)], [(0, 1), (sag_at + 0.5e-6, 0), (back, 1)],
                    [(0, 19), (sag_at + 0.5e-6, 16), (back + 42e-6, 19)])
    result = sags.rerun(rows, sag_at, back, stop)
    assert result["reset"] == 1
    assert result["ready_fell"] == 1
    assert result["ready"] == 1
    assert result["code"] == 19
    assert result["error_mv"] == pytest.approx(7.1, abs=1e-6)
    assert result["ready_us"] == pytest.approx(50, abs=0.11)


def test_search_sag_without_a_reset():
    sag_at, low, stop = sags.BENCHES["supply_sag_search"]
    back = sag_at + 2 * sags.EDGE + low
    rows = sag_rows(stop, [(0, 1.8), (sag_at, 1.4), (back, 1.8)], [(0, 1.2)], [(0, 0), (50e-6, 1)], [(0, 1)], [(0, 31)])
    result = sags.rerun(rows, sag_at, back, stop)
    assert result["reset"] == 0
    assert result["ready"] == 1


def test_sags_missing_ambiguous_and_short_input(tmp_path):
    assert run_module("peakstep.sags", tmp_path).returncode == 1
    (tmp_path / "supply_sag_deep_wave.txt").write_text("0 1\n")
    (tmp_path / "supply_sag_held_wave.txt").write_text("0 1\n")
    assert run_module("peakstep.sags", tmp_path).returncode == 1
    (tmp_path / "supply_sag_held_wave.txt").unlink()
    assert run_module("peakstep.sags", tmp_path).returncode == 1
    sag_at, low, stop = sags.BENCHES["supply_sag_deep"]
    back = sag_at + 2 * sags.EDGE + low
    with pytest.raises(MeasureError):
        sags.rerun(sag_rows(back + 50e-6, [(0, 1.8)], [(0, 1.2)], [(0, 1)], [(0, 1)], [(0, 16)]), sag_at, back, stop)


# floor of the rising threshold

def test_floor_from_the_top_down():
    assert floor.floor({1.0: 31, 1.1: 16, 1.2: 16, 1.8: 16}, 16) == 1.1
    assert floor.floor({1.0: 16, 1.1: 15, 1.2: 16, 1.8: 16}, 16) == 1.2
    assert floor.floor({1.0: 16, 1.1: None, 1.2: 16, 1.8: 16}, 16) == 1.2


def test_bypass_and_supply_edits():
    body = "Xldo vin 0 vout vref ibias cal eq t0 t1 t2 t3 t4 cmp en sar_en ldo\nXlogic vin 0 clk sar_en cmp cal ready trim_logic\n"
    assert "Xlogic vin 0 clk en cmp" in floor.bypassed(body)
    with pytest.raises(MeasureError):
        floor.bypassed("Xlogic vin 0 clk en cmp trim_logic\n")
    assert ".param vdd=1.25\n" in floor.supplied("* h\n.param vdd=1.8\n", 1.25)
    with pytest.raises(MeasureError):
        floor.supplied("* h\n", 1.25)
