"""bias loop-gain measurement"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import bias_loop  # noqa: E402

FREQUENCY = np.logspace(0, 11, 441)


def two_pole(gain, first, second):
    """Loop gain with DC gain and two real poles in Hz."""
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def injections(loop, forward_admittance, return_admittance):
    """What the two injections see when a Norton driver of transconductance
    loop * (forward + return admittance) feeds the forward admittance."""
    transconductance = loop * (forward_admittance + return_admittance)
    forward = np.ones_like(loop)
    back = -(transconductance + forward_admittance) / return_admittance * forward
    voltage_ratio = -back / forward
    current_ratio = (transconductance + return_admittance) / forward_admittance
    into_return = current_ratio / (1 + current_ratio)
    assert np.allclose(voltage_ratio, (transconductance + forward_admittance) / return_admittance)
    return forward, back, into_return


def test_combination_recovers_loop_with_loading():
    print("checking Middlebrook's combination against a loaded Norton loop")
    loop = two_pole(100, 1e3, 1e6)
    forward_admittance = 1e-6 + 1j * FREQUENCY * 1e-13
    return_admittance = 5e-6 + 1j * FREQUENCY * 3e-13
    recovered = bias_loop.loop_gain(*injections(loop, forward_admittance, return_admittance))
    assert np.allclose(recovered, loop, rtol=1e-9)


def test_voltage_injection_alone_is_wrong_under_loading():
    print("checking that the loading matters in the known case")
    loop = two_pole(100, 1e3, 1e6)
    forward, back, _ = injections(loop, np.full(FREQUENCY.shape, 5e-6 + 0j), np.full(FREQUENCY.shape, 5e-6 + 0j))
    assert abs(-back[0] / forward[0]) > 1.5 * abs(loop[0])


def test_margin_of_known_two_pole_loop():
    print("checking the phase margin of a two-pole loop")
    gain, first, second = 1000.0, 1e3, 1e6
    unity = second * np.sqrt((np.sqrt(1 + 4 * (gain * first / second) ** 2) - 1) / 2)
    expected = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    gain_db, found_unity, margin = bias_loop.margins(FREQUENCY, two_pole(gain, first, second))
    assert gain_db == pytest.approx(60, abs=0.01)
    assert found_unity == pytest.approx(unity, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 40 < margin < 60


def test_margin_falls_when_second_pole_moves_in():
    print("checking the order of two margins")
    _, _, wide = bias_loop.margins(FREQUENCY, two_pole(1000, 1e3, 1e7))
    _, _, narrow = bias_loop.margins(FREQUENCY, two_pole(1000, 1e3, 1e5))
    assert wide > 75 > 30 > narrow


def test_positive_feedback_fails():
    print("checking that a loop of the wrong sign fails")
    with pytest.raises(bias_loop.LoopError, match="not negative"):
        bias_loop.margins(FREQUENCY, -two_pole(1000, 1e3, 1e6))


def test_loop_below_one_fails():
    print("checking that a loop without a crossing fails")
    with pytest.raises(bias_loop.LoopError, match="below one"):
        bias_loop.margins(FREQUENCY, two_pole(0.5, 1e3, 1e6))


def test_follower_gate_is_cut():
    print("checking the cut of the bias subcircuit")
    netlist = (CASES / "bias_loop_netlist.sp").read_text()
    subckt = bias_loop.bias_subckt(netlist)
    assert subckt.splitlines()[0] == ".subckt bias_loop pd ok vbp vbc vcasn vdda vss rb rbf"
    assert "xm2 rc rbf ra ra sg13_hv_pmos w=4u l=1u" in subckt
    assert "xm1 rb ra vdda vdda" in subckt
    assert subckt.splitlines()[-1] == ".ends bias_loop"


def test_missing_follower_fails():
    print("checking a netlist without the follower")
    netlist = (CASES / "bias_loop_netlist.sp").read_text().replace("xm2 ", "xm9 ")
    with pytest.raises(bias_loop.LoopError, match="found 0"):
        bias_loop.bias_subckt(netlist)


def test_missing_bias_fails():
    print("checking a netlist without the bias subcircuit")
    with pytest.raises(bias_loop.LoopError, match="no .subckt bias"):
        bias_loop.bias_subckt("* empty\n.subckt core a b\n.ends core\n")


def test_garbled_trace_fails():
    print("checking a garbled wrdata file")
    with pytest.raises(bias_loop.LoopError, match="columns"):
        bias_loop.read_complex(CASES / "bias_loop_garbled.txt", 2)


def test_missing_trace_fails(tmp_path):
    print("checking a missing wrdata file")
    with pytest.raises(bias_loop.LoopError, match="no such file"):
        bias_loop.read_complex(tmp_path / "absent.txt", 1)


def test_trace_is_read(tmp_path):
    print("checking a well-formed wrdata file")
    path = tmp_path / "loop.txt"
    path.write_text(" frequency forward forward back back\n 1 0.5 0.1 -1 0.2\n 10 0.25 0.3 -2 0.4\n")
    frequency, (forward, back) = bias_loop.read_complex(path, 2)
    assert list(frequency) == [1, 10]
    assert forward[1] == 0.25 + 0.3j
    assert back[0] == -1 + 0.2j


def test_flat_core_is_cut_at_the_follower_gate_only():
    print("cutting a flat drawn core found by the follower's nets")
    subckt = bias_loop.core_subckt((CASES / "bias_loop_flat_core.sp").read_text())
    lines = subckt.splitlines()
    assert lines[0].split()[-2:] == ["xbias_rb", "rbf"]
    follower = [line for line in lines if line.startswith("X11 ")]
    assert follower[0].split()[1:4] == ["xbias_rc", "rbf", "xbias_ra"]
    assert sum(line.split()[2] == "rbf" for line in lines[1:-1] if line.startswith("X")) == 1
    assert any(line.startswith("X14 xbias_ra xbias_rb xbias_rc") for line in lines)


def test_flat_core_without_follower_fails():
    text = (CASES / "bias_loop_flat_core.sp").read_text().replace("X11 xbias_rc xbias_rb xbias_ra", "X11 xbias_rc xbias_ra xbias_rb")
    with pytest.raises(bias_loop.LoopError, match="found 0 devices"):
        bias_loop.core_subckt(text)


def test_flat_core_with_two_followers_fails():
    text = (CASES / "bias_loop_flat_core.sp").read_text().replace("X14 xbias_ra xbias_rb xbias_rc", "X14 xbias_rc xbias_rb xbias_ra")
    with pytest.raises(bias_loop.LoopError, match="found 2 devices"):
        bias_loop.core_subckt(text)


def test_netlist_without_bias_or_core_fails():
    with pytest.raises(bias_loop.LoopError, match="neither"):
        bias_loop.core_subckt("* nothing here\n.subckt other a b\n.ends other\n")
