"""reset test in Icarus"""

import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "logic_code_without_reset.patch"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def reset_unknowns(project, folder):
    """Build and run tb_reset on the engine of project."""
    command = logic.reset_test_command(folder)
    command = [word.replace(str(ROOT), str(project)) for word in command]
    logic.run(command, folder / "build.log", folder)
    return logic.parse_reset(logic.run(["vvp", "-n", str(folder / "tb_reset.vvp")], folder / "run.log", folder))


def copy_project(target):
    for part in ("rtl", "tests/logic"):
        shutil.copytree(ROOT / part, target / part)


def test_engine_leaves_no_unknown_output(tmp_path):
    print("running the reset test on the engine")
    copy_project(tmp_path / "clean")
    assert reset_unknowns(tmp_path / "clean", tmp_path) == 0


def test_code_without_reset_is_counted(tmp_path):
    print("running the reset test on an engine whose code register has no reset")
    project = tmp_path / "unreset"
    copy_project(project)
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=project, check=True)
    assert os.path.getsize(project / "rtl" / "sar_engine.sv") < os.path.getsize(ROOT / "rtl" / "sar_engine.sv")
    assert reset_unknowns(project, tmp_path) == 40
