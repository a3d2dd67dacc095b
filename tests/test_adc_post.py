"""adc bench measurement"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "adc_post.py"
CASES = ROOT / "tests" / "cases"

VDD = 1.2
LSB = 1.5625e-3
EDGE = 1e-9
TARGETS = [32, 169, 306, 443, 580, 717, 854, 991]
ENABLE = 1.0e-6
CALIBRATED = 4.6e-6
FIRST_START = 6.5e-6
CONVERSION = 0.7e-6


def centre(code):
    return (code - 512 + 0.5) * LSB


def step_signal(start, changes):
    """Breakpoints of a signal that holds each value and moves in EDGE."""
    points = [(0.0, start)]
    for time, value in changes:
        points += [(time, points[-1][1]), (time + EDGE, value)]
    return points


def write_trace(path, levels, codes=None, enable=ENABLE, calibrated=CALIBRATED, first_start=FIRST_START,
                durations=None):
    """A trace of one conversion a microsecond for each input level, as the adc deck writes it.

    Each conversion takes its duration from sample falling to ready rising, and
    sample rises 2 ns before ready.
    """
    codes = codes if codes is not None else [min(max(int(np.floor(level / LSB)) + 512, 0), 1023) for level in levels]
    starts = [first_start + index * 1e-6 for index in range(len(levels))]
    durations = durations if durations is not None else [CONVERSION] * len(levels)
    readies = [start + duration for start, duration in zip(starts, durations)]

    sample, ready, vdiff = [], [], []
    for index, (start, done) in enumerate(zip(starts, readies)):
        sample += [(start, 0.0), (done - 2e-9, VDD)]
        ready += [(done, VDD), (start + 1e-6 + 52e-9, 0.0)]
        vdiff += [(start - 0.3e-6, levels[index])]
    signals = {
        "en": step_signal(0.0, [] if enable is None else [(enable, VDD)]),
        "sample": step_signal(VDD, [(3.5e-6, 0.0), (min(calibrated or 1.0, first_start - 0.1e-6), VDD)] + sample),
        "ready": step_signal(0.0, ready),
        "cal_done": step_signal(0.0, [] if calibrated is None else [(calibrated, VDD)]),
        "vinp": step_signal(0.4, [(time, 0.4 + level / 2) for time, level in vdiff]),
        "vinn": step_signal(0.4, [(time, 0.4 - level / 2) for time, level in vdiff]),
    }
    for bit in range(10):
        signals[f"code{bit}"] = step_signal(0.0, [(done - 5e-9, VDD * (code >> bit & 1)) for done, code in zip(readies, codes)])

    end = (readies[-1] if readies else 8e-6) + 0.5e-6
    times = sorted({0.0, end, *(time for points in signals.values() for time, _ in points)})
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


@pytest.fixture
def levels():
    return [centre(code) for code in TARGETS]


def test_right_codes_give_zero(tmp_path, levels):
    status, figures, output = run(write_trace(tmp_path / "trace.txt", levels))
    print(output)
    assert status == 0
    assert figures["code_error_lsb"] == 0
    assert figures["first_code_us"] == pytest.approx(6.2, abs=1e-3)
    assert output.count("conversion ready at") == 8


def test_vdiff_sign_and_bit_order(tmp_path):
    # codes of unequal bit patterns both ways round, at the extremes of the input
    levels = [0.749, -0.749] + [centre(code) for code in TARGETS]
    status, figures, output = run(write_trace(tmp_path / "trace.txt", levels, codes=[991, 32] + TARGETS))
    assert status == 0, output
    assert figures["code_error_lsb"] == 0
    swapped = [32, 991] + TARGETS
    status, figures, output = run(write_trace(tmp_path / "swapped.txt", levels, codes=swapped))
    assert status == 0, output
    assert figures["code_error_lsb"] == 959


@pytest.mark.parametrize("place", [0, 7])
def test_worst_error_is_picked_anywhere(tmp_path, levels, place):
    codes = list(TARGETS)
    codes[place] += 3
    codes[7 - place] -= 1
    status, figures, output = run(write_trace(tmp_path / "trace.txt", levels, codes=codes))
    assert status == 0, output
    assert figures["code_error_lsb"] == 3


def test_error_below_ideal_counts(tmp_path, levels):
    codes = list(TARGETS)
    codes[3] -= 2
    status, figures, _ = run(write_trace(tmp_path / "trace.txt", levels, codes=codes))
    assert status == 0
    assert figures["code_error_lsb"] == 2


def test_first_code_follows_enable(tmp_path, levels):
    status, figures, _ = run(write_trace(tmp_path / "trace.txt", levels, enable=2.0e-6, first_start=7.5e-6))
    assert status == 0
    assert figures["first_code_us"] == pytest.approx(6.2, abs=1e-3)
    status, figures, _ = run(write_trace(tmp_path / "late.txt", levels, first_start=8.5e-6))
    assert status == 0
    assert figures["first_code_us"] == pytest.approx(8.2, abs=1e-3)


def test_conversion_and_tracking_times(tmp_path, levels):
    status, figures, output = run(write_trace(tmp_path / "trace.txt", levels))
    assert status == 0, output
    assert figures["conversion_us"] == pytest.approx(0.7, abs=1e-4)
    assert figures["tracking_us"] == pytest.approx(0.302, abs=1e-4)
    status, figures, output = run(write_trace(tmp_path / "half.txt", levels, durations=[0.35e-6] * 8))
    assert status == 0, output
    assert figures["conversion_us"] == pytest.approx(0.35, abs=1e-4)
    assert figures["tracking_us"] == pytest.approx(0.652, abs=1e-4)


@pytest.mark.parametrize("place", [0, 6])
def test_longest_conversion_and_shortest_tracking_are_picked_anywhere(tmp_path, levels, place):
    # the longest conversion first or late, and a short one after it, so the
    # tracking before the conversion that follows the longest is the shortest
    durations = [0.6e-6] * 8
    durations[place] = 0.85e-6
    durations[7 - place] = 0.5e-6
    status, figures, output = run(write_trace(tmp_path / "trace.txt", levels, durations=durations))
    assert status == 0, output
    assert figures["conversion_us"] == pytest.approx(0.85, abs=1e-4)
    assert figures["tracking_us"] == pytest.approx(0.152, abs=1e-4)


def test_conversion_sampled_before_calibration_is_not_counted(tmp_path, levels):
    codes = [100] + list(TARGETS)
    status, figures, output = run(write_trace(tmp_path / "trace.txt", [centre(500)] + levels, codes=codes,
                                              calibrated=5.2e-6, first_start=5.0e-6))
    assert status == 0, output
    assert figures["code_error_lsb"] == 0
    assert figures["first_code_us"] == pytest.approx(4.7, abs=1e-3)
    assert "not counted" in output


def test_missing_file_fails(tmp_path):
    status, figures, _ = run(tmp_path / "absent.txt")
    assert status != 0
    assert not figures


def test_garbled_file_fails():
    status, figures, output = run(CASES / "adc_trace_garbled.txt")
    assert status != 0
    assert not figures
    assert "columns" in output


def test_header_only_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(" time  v(en)  v(sample)\n")
    status, figures, _ = run(path)
    assert status != 0
    assert not figures


def test_calibration_that_never_ends_fails(tmp_path, levels):
    status, figures, output = run(write_trace(tmp_path / "trace.txt", levels, calibrated=None))
    assert status != 0
    assert not figures
    assert "calibration never ends" in output


def test_enable_that_never_rises_fails(tmp_path, levels):
    status, figures, output = run(write_trace(tmp_path / "trace.txt", levels, enable=None))
    assert status != 0
    assert not figures
    assert "en never rises" in output


def test_missing_ideal_code_fails(tmp_path, levels):
    levels[4] = centre(600)
    status, figures, output = run(write_trace(tmp_path / "trace.txt", levels))
    assert status != 0
    assert not figures
    assert "580" in output


def test_too_few_conversions_fail(tmp_path, levels):
    status, figures, _ = run(write_trace(tmp_path / "trace.txt", levels[:7]))
    assert status != 0
    assert not figures


def test_unset_vdd_fails(tmp_path, levels):
    status, figures, output = run(write_trace(tmp_path / "trace.txt", levels), vdd=None)
    assert status != 0
    assert not figures
    assert "SIGNOFF_VDD" in output
