import pytest

from peakstep import blockruns, decks, model, spread
from peakstep.measure import MeasureError

BINARY = (1.0, 2.0, 4.0, 8.0, 16.0)


def seed(trip, weights=BINARY, offset=0.0, ratio=0.5):
    return model.Parameters(trip_mv=trip, weights_mv=weights, offset_mv=offset, ratio=ratio, vref=0.6)


# the search

@pytest.mark.parametrize("code", range(32))
def test_search_finds_each_code_from_the_middle_of_its_window(code):
    assert model.search(seed(-code - 0.5)) == code


@pytest.mark.parametrize("boundary", range(1, 32))
def test_search_on_both_sides_of_each_boundary(boundary):
    # the trial is kept when the trip point sits exactly at vref, since cmp needs it above
    assert model.search(seed(-boundary + 1e-6)) == boundary - 1
    assert model.search(seed(-boundary)) == boundary
    assert model.search(seed(-boundary - 1e-6)) == boundary


def test_search_with_offsets_of_both_signs_beyond_the_range():
    assert model.search(seed(5.0)) == 0
    assert model.search(seed(-40.0)) == 31
    assert model.search(seed(-16.4)) == 16
    assert model.search(seed(-15.6)) == 15


def test_search_with_unequal_weights():
    # bit 4 at 22.4 mV leaves a gap above 01111 at 15 mV, so -20 mV ends at 01111, not 10100
    large = (1.0, 2.0, 4.0, 8.0, 22.4)
    assert model.search(seed(-20.0, large)) == 15
    assert model.search(seed(-20.0)) == 20
    # bit 4 short: 10000 at 12.8 mV sits below 01111 at 15 mV, and the search keeps the msb
    small = (1.0, 2.0, 4.0, 8.0, 12.8)
    assert model.search(seed(-14.0, small)) == 17
    # every bit off by its own amount
    uneven = (0.9, 2.3, 3.7, 8.6, 15.2)
    assert model.search(seed(-10.0, uneven)) == 0b01001
    assert model.trip_mv(seed(-10.0, uneven), 0b01001) == pytest.approx(-10.0 + 8.6 + 0.9)


def test_search_tries_each_bit_with_the_lower_bits_at_zero(monkeypatch):
    decisions = []
    original = model.too_high
    monkeypatch.setattr(model, "too_high", lambda found, code: decisions.append(code) or original(found, code))
    assert model.search(seed(-9.5)) == 9
    assert decisions == [0b10000, 0b01000, 0b01100, 0b01010, 0b01001]


# the error

def test_error_before_and_after_trim():
    parameters = seed(-17.5, offset=-1.0)
    predicted = model.predict(parameters)
    assert predicted["code"] == 17
    # 10000 leaves fb 1 mV low, so vout 2 mV low; 10001 adds 1 mV at fb
    assert predicted["before_mv"] == pytest.approx(2.0)
    assert predicted["after_mv"] == pytest.approx(0.0, abs=1e-9)
    assert model.vout(parameters, 0) == pytest.approx((0.6 - 0.017) / 0.5)


def test_error_uses_the_divider_ratio():
    parameters = seed(-16.5, ratio=0.501)
    assert model.error_mv(parameters, 16) == pytest.approx(1000 * abs(0.6 / 0.501 - 1.2))


def test_agreement_takes_both_orders_alike():
    first = {"code": 17, "after_mv": 1.0}
    second = {"code": 16, "error_mv": 2.5}
    assert model.agreement(first, second) == {"code_error_lsb": 1, "error_diff_mv": pytest.approx(1.5)}
    swapped = model.agreement({"code": 16, "after_mv": 2.5}, {"code": 17, "error_mv": 1.0})
    assert swapped == model.agreement(first, second)


def test_summary_worst_in_either_order():
    values = [1.0, 5.0, 2.0, 4.5]
    assert model.summary(values) == model.summary(reversed(values))
    assert model.summary(values)["worst"] == 5.0
    with pytest.raises(ValueError):
        model.summary([1.0])


def test_parameters_are_checked():
    with pytest.raises(ValueError):
        seed(-1.0, weights=(1.0, 2.0))
    with pytest.raises(ValueError):
        seed(-1.0, ratio=1.5)


# the block runs' logs

