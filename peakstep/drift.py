"""Error after trim when the code found at one end of the temperature range is held at the other.

One seed's mismatch is the same in both runs, because both decks hold the same ldo instance first
and the logic, the sources and the forced levels carry no random parameters. Each run takes its
process, supply and seed from the corner's header and only the temperature from ENDS.
"""

import os
import re
import subprocess
from pathlib import Path

from peakstep import startup
from peakstep.measure import ROOT, MeasureError, command

ENDS = (-40, 85)
CALIBRATE_STOP = "80u"
HOLD_STOP = "30u"
PARAMETERS = ".param iload=1m cload=100p\n.param clock_pulses=0\n"


def without_includes(text):
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def circuit():
    """The cells from the sign-off netlist, the top level above them and the logic."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top = without_includes((ROOT / "cells" / "ldo.spice").read_text())
    logic = (ROOT / "benches" / "trim_logic.inc").read_text().replace("$ROOT", str(ROOT))
    return "\n".join([netlist, top, logic])


def stimulus():
    return PARAMETERS + without_includes((ROOT / "benches" / "whole_circuit.inc").read_text())


def header(temperature):
    """The corner's header, which sets its process, supply and seed, at another temperature."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temperature}", text)
    if count != 1:
        raise MeasureError("the header has no single .temp line")
    if not re.search(r"(?m)^\.param vdd=", text):
        raise MeasureError("the header sets no vdd")
    return text


def calibrated(body):
    return body + f"""
.control
save {" ".join(f"v({name})" for name in startup.COLUMNS)}
tran 10n {CALIBRATE_STOP} 0 20n
wrdata startup_wave.txt {" ".join(f"v({name})" for name in startup.COLUMNS)}
.endc"""


def held(body, code, vdd):
    """The stimulus with the logic replaced by levels that hold the code with the loop closed."""
    levels = [("cal", 0), ("eq", 0)] + [(f"trim{bit}", vdd if code >> bit & 1 else 0) for bit in range(5)]
    sources = "\n".join(f"Vhold_{name} hold_{name} 0 {level}\nRhold_{name} hold_{name} {name} 1k" for name, level in levels)
    body, count = re.subn(r"(?m)^Xlogic .*$", sources, body)
    if count != 1:
        raise MeasureError("the whole-circuit stimulus has no single Xlogic line")
    return body + f"""
.control
save v(vout)
tran 10n {HOLD_STOP} 0 20n
meas tran vout_held avg v(vout) from=25u to={HOLD_STOP}
.endc"""


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{text}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error\b|simulation\(s\) aborted|timestep too small", log):
        raise MeasureError(f"ngspice failed in {name}; see {folder / name}.log")
    return log


def direction(folder, calibrate_at, hold_at, vdd):
    body = stimulus()
    name = f"calibrate_{calibrate_at}".replace("-", "m")
    run(folder, name, header(calibrate_at) + circuit() + "\n" + calibrated(body))
    wave = folder / f"{name}_wave.txt"
    (folder / "startup_wave.txt").rename(wave)
    found = startup.figures(startup.read_waveform(wave), vdd)
    name = f"hold_{hold_at}".replace("-", "m")
    log = run(folder, name, header(hold_at) + circuit() + "\n" + held(body, found["code"], vdd))
    match = re.search(r"(?m)^vout_held\s*=\s*(\S+)", log)
    if not match:
        raise MeasureError(f"{name}: vout_held was not measured")
    return found, float(match[1])


def main(folder):
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    errors = []
    for calibrate_at, hold_at in (ENDS, ENDS[::-1]):
        found, vout = direction(folder, calibrate_at, hold_at, vdd)
        label = f"{'cold' if calibrate_at < 0 else 'hot'}_to_{'hot' if hold_at > 0 else 'cold'}"
        errors.append(1e3 * abs(vout - startup.TARGET))
        print(f"{label}_code = {found['code']}")
        print(f"{label}_trimmed_mv = {found['error_mv']:.4g}")
        print(f"{label}_held_mv = {errors[-1]:.4g}")
    print(f"error_mv = {max(errors):.4g}")


if __name__ == "__main__":
    command(main)
