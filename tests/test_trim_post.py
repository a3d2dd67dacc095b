"""trim_ramp bench measurement"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "trim_post.py"
CASES = ROOT / "tests" / "cases"

VDD = 1.2
RAMP = [(0, 0), (5e-6, 0), (5.001e-6, -2e-3), (8e-6, 2e-3), (11e-6, -2e-3)]
FREE = 5e-6
END = 11e-6


def ramp_at(time):
    return np.interp(time, [point[0] for point in RAMP], [point[1] for point in RAMP])


def write_trace(path, code=70, trip=0.3e-3, hysteresis=0.1e-3, calibrated=4e-6, ok=2e-6, cal=3e-6, spacing=120e-9,
                two_rail=()):
    """Decisions of a comparator with known trip points every spacing seconds,
    while vdda rises 0.33 V/us. two_rail lists decisions, counted from the
    first, that raise both rails."""
    valid_at = np.arange(1e-6, END - 0.05e-6, spacing)
    decisions = {}
    for when in valid_at:
        rising = ramp_at(when + 1e-8) > ramp_at(when - 1e-8)
        level = trip + (hysteresis / 2 if rising else -hysteresis / 2)
        decisions[round(when * 1e9)] = ramp_at(when) > level
    order = sorted(decisions)

    # Write one row a nanosecond
    rows = []
    for time in np.arange(0, END, 1e-9):
        nanosecond = round(time * 1e9)
        start = max((key for key in decisions if key <= nanosecond), default=None)
        high = start is not None and nanosecond - start < 20
        both = high and order.index(start) in two_rail
        kept = high and (decisions[start] or both)
        dropped = high and (not decisions[start] or both)
        value = ramp_at(time)
        row = [time, VDD if time > 0.5e-6 else 0, VDD if calibrated and time > calibrated else 0,
               1.0 if time > FREE else 0.0, value, VDD * kept, VDD * dropped, 0.4 + value / 2, 0.4 - value / 2]
        row += [VDD * (code >> bit & 1) for bit in range(7)]
        row += [VDD if time > ok else 0, VDD if time > cal else 0, min(time * 0.33e6, 3.3)]
        rows.append(row)
    names = ["time", "v(en)", "v(cal_done)", "v(free)", "v(ramp)", "v(cmp_p)", "v(cmp_n)", "v(vinp)", "v(vinn)"]
    names += [f"v(t{bit})" for bit in range(7)] + ["v(ok)", "v(cal)", "v(vdda)"]
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<17}" for name in names) + "\n")
        for row in rows:
            handle.write("".join(f" {value: .10e}" for value in row) + "\n")
    return path


def run(path, vdd=VDD, options=("--ramp",)):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    done = subprocess.run([sys.executable, str(SCRIPT), *options, str(path)], capture_output=True, text=True, env=environment, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout + done.stderr


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    print("measuring a trace with known trip points")
    return run(write_trace(tmp_path_factory.mktemp("trim_ramp") / "trace.txt", code=66, trip=-0.4e-3, hysteresis=0.2e-3))


def test_known_answer(known):
    status, figures, output = known
    assert status == 0, output
    assert figures["trim_code"] == 66
    assert figures["residual_mv"] == pytest.approx(0.4, abs=0.09)
    assert figures["hysteresis_mv"] == pytest.approx(0.2, abs=0.17)
    assert figures["cal_wait_us"] == pytest.approx(1.0, abs=0.01)
    assert figures["cal_vdda_v"] == pytest.approx(0.99, abs=0.01)
    assert figures["two_rail_votes"] == 0
    assert "offset_mv" not in figures


def test_positive_trip_gives_the_same_magnitude(tmp_path):
    print("measuring a trace that trips above zero")
    status, figures, output = run(write_trace(tmp_path / "trace.txt", code=57, trip=0.5e-3, hysteresis=0.4e-3))
    assert status == 0, output
    assert figures["trim_code"] == 57
    assert figures["residual_mv"] == pytest.approx(0.5, abs=0.09)
    assert figures["hysteresis_mv"] == pytest.approx(0.4, abs=0.17)


def test_search_before_ok_is_negative(tmp_path):
    print("measuring a search that starts before ok")
    status, figures, output = run(write_trace(tmp_path / "trace.txt", ok=3.5e-6, cal=1.5e-6))
    assert status == 0, output
    assert figures["cal_wait_us"] == pytest.approx(-2.0, abs=0.01)
    assert figures["cal_vdda_v"] == pytest.approx(0.495, abs=0.01)


def test_two_rail_votes_are_counted_during_the_search_only(tmp_path):
    print("measuring a trace with both rails high in three search votes and one later decision")
    status, figures, output = run(write_trace(tmp_path / "trace.txt", two_rail=(0, 5, 7, 30)))
    assert status == 0, output
    assert figures["two_rail_votes"] == 3


def test_without_ok_fails(tmp_path):
    print("measuring a trace in which ok never rises")
    status, figures, output = run(write_trace(tmp_path / "trace.txt", ok=20e-6))
    assert status != 0
    assert not figures
    assert "ok never rises" in output


def test_trip_outside_the_ramp_fails(tmp_path):
    print("measuring a trip point beyond the ramp")
    status, figures, output = run(write_trace(tmp_path / "trace.txt", trip=3e-3))
    assert status != 0
    assert not figures
    assert "no rising trip" in output


def test_calibration_that_never_ends_fails(tmp_path):
    print("measuring a search that never ends")
    status, figures, output = run(write_trace(tmp_path / "trace.txt", calibrated=None))
    assert status != 0
    assert "calibration never ends" in output


def test_strobe_before_calibration_fails(tmp_path):
    print("measuring a strobe train that starts before the search ends")
    status, figures, output = run(write_trace(tmp_path / "trace.txt", calibrated=6e-6))
    assert status != 0
    assert not figures
    assert "before calibration ended" in output


def test_missing_file_fails(tmp_path):
    print("measuring a missing trace")
    status, figures, _ = run(tmp_path / "absent.txt")
    assert status != 0
    assert not figures


def test_garbled_file_fails():
    print("measuring a garbled trace")
    status, figures, _ = run(CASES / "adc_trace_garbled.txt")
    assert status != 0
    assert not figures


def test_call_without_ramp_fails(tmp_path):
    print("calling the script without --ramp")
    status, figures, output = run(write_trace(tmp_path / "trace.txt"), options=())
    assert status == 2
    assert not figures
    assert "--ramp" in output
