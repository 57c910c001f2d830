import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "logic_smoke.sp"
LOGIC = ROOT / "benches" / "trim_logic.inc"
LIBRARY = ROOT / "build" / "logic" / "trim_sar_cosim.so"
VDD = 1.8

# first clock edge after en at 3.51 us, two for en's synchronizer, then five bits and the release at 8 cycles each
READY_US = 3.51 + 2 + 5 * 8 + 8

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.MULTILINE)


@pytest.fixture(scope="module")
def library():
    for tool in ("ngspice", "verilator", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    build = subprocess.run(["make", "logic"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} was not built")
    return LIBRARY


def run_smoke(folder, target):
    # the sign-off tool substitutes $ROOT, a plain ngspice run needs local copies
    logic = folder / "trim_logic.inc"
    logic.write_text(LOGIC.read_text().replace("$ROOT", str(ROOT)))
    deck = DECK.read_text()
    deck = deck.replace("$ROOT/benches/trim_logic.inc", str(logic))
    deck = deck.replace("$ROOT", str(ROOT))
    deck, count = re.subn(r"^\.param target=\d+$", f".param target={target}", deck, flags=re.MULTILINE)
    assert count == 1
    (folder / "logic_smoke.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    run = subprocess.run(["ngspice", "-b", "logic_smoke.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    (folder / "logic_smoke.log").write_text(output)
    assert run.returncode == 0, output
    assert "failed" not in output, output
    assert "d_cosim failed" not in output and "Cannot open" not in output, output
    return {name: float(value) for name, value in FIGURE.findall(output)}


@pytest.mark.parametrize("target", [0, 11, 31])
def test_search_finds_target(library, tmp_path, target):
    figures = run_smoke(tmp_path, target)
    expected = ["code_at_zero", "cal_at_zero", "code_before_clock", "code_before_enable", "cal_before_clock", "cal_before_enable",
                "code", "cal", "ready", "ready_us"]
    missing = [name for name in expected if name not in figures]
    assert not missing, f"not printed: {missing}"

    # off state from the operating point on, and after clock edges with en low
    assert figures["code_at_zero"] == 16
    assert figures["cal_at_zero"] > 0.9 * VDD
    assert figures["code_before_clock"] == 16
    assert figures["code_before_enable"] == 16
    assert figures["cal_before_clock"] > 0.9 * VDD
    assert figures["cal_before_enable"] > 0.9 * VDD

    assert figures["code"] == target
    assert figures["cal"] < 0.1 * VDD
    assert figures["ready"] > 0.9 * VDD
    assert abs(figures["ready_us"] - READY_US) < 0.05
