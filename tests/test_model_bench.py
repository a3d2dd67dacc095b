"""model bench readers"""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CDAC = ROOT / "circuits" / "cdac.sp"

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

VDD = 1.2


# Trip table
def test_trips_known_table():
    trips = bench.read_trips((CASES / "model_bench_trip.log").read_text())
    assert trips[0] == pytest.approx(-26.88)
    assert trips[64] == pytest.approx(0.0)
    assert trips[127] == pytest.approx(26.46)
    assert trips[65] - trips[64] == pytest.approx(0.42)


def test_trips_missing_code_fails():
    text = (CASES / "model_bench_trip.log").read_text().replace("trip_of_code 17 ", "trip_of_cod 17 ")
    with pytest.raises(bench.ModelError, match="127 of 128"):
        bench.read_trips(text)


def test_trips_repeated_code_fails():
    text = (CASES / "model_bench_trip.log").read_text() + "trip_of_code 5 0.001\n"
    with pytest.raises(bench.ModelError, match="out of place"):
        bench.read_trips(text)


def test_trips_missed_window_fails():
    text = (CASES / "model_bench_trip.log").read_text().replace("missed_codes = 0.0", "missed_codes = 2.0")
    with pytest.raises(bench.ModelError, match="outside"):
        bench.read_trips(text)


def test_trips_garbled_value_fails():
    text = (CASES / "model_bench_trip.log").read_text().replace("trip_of_code 3 ", "trip_of_code 3 x")
    with pytest.raises((bench.ModelError, ValueError)):
        bench.read_trips(text)


# Cap arrays
def caps_log(units, scale_p9=1.0):
    lines = []
    for name, (side, bit) in units.items():
        value = 6.3e-15 * (scale_p9 if (side, bit) == ("p", 9) else 1.0)
        lines.append(f"@c.xcdac.{name}.c1[capacitance] = {value:.6e}")
    return "\n".join(lines) + "\n"


def test_caps_known_groups():
    units = bench.array_units(CDAC)
    assert len(units) == 2 * 1024
    groups = bench.read_caps(caps_log(units, scale_p9=1.01), units)
    assert groups["p"][0] == pytest.approx(6.3)
    assert groups["p"][9] == pytest.approx(512 * 6.3 * 1.01)
    assert groups["n"][9] == pytest.approx(512 * 6.3)
    assert groups["n"][10] == pytest.approx(6.3)


def test_caps_follow_the_netlist():
    units = bench.array_units(CDAC)
    short = {name: group for name, group in units.items() if not name.startswith("xcp8_1")}
    groups = bench.read_caps(caps_log(short), short)
    assert groups["p"][8] == pytest.approx((256 - 111) * 6.3)
    assert groups["n"][8] == pytest.approx(256 * 6.3)


def test_caps_missing_value_fails():
    units = bench.array_units(CDAC)
    log = caps_log(units).replace("@c.xcdac.xcn3_2.c1", "@c.xcdac.gone.c1")
    with pytest.raises(bench.ModelError, match="xcn3_2"):
        bench.read_caps(log, units)


def test_caps_zero_value_fails():
    units = bench.array_units(CDAC)
    log = caps_log(units).replace("@c.xcdac.xcp4_3.c1[capacitance] = 6.300000e-15", "@c.xcdac.xcp4_3.c1[capacitance] = 0")
    with pytest.raises(bench.ModelError, match="xcp4_3"):
        bench.read_caps(log, units)


def test_caps_no_cdac_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt core a b\n.ends\n")
    with pytest.raises(bench.ModelError, match="no cdac"):
        bench.array_units(path)


