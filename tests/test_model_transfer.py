"""converter model in Verilator"""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NOMINAL = CASES / "model_params_nominal.txt"
sys.path.insert(0, str(ROOT / "model"))

import build  # noqa: E402
import spectrum  # noqa: E402

UNIT = 6.3
LSB = 1.6 / 1024
# clk rises at 3.5 and 4.5 us after ok at 3 us, so cal starts at 4.5 us
CAL_START_NS = 4500.0
# three delay cells to valid_late, clear, and three cells as valid falls
CYCLE_NS = 3 * 0.6 + 2.0 + 3 * 0.6


def params(path, **values):
    """Copy the nominal parameter file with some keys replaced."""
    text = NOMINAL.read_text()
    for key, value in values.items():
        line = f"{key} " + " ".join(f"{number:.12g}" for number in np.atleast_1d(value))
        text, count = re.subn(rf"^{key} .*$", line, text, flags=re.M)
        assert count == 1, key
    path.write_text(text)
    return path


def nominal_values():
    values = {}
    for line in NOMINAL.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = [float(word) for word in words[1:]]
    return values


def delay_ns(overdrive, table_mv, table_ns):
    if overdrive <= table_mv[0]:
        return table_ns[0]
    if overdrive >= table_mv[-1]:
        return table_ns[-1]
    return float(np.interp(math.log(overdrive), np.log(table_mv), table_ns))


def search(trips):
    """Trim search with no noise, and the overdrive of each vote in mV."""
    trim = 64
    overdrives = []
    for position in range(6, -1, -1):
        trip = trips[trim]
        overdrives += [abs(trip)] * 3
        if not 0 > trip:
            trim &= ~(1 << position)
        if position:
            trim |= 1 << (position - 1)
    return trim, overdrives


def convert(vdiff, trip_mv, cap_p, cap_n, cap_top, vref=0.8, vcm=0.4):
    """Codes from the charge equations, and the smallest margin in mV."""
    vinp, vinn = 0.4 + vdiff / 2.0, 0.4 - vdiff / 2.0
    word = 512
    margin = math.inf
    for position in range(9, -1, -1):
        bits = [(word >> k) & 1 for k in range(10)]
        charge_p = cap_p[10] * (0.0 - vinp) + sum(cap_p[k] * (vref * bits[k] - vinp) for k in range(10))
        charge_n = cap_n[10] * (vref - vinn) + sum(cap_n[k] * (vref * (1 - bits[k]) - vinn) for k in range(10))
        topp = vcm + charge_p / (sum(cap_p) + cap_top[0])
        topn = vcm + charge_n / (sum(cap_n) + cap_top[1])
        level = (topn - topp) * 1000.0
        margin = min(margin, abs(level - trip_mv))
        if not level > trip_mv:
            word &= ~(1 << position)
        if position:
            word |= 1 << (position - 1)
    return word, margin


def run(executable, tmp_path, parameter_file, name="codes.txt", **options):
    codes = tmp_path / name
    build.run(executable, parameter_file, codes, **options)
    return spectrum.read_codes(codes)


def test_full_scale_codes(executable, tmp_path):
    quiet = params(tmp_path / "quiet.txt", noise_mv=0)
    for vdiff, expected in ((0.749, 991), (-0.749, 32), (0.0, 512), (-0.78e-3, 511), (0.7993, 1023), (-0.7999, 0)):
        record = run(executable, tmp_path, quiet, points=3, dc=vdiff)
        print(f"{vdiff:+.5f} V: codes {record.codes.astype(int).tolist()}")
        assert record.cycles == 0
        assert record.codes.tolist() == [expected] * 3


def test_mismatched_caps(executable, tmp_path):
    generator = np.random.default_rng(5)
    weights = np.array([2.0 ** k for k in range(10)] + [1.0])
    cap_p = UNIT * weights * (1 + generator.normal(0, 0.01, 11))
    cap_n = UNIT * weights * (1 + generator.normal(0, 0.01, 11))
    cap_top = [280.0, 330.0]
    # A reference away from twice the input common mode lets unequal top
    # plate loads move the codes.
    vref = 0.84
    trips = [(code - 64) * 0.42 + 0.3 for code in range(128)]
    trim, _ = search(trips)
    parameter_file = params(tmp_path / "mismatch.txt", noise_mv=0, cap_p_ff=cap_p, cap_n_ff=cap_n,
                            cap_top_ff=cap_top, trip_mv=trips, vref_v=vref)

    moved = 0
    for vdiff in np.linspace(-0.77, 0.77, 23) + 0.123e-3:
        expected, margin = convert(vdiff, trips[trim], cap_p, cap_n, cap_top, vref=vref)
        assert margin > 1e-6, f"{vdiff} lies on a threshold"
        record = run(executable, tmp_path, parameter_file, points=2, dc=f"{vdiff:.12g}")
        ideal = math.floor(vdiff / (2 * vref / 1024)) + 512
        moved += expected != ideal
        print(f"{vdiff:+.6f} V: model {record.codes.astype(int).tolist()}, equations {expected}, ideal {ideal}")
        assert record.trim == trim
        assert record.codes.tolist() == [expected] * 2
    assert moved >= 5


