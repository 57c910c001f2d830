"""The model's parameters from block runs of one seed, and the model against that seed's start-up."""

import os
import re
from pathlib import Path

from peakstep import decks, model, startup
from peakstep.measure import MeasureError, command

CODES = (0, 1, 2, 4, 8, 16)
COARSE = (-0.06, 0.06, 0.001)
FINE_SPAN = 0.0015
FINE_STEP = 10e-6
LEVEL_SPAN = 0.0012
LEVEL_MARGIN = 0.1
STARTUP_STOP = "80u"
FET = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)


def subcircuits(netlist):
    """Each subcircuit's instances as (name, cell), from a netlist's text."""
    cells, current = {}, None
    for line in re.sub(r"\n\+", " ", netlist).split("\n"):
        words = re.split(r"\s\$", line)[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            cell = [word for word in words[1:] if "=" not in word][-1]
            cells[current].append((words[0], cell))
    return cells


def draw_probe(netlist, block="core", path=("xldo", "xcore")):
    """The first transistor of the drawn block, as ngspice names the device inside its kit subcircuit."""
    cells = subcircuits(netlist)

    def first(name, above):
        for instance, cell in cells.get(name, []):
            if FET.fullmatch(cell):
                return [*above, instance], cell
            if cell in cells and (found := first(cell, [*above, instance])):
                return found
        return None

    found = first(block, list(path))
    if not found:
        raise MeasureError(f"no transistor in {block}")
    instances, cell = found
    return f"@m.{'.'.join(instances)}.m{cell}[delvto]".lower()


def draw_lines(probe):
    return f'let draw = {probe}\necho "draw_v = $&draw"'


def calibrate_deck(vdd, probe):
    """The calibration configuration at each code of CODES, inp forced to vref + vtrip and swept."""
    sweeps = []
    for code in CODES:
        alters = "\n".join(f"alter vhold_{name} dc = {level}"
                           for name, level in decks.code_levels(code, vdd, cal=1).items())
        sweeps.append(f"""
* code {code}
{alters}
dc vtrip {COARSE[0]} {COARSE[1]} {COARSE[2]}
meas dc coarse{code} when v(cmp)={vdd / 2} cross=1
let low{code} = coarse{code} - {FINE_SPAN}
let high{code} = coarse{code} + {FINE_SPAN}
let under{code} = coarse{code} - {LEVEL_SPAN}
let over{code} = coarse{code} + {LEVEL_SPAN}
set low{code} = "$&low{code}"
set high{code} = "$&high{code}"
set under{code} = "$&under{code}"
set over{code} = "$&over{code}"
dc vtrip $low{code} $high{code} {FINE_STEP}
meas dc trip{code} when v(cmp)={vdd / 2} cross=1
meas dc below{code} find v(cmp) at=$under{code}
meas dc above{code} find v(cmp) at=$over{code}
echo "trip{code}_v = $&trip{code}"
echo "below{code}_v = $&below{code}"
echo "above{code}_v = $&above{code}"
""")
    return f"""Vtrip xldo.xcore.inp vref 0
.control
save v(cmp)
{"".join(sweeps)}
{draw_lines(probe)}
.endc"""


def regulate_deck(probe):
    return f""".control
save v(vout) v(xldo.fb) v(vref)
op
{draw_lines(probe)}
let vout = v(vout)
let fb = v(xldo.fb)
let vref = v(vref)
echo "vout_v = $&vout"
echo "fb_v = $&fb"
echo "vref_v = $&vref"
.endc"""


def numbers(log, names, deck):
    return {name: decks.printed(log, name, deck) for name in names}


def parameters(calibrate_log, regulate_log, vdd):
    """Trip point, bit weights, pre-trim offset and divider ratio from the two block runs' logs."""
    names = [f"{kind}{code}_v" for code in CODES for kind in ("trip", "below", "above")]
    calibration = numbers(calibrate_log, names, "calibrate")
    for code in CODES:
        if calibration[f"below{code}_v"] < (1 - LEVEL_MARGIN) * vdd or calibration[f"above{code}_v"] > LEVEL_MARGIN * vdd:
            raise MeasureError(f"calibrate: at code {code} cmp is not high below its trip point and low above it")
    trips = {code: 1000 * calibration[f"trip{code}_v"] for code in CODES}
    regulation = numbers(regulate_log, ("vout_v", "fb_v", "vref_v"), "regulate")
    if regulation["vout_v"] <= 0:
        raise MeasureError(f"regulate: vout is {regulation['vout_v']} V")
    return model.Parameters(
        trip_mv=trips[0],
        weights_mv=tuple(trips[1 << bit] - trips[0] for bit in range(model.BITS)),
        offset_mv=1000 * (regulation["fb_v"] - regulation["vref_v"]),
        ratio=regulation["fb_v"] / regulation["vout_v"],
        vref=regulation["vref_v"])


def block_runs(folder, vdd, probe, netlist=None, header=None):
    """The calibration and regulation runs of one seed; returns its parameters and the draw they saw."""
    head = decks.header(text=header)
    top = decks.circuit(netlist, logic=False)
    logs = {}
    for name, levels, control in (("calibrate", decks.code_levels(0, vdd, cal=1), calibrate_deck(vdd, probe)),
                                  ("regulate", decks.code_levels(model.OFF_CODE, vdd), regulate_deck(probe))):
        body = decks.held(decks.stimulus(), levels)
        logs[name] = decks.run(folder, name, head + top + "\n" + body + "\n" + control)
    draws = {name: decks.printed(log, "draw_v", name) for name, log in logs.items()}
    if draws["calibrate"] != draws["regulate"]:
        raise MeasureError(f"the block runs drew different mismatch: {draws}")
    return parameters(logs["calibrate"], logs["regulate"], vdd), draws["calibrate"]


def whole_circuit(folder, vdd, probe):
    """The start-up of the whole regulator with its logic, with the same ldo instance first."""
    deck = decks.header() + decks.circuit() + "\n" + decks.stimulus() + "\n" + decks.startup_control(STARTUP_STOP, draw_lines(probe))
    log = decks.run(folder, "startup", deck)
    found = startup.figures(startup.read_waveform(Path(folder, "startup_wave.txt")), vdd)
    return found, decks.printed(log, "draw_v", "startup")


def main(folder):
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    probe = draw_probe(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    found, draw = block_runs(folder, vdd, probe)
    transistors, startup_draw = whole_circuit(folder, vdd, probe)
    if startup_draw != draw:
        raise MeasureError(f"the start-up drew {startup_draw} V where the block runs drew {draw} V")

    predicted = model.predict(found)
    print(f"draw_blocks_v = {draw:.9g}")
    print(f"draw_startup_v = {startup_draw:.9g}")
    print(f"trip_mv = {found.trip_mv:.5g}")
    for bit, weight in enumerate(found.weights_mv):
        print(f"weight{bit}_mv = {weight:.5g}")
    print(f"offset_mv = {found.offset_mv:.5g}")
    print(f"cal_shift_mv = {model.trip_mv(found, model.OFF_CODE) - found.offset_mv:.5g}")
    print(f"ratio = {found.ratio:.7g}")
    print(f"model_code = {predicted['code']}")
    print(f"transistor_code = {transistors['code']}")
    print(f"before_mv = {predicted['before_mv']:.5g}")
    print(f"model_error_mv = {predicted['after_mv']:.5g}")
    print(f"transistor_error_mv = {transistors['error_mv']:.5g}")
    for name, value in model.agreement(predicted, transistors).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    command(main)