# Decision point and comparator delay
def delay_trace(path, delays, clear=3.0, shifts_mv=(-0.3, 0.2), wrong=None):
    """go, the two rails and the held offset x of a comparator that decides at
    shifts_mv about the DC trip point of the upper and then the lower code,
    every 0.1 ns."""
    cycles, change = bench.delay_cycles()
    time = np.arange(0, cycles[-1][1] + bench.GO_LOW_NS, 0.1)
    go = np.zeros_like(time)
    held = np.zeros_like(time)
    rails = [np.zeros_like(time), np.zeros_like(time)]
    offset = 0.0
    for index, (rise, fall) in enumerate(cycles):
        go[(time >= rise) & (time < fall)] = VDD
        if index < 2 * bench.BISECTION_STEPS:
            step = index % bench.BISECTION_STEPS
            shift = shifts_mv[index // bench.BISECTION_STEPS]
            rail = 0 if offset > shift else 1
            move = (-1 if rail == 0 else 1) * bench.BISECTION_FIRST_MV / 2 ** step
            held[time >= fall - bench.STROBE_NS - 5] = (offset + move) * 1e-3
            offset += move
            delay = 70.0
        else:
            step = index - 2 * bench.BISECTION_STEPS
            rail = step % 2 if wrong != step else 1 - step % 2
            delay = delays[step]
        rails[rail][(time >= rise + delay) & (time < fall + clear)] = VDD
    np.savetxt(path, np.column_stack([time * 1e-9, go, rails[0], rails[1], held]),
               header="time go cmp_p cmp_n x", comments="")


def test_delays_known_answer(tmp_path):
    delays = [80.0, 78.0, 75.0, 70.0, 66.0, 64.0, 62.0, 61.0]
    delay_trace(tmp_path / "trace.txt", delays, clear=3.0, shifts_mv=(-0.3, 0.2))
    shifts, read, clear = bench.read_delays(tmp_path / "trace.txt", VDD)
    assert shifts == pytest.approx([-0.3, 0.2], abs=0.003)
    assert read == pytest.approx(delays, abs=0.15)
    assert clear == pytest.approx(3.0, abs=0.15)


@pytest.mark.parametrize("shifts_mv", [(0.9, -0.05), (-0.05, 0.9)])
def test_delays_shift_both_signs(tmp_path, shifts_mv):
    delay_trace(tmp_path / "trace.txt", [70.0] * 8, shifts_mv=shifts_mv)
    assert bench.read_delays(tmp_path / "trace.txt", VDD)[0] == pytest.approx(list(shifts_mv), abs=0.003)


def test_delays_shift_out_of_range_fails(tmp_path):
    delay_trace(tmp_path / "trace.txt", [70.0] * 8, shifts_mv=(0.1, 3.0))
    with pytest.raises(bench.ModelError, match="outside the bisection range"):
        bench.read_delays(tmp_path / "trace.txt", VDD)


def test_delays_wrong_rail_fails(tmp_path):
    delay_trace(tmp_path / "trace.txt", [70.0] * 8, wrong=3)
    with pytest.raises(bench.ModelError, match="at 3.0 mV"):
        bench.read_delays(tmp_path / "trace.txt", VDD)


def test_delays_small_overdrive_either_rail(tmp_path):
    delays = [90.0, 78.0, 75.0, 70.0, 66.0, 64.0, 62.0, 61.0]
    delay_trace(tmp_path / "trace.txt", delays, wrong=0)
    assert bench.read_delays(tmp_path / "trace.txt", VDD)[1] == pytest.approx(delays, abs=0.15)


def test_delays_garbled_trace_fails(tmp_path):
    (tmp_path / "trace.txt").write_text("time go\n0 0\n1 x\n")
    with pytest.raises((bench.ModelError, ValueError)):
        bench.read_delays(tmp_path / "trace.txt", VDD)


def test_delays_missing_trace_fails(tmp_path):
    with pytest.raises(OSError):
        bench.read_delays(tmp_path / "none.txt", VDD)


# Noise
def test_noise_known_answer():
    noise_mv, gain, ratio, resistance, inputs = bench.read_noise((CASES / "model_bench_noise.log").read_text(), 27.0)
    assert inputs == {"p": pytest.approx(40.0), "n": pytest.approx(45.0)}
    assert gain == pytest.approx(100.0)
    assert noise_mv == pytest.approx(0.2)
    assert resistance == pytest.approx(5000.0, rel=1e-3)
    expected = math.sqrt(4 * bench.BOLTZMANN * 300.15 * 5000 * 1e6 / (5000 + 1e6))
    assert ratio == pytest.approx(9.0e-9 / expected)


def test_noise_missing_total_fails():
    text = (CASES / "model_bench_noise.log").read_text().replace("onoise_total", "onoise_sum")
    with pytest.raises(bench.ModelError, match="onoise_total"):
        bench.read_noise(text, 27.0)


def test_noise_nan_fails():
    text = (CASES / "model_bench_noise.log").read_text().replace("onoise_total = 2.000000e-02", "onoise_total = nan")
    with pytest.raises(bench.ModelError, match="nan"):
        bench.read_noise(text, 27.0)


# Transistor search
def search_trace(path, code, done_at=3.2e-6, middle_bit=None):
    time = np.arange(0, 4e-6, 1e-9)
    done = np.where(time >= done_at, VDD, 0.0)
    bits = []
    for bit in range(7):
        level = VDD if (code >> bit) & 1 else 0.0
        if bit == middle_bit:
            level = VDD / 2
        bits.append(np.full_like(time, level))
    np.savetxt(path, np.column_stack([time, done] + bits), header="time cal_done t0 t1 t2 t3 t4 t5 t6", comments="")


@pytest.mark.parametrize("code", [0, 1, 64, 66, 127])
def test_search_known_code(tmp_path, code):
    search_trace(tmp_path / "trace.txt", code)
    found, end = bench.read_search(tmp_path / "trace.txt", VDD)
    assert found == code
    assert end == pytest.approx(3.2, abs=0.002)


def test_search_unfinished_fails(tmp_path):
    search_trace(tmp_path / "trace.txt", 66, done_at=5e-6)
    with pytest.raises(bench.ModelError, match="did not end"):
        bench.read_search(tmp_path / "trace.txt", VDD)


def test_search_undecided_bit_fails(tmp_path):
    search_trace(tmp_path / "trace.txt", 66, middle_bit=2)
    with pytest.raises(bench.ModelError, match="between the rails"):
        bench.read_search(tmp_path / "trace.txt", VDD)


# Agreement
def test_agreement_each_at_its_own_code():
    trips = [(code - 64) * 0.42 - 0.1 for code in range(128)]
    difference, model_residual, transistor_residual = bench.agreement(trips, 64, 66)
    assert model_residual == pytest.approx(0.1)
    assert transistor_residual == pytest.approx(0.74)
    assert difference == pytest.approx(0.64)
    assert bench.agreement(trips, 66, 64)[0] == pytest.approx(0.64)


def test_agreement_code_out_of_range_fails():
    with pytest.raises(bench.ModelError):
        bench.agreement([0.0] * 128, 128, 64)


def test_noise_nan_in_the_core_density_fails():
    text = (CASES / "model_bench_noise.log").read_text().replace("onoise_spectrum[0] = 2.000000e-06", "onoise_spectrum[0] = nan")
    with pytest.raises(bench.ModelError, match="nan"):
        bench.read_noise(text, 27.0)


def test_noise_missing_resistor_density_fails():
    text = (CASES / "model_bench_noise.log").read_text().replace("onoise_spectrum[0] = 9.000000e-09\n", "")
    with pytest.raises(bench.ModelError, match="1 times"):
        bench.read_noise(text, 27.0)
