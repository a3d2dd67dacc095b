"""mismatch run summary"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "mismatch_summary.py"
sys.path.insert(0, str(ROOT / "benches"))

import mismatch_summary  # noqa: E402


def figures(lines):
    table = {}
    for line in lines:
        if line.startswith("#"):
            continue
        name, value = line.split("=")
        table[name.strip()] = float(value.split("#")[0])
    return table


def test_known_samples():
    print("checking offset, residual and step of three samples")
    values = mismatch_summary.read_values(CASES / "mismatch_values.csv")
    table = figures(mismatch_summary.summarize(values, sorted(mismatch_summary.FIGURES)))
    assert table["offset_sigma_mv_tt"] == pytest.approx(2.6458, abs=1e-3)
    assert table["offset_largest_mv_tt"] == pytest.approx(3.0)
    assert table["residual_worst_mv_tt"] == pytest.approx(0.30)
    assert table["step_worst_mv_tt"] == pytest.approx(0.45)
    assert table["step_mean_mv_tt"] == pytest.approx(0.43)
    assert table["step_sigma_mv_tt"] == pytest.approx(0.02)


def test_nominal_stretch_and_other_model_rows_are_left_out():
    print("checking that only the sample rows of the three figures count")
    values = mismatch_summary.read_values(CASES / "mismatch_values.csv")
    assert set(values) == {("trim_step_mismatch", "tt"), ("offset_before_trim", "tt"), ("trim_residual", "tt")}


@pytest.mark.parametrize("order", [(0.2, 0.7), (0.7, 0.2)])
def test_worst_in_either_order(order):
    print(f"checking the worst of {order}")
    stats = mismatch_summary.statistics({1: order[0], 2: order[1]})
    assert stats["greatest"] == 0.7
    assert stats["greatest_sample"] == (2 if order[1] == 0.7 else 1)


@pytest.mark.parametrize("order", [(-4.0, 3.0), (3.0, -4.0)])
def test_largest_offset_by_magnitude_in_either_order(order):
    print(f"checking the largest magnitude of {order}")
    stats = mismatch_summary.statistics({1: order[0], 2: order[1]})
    assert stats["largest"] == 4.0
    assert stats["greatest"] == 3.0


def test_garbled_value_fails():
    print("checking a garbled value")
    with pytest.raises(mismatch_summary.SummaryError, match="not a number"):
        mismatch_summary.read_values(CASES / "mismatch_values_garbled.csv")


def test_missing_file_fails(tmp_path):
    print("checking a missing file")
    with pytest.raises(mismatch_summary.SummaryError, match="no such file"):
        mismatch_summary.read_values(tmp_path / "values.csv")


def test_missing_row_fails():
    print("checking a run without the trim rows")
    values = mismatch_summary.read_values(CASES / "mismatch_values.csv")
    only_step = {key: samples for key, samples in values.items() if key[0] == "trim_step_mismatch"}
    with pytest.raises(mismatch_summary.SummaryError, match="trim_residual"):
        mismatch_summary.summarize(only_step, sorted(mismatch_summary.FIGURES))


def test_command_line_fails_on_garbled_input():
    print("running the script on a garbled file")
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "mismatch_values_garbled.csv")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "not a number" in run.stderr


def test_command_line_prints_figures():
    print("running the script on the known samples")
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "mismatch_values.csv")],
                         capture_output=True, text=True, check=True)
    assert "step_worst_mv_tt = 0.4500" in run.stdout
    assert "residual_worst_mv_tt = 0.3000" in run.stdout
