"""cdac bench: the model's SNDR with the budgeted comparator"""

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import build  # noqa: E402
import spectrum  # noqa: E402

_spec = importlib.util.spec_from_file_location("pipsar_cdac_sndr", ROOT / "benches" / "cdac_sndr.py")
cdac_sndr = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cdac_sndr)

UNIT_FF = 6.3


def ideal_groups():
    groups = [UNIT_FF * 2 ** bit for bit in range(10)] + [UNIT_FF]
    return {"p": list(groups), "n": list(groups)}


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = [float(word) for word in words[1:]]
    return values


def sndr_of(executable, folder, groups):
    params = folder / "params.txt"
    cdac_sndr.write_params(params, groups)
    record = spectrum.read_codes(build.run(executable, params, folder / "codes.txt"))
    return spectrum.sndr_db(record.codes, record.cycles)


def test_trips_even_about_code_64():
    trips = cdac_sndr.plan_trips()
    assert len(trips) == 128
    assert trips[64] == 0
    assert trips[65] - trips[64] == pytest.approx(0.42)
    assert trips[0] == pytest.approx(-26.88)
    assert trips[127] == pytest.approx(26.46)


def test_params_carry_the_groups_and_the_budgeted_comparator(tmp_path):
    groups = ideal_groups()
    groups["p"][8] = 0.75 * groups["p"][8]
    cdac_sndr.write_params(tmp_path / "params.txt", groups)
    values = read_params(tmp_path / "params.txt")
    assert values["cap_p_ff"][8] == pytest.approx(0.75 * 256 * UNIT_FF)
    assert values["cap_n_ff"][8] == pytest.approx(256 * UNIT_FF)
    assert values["noise_mv"] == [0.0]
    assert set(values["delay_ns"]) == {50.0}
    assert values["clear_ns"] == [2.0]
    assert values["cap_top_ff"] == [140.0, 140.0]
    assert len(values["trip_mv"]) == 128


def test_ideal_groups_give_the_quantization_limit(executable, tmp_path):
    # 6.02 * 10 + 1.76 - 1 dB for an ideal 10-bit converter at -1 dBFS
    assert sndr_of(executable, tmp_path, ideal_groups()) == pytest.approx(60.96, abs=0.3)


@pytest.mark.parametrize("side", ["p", "n"])
def test_lost_units_of_bit_8_lower_the_sndr(executable, tmp_path, side):
    groups = ideal_groups()
    groups[side][8] = 192 * UNIT_FF
    assert sndr_of(executable, tmp_path, groups) < 40


def test_incomplete_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert cdac_sndr.main() == 2


def test_netlist_without_a_cdac_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert cdac_sndr.main() == 1
