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


@pytest.mark.parametrize("shifts_mv", [(0.9, -0.05), (-0.05, 0.9), (3.7, -6.2), (-6.2, 3.7)])
def test_delays_shift_both_signs(tmp_path, shifts_mv):
    delay_trace(tmp_path / "trace.txt", [70.0] * 8, shifts_mv=shifts_mv)
    assert bench.read_delays(tmp_path / "trace.txt", VDD)[0] == pytest.approx(list(shifts_mv), abs=0.003)


def test_delays_shift_out_of_range_fails(tmp_path):
    delay_trace(tmp_path / "trace.txt", [70.0] * 8, shifts_mv=(0.1, 11.0))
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
def search_trace(path, code, done_at=3.2e-6, middle_bit=None, votes=21, both=(), extra=(), columns=None):
    """en, cal_done, the rails and the trim bits of a search, a row every
    nanosecond. The votes last 20 ns each, every 120 ns from 0.5 us on
    alternate rails, or on both rails for those listed in both. Each time in
    extra starts one more vote on both rails."""
    time = np.arange(0, 4e-6, 1e-9)
    enable = np.where(time >= 0.1e-6, VDD, 0.0)
    done = np.where(time >= done_at, VDD, 0.0)
    rails = [np.zeros_like(time), np.zeros_like(time)]
    starts = [(0.5e-6 + index * 120e-9, index in both, index % 2) for index in range(votes)]
    starts += [(start, True, 0) for start in extra]
    for start, two, rail in starts:
        window = (time >= start - 1e-12) & (time < start + 20e-9)
        rails[rail][window] = VDD
        if two:
            rails[1 - rail][window] = VDD
    bits = []
    for bit in range(7):
        level = VDD if (code >> bit) & 1 else 0.0
        if bit == middle_bit:
            level = VDD / 2
        bits.append(np.full_like(time, level))
    table = {"time": time, "en": enable, "cal_done": done, "cmp_p": rails[0], "cmp_n": rails[1]}
    table.update({f"t{bit}": bits[bit] for bit in range(7)})
    names = columns or list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")


@pytest.mark.parametrize("code", [0, 1, 64, 66, 127])
def test_search_known_code(tmp_path, code):
    print(f"reading a search that ends at code {code}")
    search_trace(tmp_path / "trace.txt", code)
    found, end, votes, two_rail = bench.read_search(tmp_path / "trace.txt", VDD)
    assert found == code
    assert end == pytest.approx(3.2, abs=0.002)
    assert (votes, two_rail) == (21, 0)


def test_search_unfinished_fails(tmp_path):
    print("reading a search that does not end")
    search_trace(tmp_path / "trace.txt", 66, done_at=5e-6)
    with pytest.raises(bench.ModelError, match="did not end"):
        bench.read_search(tmp_path / "trace.txt", VDD)


def test_search_undecided_bit_fails(tmp_path):
    print("reading a search that leaves a trim bit between the rails")
    search_trace(tmp_path / "trace.txt", 66, middle_bit=2)
    with pytest.raises(bench.ModelError, match="between the rails"):
        bench.read_search(tmp_path / "trace.txt", VDD)


# Search votes with both rails high
def test_votes_known_answer(tmp_path):
    print("counting 21 votes, two of them on both rails")
    search_trace(tmp_path / "trace.txt", 66, both=(3, 17))
    assert bench.read_search(tmp_path / "trace.txt", VDD)[2:] == (21, 2)


def test_votes_outside_the_search_do_not_count(tmp_path):
    print("counting votes on both rails before en rises and after cal_done rises")
    search_trace(tmp_path / "trace.txt", 66, both=(3, 17), extra=(0.03e-6, 3.4e-6))
    assert bench.read_search(tmp_path / "trace.txt", VDD)[2:] == (21, 2)
    assert bench.trace.Trace(tmp_path / "trace.txt").search_votes(0, 4e-6, VDD / 2) == (23, 4)


def test_votes_none_fails(tmp_path):
    print("reading a search without a vote")
    search_trace(tmp_path / "trace.txt", 66, votes=0)
    with pytest.raises(bench.ModelError, match="no vote"):
        bench.read_search(tmp_path / "trace.txt", VDD)


