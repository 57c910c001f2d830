"""trim_sar against the model's comparator, and its reset test, under Verilator and Icarus."""

import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

from peakstep import model
from peakstep.measure import ROOT, MeasureError, command

SOURCE = ROOT / "rtl" / "trim_sar.sv"
BENCH = ROOT / "benches" / "logic" / "trim_sar_bench.sv"
RESET = ROOT / "benches" / "logic" / "trim_sar_reset.sv"
SIMULATORS = ("verilator", "icarus")
TOOLS = ("verilator", "make", "iverilog", "vvp")
BUILD_JOBS = "4"

LSB_UV = 1400
BINARY_UV = tuple(LSB_UV << bit for bit in range(model.BITS))

# bit 4 1.4 times too large leaves a 10.4 mV gap from 01111 to 10000, and 0.8 times puts 10000 3.1 mV below 01111
DACS_UV = {
    "binary": BINARY_UV,
    "msb_large": BINARY_UV[:4] + (round(1.4 * BINARY_UV[4]),),
    "msb_small": BINARY_UV[:4] + (round(0.8 * BINARY_UV[4]),),
    "uneven": (1330, 2950, 5420, 11630, 21870),
}
BEYOND_UV = 10000

FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)
FAILURE = re.compile(r"^failure: ", re.MULTILINE)


def expected_code(trip_uv, weights_uv):
    """The model's final code, in exact arithmetic so that a trip point on a boundary stays on it."""
    parameters = model.Parameters(trip_mv=Fraction(trip_uv, 1000), weights_mv=tuple(Fraction(weight, 1000) for weight in weights_uv),
                                  offset_mv=0, ratio=0.5)
    return model.search(parameters)


def trips_uv(weights_uv):
    """Trip points 1 uV above, on and 1 uV below each trial code's boundary, beyond both ends of the range, and for the
    binary DAC in the middle of each code's window."""
    codes = range(1, 1 << model.BITS)
    boundaries = [0] + [-sum(weight for bit, weight in enumerate(weights_uv) if code >> bit & 1) for code in codes]
    trips = [boundary + step for boundary in boundaries for step in (1, 0, -1)]
    trips += [BEYOND_UV, min(boundaries) - BEYOND_UV]
    if weights_uv == BINARY_UV:
        trips += [-LSB_UV * code - LSB_UV // 2 for code in range(1 << model.BITS)]
    return list(dict.fromkeys(trips))


def cases():
    """(trip, weights, code) of every case, in uV."""
    return [(trip, weights, expected_code(trip, weights)) for weights in DACS_UV.values() for trip in trips_uv(weights)]


def write_cases(path, listed):
    path.write_text("".join(f"{trip} {' '.join(map(str, weights))} {code}\n" for trip, weights, code in listed))


def run(arguments, log, what):
    try:
        done = subprocess.run([str(word) for word in arguments], capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"{what} could not start: {error}") from None
    with open(log, "a") as handle:
        handle.write(f"$ {' '.join(map(str, arguments))}\n{done.stdout}{done.stderr}\n")
    if done.returncode != 0:
        raise MeasureError(f"{what} failed with exit status {done.returncode}; see {log}")
    return done.stdout + done.stderr


def build(simulator, top, sources, folder, log):
    """The command that runs one top-level module."""
    if simulator == "verilator":
        objects = folder / "verilator" / top
        shutil.rmtree(objects, ignore_errors=True)
        objects.mkdir(parents=True)
        run(["verilator", "--binary", "--timing", "--build-jobs", BUILD_JOBS, "--top-module", top, "-Mdir", objects, "-o", top,
             *sources], log, f"the verilator build of {top}")
        return [objects / top]

    image = folder / "icarus" / f"{top}.vvp"
    image.parent.mkdir(parents=True, exist_ok=True)
    image.unlink(missing_ok=True)
    output = run(["iverilog", "-g2012", "-s", top, "-o", image, *sources], log, f"the icarus compile of {top}")
    # iverilog leaves out what it cannot compile with a 'sorry' and still exits 0
    if re.search(r"(?mi)sorry", output):
        raise MeasureError(f"iverilog could not compile all of {top}; see {log}")
    return ["vvp", "-n", image]


def read_figures(output, names, log):
    """Each name's number from a single 'name = N' line, and as many failure lines as failures says."""
    found = FIGURE.findall(output)
    figures = {}
    for name in names:
        values = [int(value) for word, value in found if word == name]
        if len(values) != 1:
            raise MeasureError(f"{log}: {len(values)} lines '{name} = N', expected one")
        figures[name] = values[0]
    printed = len(FAILURE.findall(output))
    if "failures" in figures and printed != figures["failures"]:
        raise MeasureError(f"{log}: {printed} failure lines against failures = {figures['failures']}")
    return figures


def simulate(simulator, top, sources, folder, plusargs, names):
    log = folder / f"{simulator}_{top}.log"
    log.unlink(missing_ok=True)
    output = run(build(simulator, top, sources, folder, log) + plusargs, log, f"the {simulator} run of {top}")
    return read_figures(output, names, log)


def main(folder, source=SOURCE):
    folder = Path(folder).resolve()
    source = Path(source).resolve()
    if not source.is_file():
        raise MeasureError(f"{source}: no such file")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)

    listed = cases()
    case_file = folder / "logic_cases.txt"
    write_cases(case_file, listed)

    results = {}
    for simulator in SIMULATORS:
        bench = simulate(simulator, "trim_sar_bench", [BENCH, source], folder, [f"+cases={case_file}"], ("cases", "failures"))
        if bench["cases"] != len(listed):
            raise MeasureError(f"{simulator} ran {bench['cases']} cases of the {len(listed)} in {case_file}")
        reset = simulate(simulator, "trim_sar_reset", [RESET, source], folder, [],
                         ("unknown_before_clock", "unknown_outputs", "failures"))
        results[simulator] = {"cases": bench["cases"], "bench_failures": bench["failures"], "reset_failures": reset["failures"],
                              "unknown_before_clock": reset["unknown_before_clock"], "unknown_outputs": reset["unknown_outputs"]}

    for simulator, figures in results.items():
        for name, value in figures.items():
            print(f"{simulator}_{name} = {value}")
    print(f"failures = {sum(figures['bench_failures'] + figures['reset_failures'] for figures in results.values())}")
    print(f"unknown_outputs = {results['icarus']['unknown_outputs']}")


if __name__ == "__main__":
    command(main)
