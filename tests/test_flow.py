import pytest

from peakstep import flow
from peakstep.measure import MeasureError

TIMING = """OpenROAD 26Q2
worst slack max 996.134
worst slack min -0.127
"""

ANTENNAS = """[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
"""

DRC = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 20.1, 31.3 ) - ( 20.3, 31.5 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7
\tbbox = ( 2.1, 3.3 ) - ( 2.3, 3.5 ) on Layer met2
"""


def metrics(tmp_path, errors):
    path = tmp_path / "5_2_route.json"
    path.write_text('{\n\t"detailedroute__route__drc_errors__iter:0": 14,\n'
                    f'\t"detailedroute__route__drc_errors": {errors},\n\t"detailedroute__route__wirelength": 2101\n}}\n')
    return path


def test_setup_and_hold_keep_their_sign():
    assert flow.slacks(TIMING, "t") == {"setup": 996.134, "hold": -0.127}
    swapped = "worst slack min 0.255\nworst slack max 12.5\n"
    assert flow.slacks(swapped, "t") == {"setup": 12.5, "hold": 0.255}


@pytest.mark.parametrize("text", [
    "worst slack max 996.134\n",
    TIMING + "worst slack min 0.3\n",
    "worst slack max 996.134\nworst slack min nan-ish\n",
    "worst slack max 996.134\nworst slack min nan\n",
    TIMING + "[ERROR STA-0562] report_worst_slack -corner is not a known keyword or flag.\n",
    "",
])
def test_missing_repeated_or_garbled_slack_fails(text):
    with pytest.raises(MeasureError):
        flow.slacks(text, "t")


def test_antenna_violations_count_nets():
    assert flow.antenna_violations(ANTENNAS, "a") == 3
    assert flow.antenna_violations(ANTENNAS.replace("3", "0").replace("5", "0"), "a") == 0


@pytest.mark.parametrize("text", [
    "[INFO ANT-0002] Found 0 net violations.\n",
    ANTENNAS + "[INFO ANT-0002] Found 0 net violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n",
    "",
])
def test_missing_or_inconsistent_antenna_count_fails(text):
    with pytest.raises(MeasureError):
        flow.antenna_violations(text, "a")


def test_drc_violations_from_report_and_metric(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC)
    assert flow.drc_violations(report, metrics(tmp_path, 2)) == 2
    report.write_text("")
    assert flow.drc_violations(report, metrics(tmp_path, 0)) == 0


def test_drc_report_that_disagrees_or_is_garbled_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC)
    with pytest.raises(MeasureError, match="records"):
        flow.drc_violations(report, metrics(tmp_path, 0))
    report.write_text(DRC + "something else\n")
    with pytest.raises(MeasureError, match="not a line"):
        flow.drc_violations(report, metrics(tmp_path, 2))


def test_missing_drc_files_fail(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    with pytest.raises(MeasureError):
        flow.drc_violations(report, metrics(tmp_path, 0))
    report.write_text("")
    with pytest.raises(MeasureError):
        flow.drc_violations(report, tmp_path / "missing.json")
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__wirelength": 2101}\n')
    with pytest.raises(MeasureError):
        flow.drc_violations(report, tmp_path / "5_2_route.json")


def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(MeasureError, match="FLOW_HOME"):
        flow.main(tmp_path)
