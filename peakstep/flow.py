"""trim_sar through the stock OpenROAD flow on sky130hd, and its slacks and violations from the routed design."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from peakstep.measure import ROOT, MeasureError, command

CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
ANTENNAS = ROOT / "flow" / "antennas.tcl"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ANTENNA = re.compile(r"^\[INFO ANT-\d+\] Found (\d+) (net|pin) violations\.$")
VIOLATION = re.compile(r"^violation type: \S")
VIOLATION_DETAIL = re.compile(r"^\s+(srcs: .*|bbox = .*|)$")
DRC_METRIC = "detailedroute__route__drc_errors"


def run(arguments, log, what, environment=None):
    with open(log, "a") as handle:
        handle.write(f"$ {' '.join(map(str, arguments))}\n")
        handle.flush()
        try:
            done = subprocess.run([str(word) for word in arguments], stdout=handle, stderr=subprocess.STDOUT, text=True,
                                  stdin=subprocess.DEVNULL, env=environment)
        except OSError as error:
            raise MeasureError(f"{what} could not start: {error}") from None
    if done.returncode != 0:
        raise MeasureError(f"{what} failed with exit status {done.returncode}; see {log}")


def flow_variables(flow_home, work, names):
    """Values of the flow's make variables for this design, from its print- targets."""
    done = subprocess.run(["make", "-s", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                           *(f"print-{name}" for name in names)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise MeasureError(f"the flow's make could not print {', '.join(names)}: {done.stderr.strip()}")
    values = {}
    for line in done.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise MeasureError(f"the flow's make printed no value for {', '.join(missing)}")
    return values


def slacks(text, where):
    """Worst setup and hold slack in ns from one corner's report, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise MeasureError(f"{where}: worst {kind} slack printed twice")
        try:
            found[kind] = float(value)
        except ValueError:
            found[kind] = math.nan
        if not math.isfinite(found[kind]):
            raise MeasureError(f"{where}: not a number: {line.strip()}")
    for kind in ("max", "min"):
        if kind not in found:
            raise MeasureError(f"{where}: no worst {kind} slack")
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise MeasureError(f"{where}: OpenROAD reported an error")
    return {"setup": found["max"], "hold": found["min"]}


def antenna_violations(text, where):
    """Violating nets of check_antennas, with its net and pin lines each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = ANTENNA.match(line.strip())
        if match:
            if match.group(2) in found:
                raise MeasureError(f"{where}: antenna {match.group(2)} violations printed twice")
            found[match.group(2)] = int(match.group(1))
    for kind in ("net", "pin"):
        if kind not in found:
            raise MeasureError(f"{where}: no count of antenna {kind} violations")
    if (found["net"] == 0) != (found["pin"] == 0):
        raise MeasureError(f"{where}: {found['net']} nets but {found['pin']} pins in violation")
    return found["net"]


def drc_violations(report, metrics):
    """Violations left by detailed routing: the entries of its report, which must match the metric it records."""
    if not report.is_file():
        raise MeasureError(f"{report}: no such file")
    count = 0
    for number, line in enumerate(report.read_text().splitlines(), 1):
        if VIOLATION.match(line):
            count += 1
        elif not VIOLATION_DETAIL.match(line):
            raise MeasureError(f"{report}:{number}: not a line of a violation: {line}")
    if not metrics.is_file():
        raise MeasureError(f"{metrics}: no such file")
    text = metrics.read_text()
    values = re.findall(rf'"{DRC_METRIC}"\s*:\s*(-?\d+)\s*[,}}]', text)
    if len(values) != 1:
        raise MeasureError(f"{metrics}: {len(values)} values of {DRC_METRIC}, expected one")
    if int(values[0]) != count:
        raise MeasureError(f"{report} lists {count} violations but {metrics} records {values[0]}")
    return count


def main(folder):
    folder = Path(folder).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not name the OpenROAD flow")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")

    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = folder / "flow.log"
    log.unlink(missing_ok=True)

    # abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(work))
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"], log, "the flow", environment)

    names = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    variables = flow_variables(flow_home, work, names)
    results = Path(variables["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise MeasureError(f"the flow left no {results / name}")

    figures = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise MeasureError(f"{corner}: {len(libraries)} Liberty files, expected one")
        report = folder / f"timing_{corner}.log"
        report.unlink(missing_ok=True)
        run(["openroad", "-no_init", "-exit", TIMING], report, f"the {corner} timing",
            dict(environment, RESULTS=str(results), LIBERTY=libraries[0], SDC=variables["SDC_FILE"]))
        found = slacks(report.read_text(), report)
        figures[f"setup_slack_{corner}_ns"] = found["setup"]
        figures[f"hold_slack_{corner}_ns"] = found["hold"]

    figures["drc_violations"] = drc_violations(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt",
                                               Path(variables["LOG_DIR"]) / "5_2_route.json")

    report = folder / "antennas.log"
    report.unlink(missing_ok=True)
    run(["openroad", "-no_init", "-exit", ANTENNAS], report, "the antenna check", dict(environment, RESULTS=str(results)))
    figures["antenna_violations"] = antenna_violations(report.read_text(), report)

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    command(main)