def test_votes_without_the_rails_fail(tmp_path):
    print("reading a search trace that lacks the comparator rails")
    columns = ["time", "en", "cal_done"] + [f"t{bit}" for bit in range(7)]
    search_trace(tmp_path / "trace.txt", 66, columns=columns)
    with pytest.raises(bench.ModelError, match="no signal cmp_p"):
        bench.read_search(tmp_path / "trace.txt", VDD)


def test_votes_garbled_trace_fails():
    print("reading a garbled search trace")
    with pytest.raises(bench.ModelError, match="not a finite number|could not convert"):
        bench.read_search(CASES / "model_search_garbled.txt", VDD)


def test_votes_missing_trace_fails(tmp_path):
    print("reading a missing search trace")
    with pytest.raises(bench.ModelError, match="no such file"):
        bench.read_search(tmp_path / "none.txt", VDD)


def test_votes_overlapping_rails_count_once(tmp_path):
    print("counting a vote in which the second rail rises before the first falls")
    search_trace(tmp_path / "trace.txt", 66, votes=3)
    data = np.loadtxt(tmp_path / "trace.txt", skiprows=1)
    late = (data[:, 0] >= 0.51e-6) & (data[:, 0] < 0.53e-6)
    data[late, 4] = VDD
    header = (tmp_path / "trace.txt").read_text().splitlines()[0]
    np.savetxt(tmp_path / "trace.txt", data, header=header, comments="")
    assert bench.read_search(tmp_path / "trace.txt", VDD)[2:] == (3, 1)


# Engine and ngspice runs
def test_engine_build_is_named_inside_the_run_folder(tmp_path):
    print("building the engine into a run folder whose name holds capitals")
    folder = tmp_path / "Run_Folder"
    folder.mkdir()
    text = bench.engine_include(folder).read_text()
    assert 'sim_args=["sar_engine.vvp"]' in text
    assert (folder / "sar_engine.vvp").is_file()


def test_engine_that_cannot_open_fails_the_run():
    print("reading the log of a search whose engine build could not be opened")
    assert bench.NGSPICE_FAILED.search((CASES / "model_bench_engine_missing.log").read_text())


def test_clean_search_log_passes():
    print("reading the log of a clean search")
    assert not bench.NGSPICE_FAILED.search((CASES / "model_bench_search.log").read_text())


# Deck files
def all_decks():
    netlist = str(CDAC)
    units = bench.array_units(CDAC)
    pair = (66, 65)
    return {
        "trip": bench.trip_deck("header.spice", netlist),
        "caps": bench.caps_deck("header.spice", netlist, units),
        "noise": bench.noise_deck("header.spice", netlist, 0.3e-3, 64),
        "delay": bench.delay_deck("header.spice", netlist, [0.7e-3, 0.3e-3], pair, VDD, 3.3),
        "search": bench.search_deck("header.spice", netlist, "engine.inc", VDD),
    }


def test_decks_are_filled_in():
    print("filling in the five decks of benches/model")
    for name, text in all_decks().items():
        assert (bench.DECKS / f"{name}.sp").is_file()
        assert text.startswith("* "), name
        assert not bench.PLACEHOLDER.search(text), name
        assert ".include header.spice" in text, name
        assert "set num_threads=1" in text, name


def test_search_deck_writes_the_rails():
    print("checking the search deck's trace")
    text = all_decks()["search"]
    written = next(line for line in text.splitlines() if line.startswith("wrdata"))
    for signal in ("en", "cal_done", "cmp_p", "cmp_n", "t0", "t6"):
        assert f"v({signal})" in written
    assert "stop when v(cal_done) > 0.6" in text


def test_deck_placeholder_left_unfilled_fails():
    print("filling the noise deck without its trip point")
    with pytest.raises(bench.ModelError, match="trip"):
        bench.fill_deck("noise", header="h", netlist="n", trim="t", thp="p", thn="n")


def test_deck_value_without_placeholder_fails():
    print("filling the caps deck with a value it does not ask for")
    with pytest.raises(bench.ModelError, match="stop"):
        bench.fill_deck("caps", header="h", netlist="n", prints="", stop="4")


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