def calibrate_log(trips, below=1.8, above=0.0, skip=None, garble=None):
    lines = []
    for code, trip in trips.items():
        for name, value in ((f"trip{code}_v", trip), (f"below{code}_v", below), (f"above{code}_v", above)):
            if name == skip:
                continue
            lines.append(f"{name} = {'1.2.3' if name == garble else value}")
    return "\n".join(["Circuit: calibrate"] + lines + ["draw_v = -0.00187289"]) + "\n"


REGULATE = "vout_v = 1.19730\nfb_v = 0.598304\nvref_v = 0.600000\ndraw_v = -0.00187289\n"
TRIPS = {0: -0.0247, 1: -0.0233, 2: -0.0219, 4: -0.0189, 8: -0.0134, 16: -0.0025}


def test_parameters_from_the_logs():
    found = blockruns.parameters(calibrate_log(TRIPS), REGULATE, 1.8)
    assert found.trip_mv == pytest.approx(-24.7)
    assert found.weights_mv == pytest.approx((1.4, 2.8, 5.8, 11.3, 22.2))
    assert found.offset_mv == pytest.approx(-1.696)
    assert found.ratio == pytest.approx(0.598304 / 1.1973)
    assert found.vref == pytest.approx(0.6)


def test_a_missing_trip_point_fails():
    with pytest.raises(MeasureError, match="trip8_v was not printed"):
        blockruns.parameters(calibrate_log(TRIPS, skip="trip8_v"), REGULATE, 1.8)


def test_a_garbled_number_fails():
    with pytest.raises(MeasureError, match="is not a number"):
        blockruns.parameters(calibrate_log(TRIPS, garble="above4_v"), REGULATE, 1.8)


def test_a_missing_regulation_run_fails():
    with pytest.raises(MeasureError, match="regulate: vout_v was not printed"):
        blockruns.parameters(calibrate_log(TRIPS), "", 1.8)


def test_a_comparator_of_the_other_sense_fails():
    with pytest.raises(MeasureError, match="not high below its trip point"):
        blockruns.parameters(calibrate_log(TRIPS, below=0.0, above=1.8), REGULATE, 1.8)


def test_an_empty_calibration_log_fails():
    with pytest.raises(MeasureError, match="calibrate"):
        blockruns.parameters("", REGULATE, 1.8)


# the decks

SCHEMATIC = """.subckt tgate a b on on_b vin vss
XMn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends tgate
.subckt core vin vss vref inp
Xcap vref vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xsref vref inp cal cal_b vin
+ vss tgate
.ends core
"""
EXTRACTED = """* core, extracted by Magic
.subckt core vin vss vref inp
X0 vss xdac_dref xdac_s2 vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 w=0.5 l=20
.ends
"""


def test_draw_probe_reaches_the_first_transistor_of_the_core():
    assert blockruns.draw_probe(SCHEMATIC) == "@m.xldo.xcore.xsref.xmn.msky130_fd_pr__nfet_01v8[delvto]"
    assert blockruns.draw_probe(EXTRACTED) == "@m.xldo.xcore.x0.msky130_fd_pr__nfet_01v8[delvto]"
    with pytest.raises(MeasureError):
        blockruns.draw_probe(".subckt core a b\n.ends\n")


HEADER = "* typical sample 1\n.option seed=1 \n.temp 27\n.param vdd=1.8\n"


def test_header_takes_another_seed_and_temperature():
    text = decks.header(seed=37, temperature=-40, text=HEADER)
    assert ".option seed=37 \n" in text and ".temp -40\n" in text
    with pytest.raises(MeasureError, match="seed"):
        decks.header(seed=2, text=HEADER.replace(".option seed=1 \n", ""))


def test_held_levels_replace_the_logic():
    body = "Xldo vin 0 vout ldo\nXlogic vin 0 clk en cmp trim_logic\n"
    held = decks.held(body, decks.code_levels(0b10001, 1.8, cal=1))
    assert "Xlogic" not in held
    assert "Vhold_cal hold_cal 0 1.8" in held and "Vhold_trim4 hold_trim4 0 1.8" in held
    assert "Vhold_trim1 hold_trim1 0 0" in held
    with pytest.raises(MeasureError):
        decks.held("Xldo vin 0 vout ldo\n", {})


def test_spread_needs_its_base_run(tmp_path):
    with pytest.raises(MeasureError, match="is missing"):
        spread.corner_setup(tmp_path, "typical")
