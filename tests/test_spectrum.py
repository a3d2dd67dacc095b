"""model spectrum measurement"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "spectrum.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import spectrum  # noqa: E402

POINTS = 8192
CYCLES = 1021
LSB = 1.6 / 1024
AMPLITUDE = 0.8 * 10 ** (-1 / 20)


def quantise(vdiff):
    return np.clip(np.floor(vdiff / LSB) + 512, 0, 1023)


def sine(amplitude=AMPLITUDE, cycles=CYCLES, points=POINTS, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + phase)


def write_codes(path, codes, points=None, cycles=CYCLES, trim=64, cal_done_ns=5781.5):
    lines = ["# written by the spectrum tests", f"points {len(codes) if points is None else points}",
             f"cycles {cycles}"]
    lines += [f"code {int(code)}" for code in codes]
    lines += [f"trim {trim}", f"cal_done_ns {cal_done_ns}", "end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        key, _, value = line.partition(" = ")
        values[key] = float(value)
    return values


def fitted_sndr_db(samples, cycles):
    """SNDR from a least-squares fit of DC and the sine, without an FFT."""
    phase = 2 * np.pi * cycles * np.arange(samples.size) / samples.size
    basis = np.column_stack([np.ones(samples.size), np.sin(phase), np.cos(phase)])
    weights, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ weights
    return 10 * math.log10((weights[1] ** 2 + weights[2] ** 2) / 2 / np.mean(residual ** 2))


def test_ideal_quantised_sine():
    sndr = spectrum.sndr_db(quantise(sine()), CYCLES)
    print(f"ideal 10-bit, -1 dBFS: {sndr:.3f} dB")
    assert sndr == pytest.approx(60.96, abs=0.3)
    assert spectrum.enob(sndr) == pytest.approx(9.83, abs=0.05)


@pytest.mark.parametrize("sigma", [0.5, 1.0, 4.0])
def test_white_noise(sigma):
    # noise in LSB on an unquantised sine of 456 LSB peak
    generator = np.random.default_rng(7)
    amplitude = 456.0
    noise = generator.normal(0.0, sigma, POINTS)
    samples = 512 + sine(amplitude) + noise
    expected = 10 * math.log10(amplitude ** 2 / 2 / np.var(noise))
    sndr = spectrum.sndr_db(samples, CYCLES)
    print(f"sigma {sigma} LSB: {sndr:.3f} dB, expected {expected:.3f} dB")
    assert sndr == pytest.approx(expected, abs=0.02)
    assert sndr == pytest.approx(10 * math.log10(amplitude ** 2 / 2 / sigma ** 2), abs=0.3)


def test_agrees_with_fit():
    generator = np.random.default_rng(11)
    samples = quantise(sine() + generator.normal(0.0, 0.5e-3, POINTS))
    assert spectrum.sndr_db(samples, CYCLES) == pytest.approx(fitted_sndr_db(samples, CYCLES), abs=0.01)


def test_clipped_sine_is_lower():
    ideal = spectrum.sndr_db(quantise(sine()), CYCLES)
    clipped = spectrum.sndr_db(quantise(sine(2 * AMPLITUDE)), CYCLES)
    print(f"twice the amplitude, clipped: {clipped:.3f} dB against {ideal:.3f} dB")
    assert clipped < ideal - 30


def test_wrong_bin_is_lower():
    samples = quantise(sine())
    for cycles in (CYCLES - 2, CYCLES + 2):
        sndr = spectrum.sndr_db(samples, cycles)
        print(f"sine in bin {CYCLES} read at bin {cycles}: {sndr:.3f} dB")
        assert sndr < 0


def test_sign_and_offset_do_not_matter():
    # A real sine of either sign has the same spectrum, and DC is left out.
    samples = quantise(sine())
    reference = spectrum.sndr_db(samples, CYCLES)
    assert spectrum.sndr_db(1023 - samples, CYCLES) == pytest.approx(reference, abs=0.02)
    assert spectrum.sndr_db(samples + 100, CYCLES) == pytest.approx(reference, abs=1e-9)


def test_noise_on_either_side_of_the_signal():
    # A spur below and above the signal bin must count the same.
    base = 512 + sine(456.0)
    spur = 0.5 * np.sin(2 * np.pi * 37 * np.arange(POINTS) / POINTS)
    high = 0.5 * np.sin(2 * np.pi * 3001 * np.arange(POINTS) / POINTS)
    low_value = spectrum.sndr_db(base + spur, CYCLES)
    high_value = spectrum.sndr_db(base + high, CYCLES)
    expected = 10 * math.log10(456.0 ** 2 / 0.5 ** 2)
    assert low_value == pytest.approx(expected, abs=0.01)
    assert high_value == pytest.approx(expected, abs=0.01)


def test_incoherent_record_fails():
    with pytest.raises(spectrum.CodesError):
        spectrum.sndr_db(quantise(sine(cycles=1024)), 1024)
    with pytest.raises(spectrum.CodesError):
        spectrum.sndr_db(quantise(sine()), POINTS // 2)
    with pytest.raises(spectrum.CodesError):
        spectrum.sndr_db(quantise(sine()), 0)


def test_script_on_written_record(tmp_path):
    path = write_codes(tmp_path / "codes.txt", quantise(sine()), trim=71, cal_done_ns=5812.25)
    result = run_script(path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["sndr_db"] == pytest.approx(60.96, abs=0.3)
    assert values["enob"] == pytest.approx((values["sndr_db"] - 1.76) / 6.02, abs=0.002)
    assert values["trim_code"] == 71
    assert values["cal_done_us"] == pytest.approx(5.81225, abs=1e-4)


def test_small_case():
    record = spectrum.read_codes(CASES / "model_codes_small.txt")
    assert (record.points, record.cycles, record.trim) == (8, 3, 64)
    assert record.codes.tolist() == [512, 834, 56, 834, 512, 190, 968, 190]
    assert spectrum.sndr_db(record.codes, 3) == pytest.approx(fitted_sndr_db(record.codes, 3), abs=0.01)
    result = run_script(CASES / "model_codes_small.txt")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name", ["short", "range", "garbled", "unfinished"])
def test_bad_case_fails(name):
    path = CASES / f"model_codes_{name}.txt"
    with pytest.raises(spectrum.CodesError):
        spectrum.read_codes(path)
    result = run_script(path)
    print(result.stderr)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "none.txt")
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("points")],
    lambda lines: [line for line in lines if not line.startswith("trim")],
    lambda lines: lines[:3] + ["code -1"] + lines[4:],
    lambda lines: lines + ["code 512"],
    lambda lines: lines[:-1] + ["code 512", "end"],
    lambda lines: [line.replace("trim 64", "trim 128") for line in lines],
    lambda lines: [line.replace("cal_done_ns 5781.5", "cal_done_ns soon") for line in lines],
    lambda lines: lines[:5] + ["cdoe 512"] + lines[6:],
    lambda lines: lines[:5] + ["code 512 513"] + lines[6:],
    lambda lines: [],
])
def test_edited_record_fails(tmp_path, edit):
    lines = write_codes(tmp_path / "good.txt", quantise(sine(points=64, cycles=5)), cycles=5).read_text().splitlines()
    spectrum.read_codes(tmp_path / "good.txt")
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(spectrum.CodesError):
        spectrum.read_codes(path)
