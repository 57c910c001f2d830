"""Decks of a command bench around the whole regulator, all holding the same ldo instance first.

ngspice draws mismatch device by device in the order of the netlist, so every deck written here
keeps one seed's draw: the header, the cells from the sign-off netlist, the top level, then the
stimulus of benches/steady_supply.inc and whole_circuit.inc with Xldo as its first device that draws. What follows Xldo
(the logic, or the sources that replace it) carries no random parameter.
"""

import os
import re
import subprocess
from pathlib import Path

from peakstep import startup
from peakstep.measure import ROOT, MeasureError

ERROR = re.compile(r"(?mi)^\s*(error|fatal)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|timestep too small|"
                   r"no such command|^undefined parameter|unable to open input file|^too (few|many) parameters")


def without_includes(text):
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def circuit(netlist=None, logic=True):
    """The cells from the sign-off netlist, the top level above them and, unless held, the logic."""
    parts = [Path(netlist or os.environ["SIGNOFF_NETLIST"]).read_text(),
             without_includes((ROOT / "cells" / "ldo.spice").read_text())]
    if logic:
        parts.append((ROOT / "benches" / "trim_logic.inc").read_text().replace("$ROOT", str(ROOT)))
    return "\n".join(parts)


def stimulus(iload="1m", cload="100p"):
    parameters = f".param iload={iload} cload={cload}\n.param clock_pulses=0\n"
    return parameters + "\n".join(without_includes((ROOT / "benches" / name).read_text())
                                   for name in ("steady_supply.inc", "whole_circuit.inc"))


def header(temperature=None, seed=None, text=None):
    """The corner's header, which sets its process, supply and seed, at another temperature or seed."""
    text = text if text is not None else Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if not re.search(r"(?m)^\.param vdd=", text):
        raise MeasureError("the header sets no vdd")
    for key, value, pattern, line in (("temperature", temperature, r"(?m)^\.temp .*$", f".temp {temperature}"),
                                      ("seed", seed, r"(?m)^\.option seed=\d+", f".option seed={seed}")):
        if value is None:
            continue
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise MeasureError(f"the header has no single line for its {key}")
    return text


def held(body, levels):
    """The stimulus with the logic replaced by sources that hold each of its outputs at a level."""
    sources = "\n".join(f"Vhold_{name} hold_{name} 0 {level}\nRhold_{name} hold_{name} {name} 1k"
                        for name, level in levels.items())
    body, count = re.subn(r"(?m)^Xlogic .*$", sources, body)
    if count != 1:
        raise MeasureError("the whole-circuit stimulus has no single Xlogic line")
    return body


def code_levels(code, vdd, cal=0, eq=0):
    levels = {"cal": vdd if cal else 0, "eq": vdd if eq else 0}
    return levels | {f"trim{bit}": vdd if code >> bit & 1 else 0 for bit in range(5)}


def startup_control(stop, after=""):
    """A start-up transient that writes the start-up script's columns, then the lines after."""
    columns = " ".join(f"v({name})" for name in startup.COLUMNS)
    return f""".control
save {columns}
tran 10n {stop} 0 20n
wrdata startup_wave.txt {columns}
{after}
.endc"""


def run(folder, name, text):
    """Run one deck in folder and return its log; an ngspice error fails the bench."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {name}\n{text}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        raise MeasureError(f"ngspice failed in {name}; see {Path(folder) / name}.log")
    return log


def printed(log, name, deck):
    """The number that a deck printed as 'name = number'."""
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not match:
        raise MeasureError(f"{deck}: {name} was not printed")
    try:
        return float(match[1])
    except ValueError:
        raise MeasureError(f"{deck}: {name} = {match[1]} is not a number") from None