@pytest.mark.parametrize("offset", [5.0, -5.0, 0.3])
def test_search_and_delay(executable, tmp_path, offset):
    nominal = nominal_values()
    trips = [(code - 64) * 0.42 + offset for code in range(128)]
    trim, overdrives = search(trips)
    expected_ns = CAL_START_NS + sum(delay_ns(value, nominal["delay_mv"], nominal["delay_ns"]) + CYCLE_NS
                                     for value in overdrives)
    record = run(executable, tmp_path, params(tmp_path / "offset.txt", noise_mv=0, trip_mv=trips), points=1, dc=0)
    print(f"offset {offset} mV: trim {record.trim} (expected {trim}), "
          f"cal_done {record.cal_done_ns:.3f} ns (expected {expected_ns:.3f})")
    assert record.trim == trim
    assert record.cal_done_ns == pytest.approx(expected_ns, abs=0.02)


def test_nominal_sndr(executable, tmp_path):
    record = run(executable, tmp_path, NOMINAL)
    sndr = spectrum.sndr_db(record.codes, record.cycles)
    print(f"nominal: SNDR {sndr:.3f} dB, trim {record.trim}, cal_done {record.cal_done_ns:.1f} ns")
    # quantisation 0.451 mV and 0.2 mV of noise at the top plates give 60.1 dB
    assert 59.8 < sndr < 60.35
    assert 63 <= record.trim <= 65


@pytest.mark.parametrize("dbfs, expected", [(-1, 60.96), (-7.02, 54.94)])
def test_quiet_sndr(executable, tmp_path, dbfs, expected):
    record = run(executable, tmp_path, params(tmp_path / "quiet.txt", noise_mv=0), dbfs=dbfs)
    sndr = spectrum.sndr_db(record.codes, record.cycles)
    print(f"no noise, {dbfs} dBFS: SNDR {sndr:.3f} dB")
    assert sndr == pytest.approx(expected, abs=0.1)


def test_seed(executable, tmp_path):
    first = run(executable, tmp_path, NOMINAL, "first.txt", points=256, cycles=41)
    again = run(executable, tmp_path, NOMINAL, "again.txt", points=256, cycles=41)
    other = run(executable, tmp_path, params(tmp_path / "seed.txt", seed=2), "other.txt", points=256, cycles=41)
    assert (tmp_path / "first.txt").read_text() == (tmp_path / "again.txt").read_text()
    changed = int(np.sum(first.codes != other.codes))
    print(f"seed 2 changed {changed} of 256 codes")
    assert changed > 10


@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"^seed .*\n", "", text, flags=re.M),
    lambda text: text.replace("noise_mv 0.2", "noise_mv 0.2 0.3"),
    lambda text: text.replace("noise_mv 0.2", "noise_mv 0,2"),
    lambda text: text.replace("noise_mv 0.2", "noise_mv 0.2e"),
    lambda text: text.replace("noise_mv 0.2", "noise_mv -."),
    lambda text: text.replace("noise_mv 0.2", "noise_mv 0.2.1"),
    lambda text: text.replace("noise_mv 0.2", "noise 0.2"),
    lambda text: text.replace("trip_mv -26.88 ", "trip_mv "),
    lambda text: text.replace("delay_ns 60 ", "delay_ns "),
    lambda text: text.replace("delay_mv 0.01 0.1", "delay_mv 0.1 0.01"),
    lambda text: text.replace("cap_top_ff 300 300", "cap_top_ff 300"),
    lambda text: text + "vref_v 0.8\n",
    lambda text: text + "this line\n",
])
def test_bad_parameters_fail(executable, tmp_path, edit):
    path = tmp_path / "bad.txt"
    path.write_text(edit(NOMINAL.read_text()))
    with pytest.raises(build.BuildError) as failure:
        build.run(executable, path, tmp_path / "codes.txt", points=4, cycles=1)
    fatal = [line for line in str(failure.value).splitlines() if "Fatal" in line]
    print(fatal)
    assert fatal


def test_signed_exponents_are_numbers(executable, tmp_path):
    path = tmp_path / "exponent.txt"
    path.write_text(NOMINAL.read_text().replace("noise_mv 0.2", "noise_mv +2.0E-1"))
    assert "noise_mv +2.0E-1" in path.read_text()
    build.run(executable, path, tmp_path / "codes.txt", points=4, cycles=1)


def test_missing_parameter_file_fails(executable, tmp_path):
    with pytest.raises(build.BuildError):
        build.run(executable, tmp_path / "none.txt", tmp_path / "codes.txt", points=4, cycles=1)


@pytest.mark.parametrize("options", [dict(dc="abc"), dict(points="12x"), dict(points=16, cycles=8),
                                     dict(points=0), dict(dbfs="")])
def test_bad_run_settings_fail(executable, tmp_path, options):
    with pytest.raises(build.BuildError, match="Fatal"):
        build.run(executable, NOMINAL, tmp_path / "codes.txt", **options)


def test_slow_comparator_fails(executable, tmp_path):
    # 10 decisions of 150 ns do not fit in one clk period
    slow = params(tmp_path / "slow.txt", delay_ns=[150] * 5)
    with pytest.raises(build.BuildError, match="started 2000.000 ns after"):
        build.run(executable, slow, tmp_path / "codes.txt", points=16, cycles=3)
    hung = params(tmp_path / "hung.txt", delay_ns=[5000] * 5)
    with pytest.raises(build.BuildError, match="trim search did not end"):
        build.run(executable, hung, tmp_path / "codes.txt", points=16, cycles=3)


def test_nominal_file_follows_its_rule():
    values = nominal_values()
    assert values["trip_mv"] == pytest.approx([(code - 64) * 0.42 for code in range(128)], abs=1e-9)
    units = [2.0 ** k for k in range(10)] + [1.0]
    assert values["cap_p_ff"] == pytest.approx([UNIT * unit for unit in units], abs=1e-9)
    assert values["cap_n_ff"] == values["cap_p_ff"]
