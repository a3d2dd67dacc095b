"""logic bench parsing"""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_clean_bench_log():
    print("reading a clean bench log")
    assert logic.parse_bench(case("logic_bench_clean.log")) == {"checks": 22898, "failures": 0, "conversions": 477}


def test_failing_bench_log():
    print("reading a bench log with three failures")
    assert logic.parse_bench(case("logic_bench_failing.log"))["failures"] == 3


@pytest.mark.parametrize("name, message", [
    ("logic_bench_cut.log", "no 'checks = N' line"),
    ("logic_bench_garbled.log", "'failures = 2x' is not a count"),
    ("logic_bench_miscount.log", "failures = 1, but 2 FAIL lines"),
    ("logic_bench_idle.log", "did not run"),
])
def test_broken_bench_logs_fail(name, message):
    print(f"rejecting {name}")
    with pytest.raises(logic.BenchError, match=message):
        logic.parse_bench(case(name))


def test_figure_printed_twice_fails():
    print("rejecting a figure printed twice")
    with pytest.raises(logic.BenchError, match="2 lines"):
        logic.figure("failures = 0\nfailures = 3\n", "failures")


def test_figure_ignores_prefixed_names():
    print("reading only lines that start with the name")
    assert logic.figure("reset_unknowns = 7\nunknowns = 2\n", "unknowns") == 2


def test_clean_reset_log():
    print("reading a clean reset log")
    assert logic.parse_reset(case("logic_reset_clean.log")) == 0


def test_reset_log_with_unknowns():
    print("reading a reset log with unknown code and ready bits")
    assert logic.parse_reset(case("logic_reset_unknowns.log")) == 33


@pytest.mark.parametrize("name, message", [
    ("logic_reset_missing_mode.log", "modes .* printed"),
    ("logic_reset_garbled.log", "'reset_unknowns = x' is not a count"),
    ("logic_reset_mismatch.log", "the modes add up to 10"),
    ("logic_bench_clean.log", "no 'reset_unknowns = N' line"),
])
def test_broken_reset_logs_fail(name, message):
    print(f"rejecting {name}")
    with pytest.raises(logic.BenchError, match=message):
        logic.parse_reset(case(name))


def test_garbled_mode_line_fails():
    print("rejecting a mode line with a short bit mask")
    text = case("logic_reset_clean.log").replace("unknown output bits 0000", "unknown output bits 00", 1)
    with pytest.raises(logic.BenchError, match="garbled mode line"):
        logic.parse_reset(text)


def test_model_bench_command(tmp_path):
    print("checking the Verilator command")
    command = logic.model_bench_command(tmp_path)
    assert command[:3] == ["verilator", "--binary", "--timing"]
    assert not any("march" in word for word in command)
    assert command[-1] == str(ROOT / "tests" / "logic" / "tb_logic.sv")
    assert str(ROOT / "rtl" / "sar_engine.sv") in command


def test_reset_test_without_kit_fails(tmp_path, monkeypatch):
    print("failing the reset test build when PDK_ROOT is not set")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(logic.BenchError, match="PDK_ROOT"):
        logic.reset_test_command(tmp_path)


def test_reset_test_with_wrong_kit_fails(tmp_path, monkeypatch):
    print("failing the reset test build when the kit has no cell models")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(logic.BenchError, match="sg13g2_stdcell.v is missing"):
        logic.reset_test_command(tmp_path)


def test_failed_tool_fails(tmp_path):
    print("failing on a tool that exits non-zero")
    with pytest.raises(logic.BenchError, match="exited with 1"):
        logic.run(["false"], tmp_path / "false.log", tmp_path)


def fake_tools(monkeypatch, tmp_path, bench_log, reset_log):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(logic, "reset_test_command", lambda folder: ["iverilog"])

    def run(command, log, cwd):
        if command[0].endswith("tb_logic"):
            return case(bench_log)
        if command[0] == "vvp":
            return case(reset_log)
        return ""

    monkeypatch.setattr(logic, "run", run)


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    print("running the bench on typed logs")
    fake_tools(monkeypatch, tmp_path, "logic_bench_failing.log", "logic_reset_unknowns.log")
    logic.main()
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 3" in lines
    assert "reset_unknowns = 33" in lines
    assert sum(line.startswith("failures =") for line in lines) == 1


def test_main_fails_on_garbled_log(tmp_path, monkeypatch):
    print("failing the bench on a garbled log")
    fake_tools(monkeypatch, tmp_path, "logic_bench_garbled.log", "logic_reset_clean.log")
    with pytest.raises(logic.BenchError):
        logic.main()


def test_script_exits_non_zero_without_kit(tmp_path):
    print("running the script with no simulator on PATH")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH="/nonexistent")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
