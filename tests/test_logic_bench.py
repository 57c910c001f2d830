import subprocess
import sys

import pytest

from peakstep import logic
from peakstep.measure import ROOT, MeasureError

def figures_of(text):
    return {name: int(value) for name, value in logic.FIGURE.findall(text)}


def test_cases_cover_every_code_and_both_sides_of_each_boundary():
    listed = logic.cases()
    assert {code for _, _, code in listed} == set(range(32))

    binary = {trip: code for trip, weights, code in listed if weights == logic.BINARY_UV}
    for code in range(1, 32):
        boundary = -logic.LSB_UV * code
        assert binary[boundary + 1] == code - 1
        assert binary[boundary] == code
        assert binary[boundary - 1] == code
    assert binary[logic.BEYOND_UV] == 0
    assert binary[-31 * logic.LSB_UV - logic.BEYOND_UV] == 31

    for weights in logic.DACS_UV.values():
        trips = {trip for trip, other, _ in listed if other == weights}
        for code in range(1, 32):
            boundary = -sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            assert {boundary - 1, boundary, boundary + 1} <= trips


def test_large_msb_skips_codes():
    # bit 4 is cleared at -25 mV, and 01111 adds only 21 mV
    assert logic.expected_code(-25000, logic.DACS_UV["msb_large"]) == 15
    assert logic.expected_code(-25000, logic.BINARY_UV) == 17


def test_bench_runs_every_case_in_both_simulators(tmp_path):
    done = subprocess.run([sys.executable, "-m", "peakstep.logic", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = figures_of(done.stdout)
    assert {"failures", "unknown_outputs"} <= set(figures)
    assert figures["verilator_cases"] == figures["icarus_cases"] == len(logic.cases())
    for simulator in logic.SIMULATORS:
        assert (tmp_path / f"{simulator}_trim_sar_bench.log").is_file()
        assert (tmp_path / f"{simulator}_trim_sar_reset.log").is_file()


def test_missing_source_is_an_error(tmp_path):
    with pytest.raises(MeasureError):
        logic.main(tmp_path, source=tmp_path / "trim_sar.sv")


def test_rtl_that_does_not_compile_is_an_error(tmp_path, capsys):
    broken = tmp_path / "trim_sar.sv"
    broken.write_text(logic.SOURCE.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(MeasureError, match="failed"):
        logic.main(tmp_path, source=broken)
    assert "failures =" not in capsys.readouterr().out


def test_output_without_its_figures_is_an_error():
    with pytest.raises(MeasureError):
        logic.read_figures("cases = 3\n", ("cases", "failures"), "bench.log")
    with pytest.raises(MeasureError):
        logic.read_figures("cases = 3\nfailures = 0\nfailures = 0\n", ("cases", "failures"), "bench.log")
    with pytest.raises(MeasureError):
        logic.read_figures("failure: case 1: final code\ncases = 3\nfailures = 0\n", ("cases", "failures"), "bench.log")
    assert logic.read_figures("cases = 3\nfailures = 0\n", ("cases", "failures"), "bench.log") == {"cases": 3, "failures": 0}
