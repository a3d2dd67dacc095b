"""ripple bench measurement"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "ripple_post.py"
CASES = ROOT / "tests" / "cases"

VDD = 1.2
EDGE = 1e-9
CALIBRATED = 4.5e-6
FIRST_START = 6.0e-6
CONVERSION = 0.7e-6


def step_signal(start, changes):
    points = [(0.0, start)]
    for time, value in changes:
        points += [(time, points[-1][1]), (time + EDGE, value)]
    return points


def write_trace(path, codes, windows, calibrated=CALIBRATED):
    """One conversion a microsecond; windows gives the ripple window open for each, or None."""
    starts = [FIRST_START + index * 1e-6 for index in range(len(codes))]
    readies = [start + CONVERSION for start in starts]
    sample, ready = [], []
    for start, done in zip(starts, readies):
        sample += [(start, 0.0), (done - 2e-9, VDD)]
        ready += [(done, VDD), (start + 1e-6 + 52e-9, 0.0)]
    signals = {
        "en": step_signal(0.0, [(0.5e-6, VDD)]),
        "sample": step_signal(VDD, sample),
        "ready": step_signal(0.0, ready),
        "cal_done": step_signal(0.0, [] if calibrated is None else [(calibrated, VDD)]),
    }
    for index in range(3):
        changes = []
        for start, window in zip(starts, windows):
            changes += [(start - 0.2e-6, 1.0 if window == index else 0.0)]
        signals[f"window{index}"] = step_signal(0.0, changes)
    for bit in range(10):
        signals[f"code{bit}"] = step_signal(0.0, [(done - 5e-9, VDD * (code >> bit & 1)) for done, code in zip(readies, codes)])

    times = sorted({0.0, readies[-1] + 0.5e-6, *(time for points in signals.values() for time, _ in points)})
    columns = [np.array(times)]
    for points in signals.values():
        columns.append(np.interp(times, [time for time, _ in points], [value for _, value in points]))
    names = ["time"] + [f"v({name})" for name in signals]
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<17}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write("".join(f" {value: .10e}" for value in row) + "\n")
    return path


def run(path, vdd=VDD):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, env=environment, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout + done.stderr


WINDOWS = [None, None, 0, 0, 1, 1, 2, 2]


def test_steady_codes_give_zero(tmp_path):
    status, figures, output = run(write_trace(tmp_path / "trace.txt", [512] * 8, WINDOWS))
    assert status == 0, output
    assert figures["code_shift_lsb"] == 0
    assert figures["quiet_code"] == 512


@pytest.mark.parametrize("place", [2, 7])
def test_worst_shift_is_picked_anywhere(tmp_path, place):
    codes = [512] * 8
    codes[place] = 515
    codes[9 - place] = 511
    status, figures, output = run(write_trace(tmp_path / "trace.txt", codes, WINDOWS))
    assert status == 0, output
    assert figures["code_shift_lsb"] == 3


def test_shift_downwards_counts(tmp_path):
    codes = [513, 513, 513, 513, 511, 513, 513, 513]
    status, figures, output = run(write_trace(tmp_path / "trace.txt", codes, WINDOWS))
    assert status == 0, output
    assert figures["quiet_code"] == 513
    assert figures["code_shift_lsb"] == 2


def test_missing_phase_fails(tmp_path):
    status, figures, output = run(write_trace(tmp_path / "trace.txt", [512] * 8, [None, None, 0, 0, 1, 1, 1, 1]))
    assert status != 0
    assert not figures
    assert "phases [2]" in output


def test_no_quiet_conversion_fails(tmp_path):
    status, figures, _ = run(write_trace(tmp_path / "trace.txt", [512] * 6, [0, 0, 1, 1, 2, 2]))
    assert status != 0
    assert not figures


def test_calibration_that_never_ends_fails(tmp_path):
    status, figures, output = run(write_trace(tmp_path / "trace.txt", [512] * 8, WINDOWS, calibrated=None))
    assert status != 0
    assert "calibration never ends" in output


def test_missing_file_fails(tmp_path):
    status, figures, _ = run(tmp_path / "absent.txt")
    assert status != 0
    assert not figures


def test_garbled_file_fails():
    status, figures, _ = run(CASES / "adc_trace_garbled.txt")
    assert status != 0
    assert not figures
