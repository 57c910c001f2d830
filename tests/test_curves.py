import pytest

from peakstep import curves
from peakstep.measure import MeasureError


def test_run_folder_names_its_parameters_in_order_of_name(tmp_path):
    folder = tmp_path / "spec" / "loop" / "slow_cold_cload_100p_iload_10m"
    folder.mkdir(parents=True)
    assert curves.run_folder(tmp_path, "loop", "slow_cold", iload="10m", cload="100p") == folder


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        curves.run_folder(tmp_path, "loop", "fast_hot", cload="100p", iload="100u")


def test_missing_curve_fails(tmp_path):
    (tmp_path / "spec" / "step" / "fast_hot_cload_20p").mkdir(parents=True)
    with pytest.raises(OSError):
        curves.step_plot(tmp_path, tmp_path, tmp_path / "step.png", "fast_hot", ("20p",))
    assert not (tmp_path / "step.png").exists()
