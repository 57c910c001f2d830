"""Error after trim when the code found at one end of the temperature range is held at the other.

One seed's mismatch is the same in both runs, because both decks hold the same ldo instance first
and the logic, the sources and the forced levels carry no random parameters. Each run takes its
process, supply and seed from the corner's header and only the temperature from ENDS.
"""

import os
from pathlib import Path

from peakstep import decks, startup
from peakstep.measure import command

ENDS = (-40, 85)
CALIBRATE_STOP = "80u"
HOLD_STOP = "30u"


def calibrated(body):
    return body + "\n" + decks.startup_control(CALIBRATE_STOP)


def held(body, code, vdd):
    """The stimulus with the logic replaced by levels that hold the code with the loop closed."""
    return decks.held(body, decks.code_levels(code, vdd)) + f"""
.control
save v(vout)
tran 10n {HOLD_STOP} 0 20n
meas tran vout_held avg v(vout) from=25u to={HOLD_STOP}
.endc"""


def direction(folder, calibrate_at, hold_at, vdd):
    body = decks.stimulus()
    name = f"calibrate_{calibrate_at}".replace("-", "m")
    decks.run(folder, name, decks.header(temperature=calibrate_at) + decks.circuit() + "\n" + calibrated(body))
    wave = folder / f"{name}_wave.txt"
    (folder / "startup_wave.txt").rename(wave)
    found = startup.figures(startup.read_waveform(wave), vdd)
    name = f"hold_{hold_at}".replace("-", "m")
    log = decks.run(folder, name, decks.header(temperature=hold_at) + decks.circuit() + "\n" + held(body, found["code"], vdd))
    return found, decks.printed(log, "vout_held", name)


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
