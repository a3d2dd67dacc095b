"""LU.b and wide-metal spacing scripts"""

import json
import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules"
CASES = ROOT / "tests" / "cases"
GENERATOR = ROOT / "tests" / "make_layout.py"
TIMEOUT = 300

# Draw on the kit's layer numbers
ACTIV = (1, 0)
PSD = (14, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_FILL = (10, 22)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def box(layer, left, bottom, right, top):
    return [*layer, left, bottom, right, top]


def tie(x, y, implant=PSD):
    """A 1 um square P+ tie with its lower left corner at x, y."""
    return [box(ACTIV, x, y, x + 1, y + 1), box(implant, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def n_plus(left, bottom, right, top, implant=NSD):
    shapes = [box(ACTIV, left, bottom, right, top)]
    if implant:
        shapes.append(box(implant, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))
    return shapes


def pair(layer, lower, gap, upper, run=5.0, shift=0.0, length=None):
    """Two horizontal lines of widths lower and upper, gap apart, the upper one moved right by shift."""
    length = run if length is None else length
    return [box(layer, 0, 0, run, lower), box(layer, shift, lower + gap, shift + length, lower + gap + upper)]


def rotated(shapes):
    return [[layer, datatype, bottom, left, top, right] for layer, datatype, left, bottom, right, top in shapes]


# Count the violations each layout must give
LATCHUP_CASES = {
    "near": ([*tie(0, 0), *n_plus(15, 0, 17, 1)], 0),
    "far": ([*tie(0, 0), *n_plus(25, 0, 27, 1)], 1),
    "inside_edge": ([*tie(0, 0), *n_plus(19.9, 0, 20.9, 1)], 0),
    "outside_edge": ([*tie(0, 0), *n_plus(20.1, 0, 21.1, 1)], 1),
    "above_inside_edge": ([*tie(0, 0), *n_plus(0, 19.9, 1, 20.9)], 0),
    "above_outside_edge": ([*tie(0, 0), *n_plus(0, 20.1, 1, 21.1)], 1),
    "diagonal_inside": ([*tie(0, 0), *n_plus(14, 14, 15, 15)], 0),
    "diagonal_outside": ([*tie(0, 0), *n_plus(14.5, 14.5, 15.5, 15.5)], 1),
    "angled_inside": ([*tie(0, 0), *n_plus(18.516, 7.962, 19.016, 8.462)], 0),
    "angled_outside": ([*tie(0, 0), *n_plus(19.44, 8.345, 19.94, 8.845)], 1),
    "square_diagonal_outside": ([*tie(0, 0), *n_plus(15.5, 15.5, 16, 16)], 1),
    "square_angled_outside": ([*tie(0, 0), *n_plus(19.94, 8.845, 20.44, 9.345)], 1),
    "long_strip": ([*tie(0, 0), *n_plus(2, 0, 30, 1)], 1),
    "bare_activ_far": ([*tie(0, 0), *n_plus(25, 0, 27, 1, implant=None)], 1),
    "tie_in_nwell": ([*tie(0, 0), box(NWELL, -1, -1, 2, 2), *n_plus(5, 0, 6, 1)], 1),
    "tie_on_nsd": ([*tie(0, 0, implant=NSD), *n_plus(5, 0, 6, 1)], 2),
    "tie_under_pwell_block": ([*tie(0, 0), box(PWELL_BLOCK, -1, -1, 2, 2), *n_plus(5, 0, 6, 1)], 1),
    "ntap_far": ([*tie(0, 0), *n_plus(30, 0, 31, 1), box(NWELL, 29, -1, 32, 2)], 0),
    "nsd_block_far": ([*tie(0, 0), box(ACTIV, 30, 0, 31, 1), box(NSD_BLOCK, 29.9, -0.1, 31.1, 1.1)], 0),
    "nearest_right": ([*tie(-25, 0), *n_plus(0, 0, 1, 1), *tie(11, 0)], 0),
    "nearest_left": ([*tie(-11, 0), *n_plus(0, 0, 1, 1), *tie(25, 0)], 0),
    "both_far": ([*tie(-25, 0), *n_plus(0, 0, 1, 1), *tie(25, 0)], 1),
    "ties_only": ([*tie(0, 0), *tie(40, 0)], 0),
    "tie_in_cell_near": ({"cells": {"tap": tie(0, 0)}, "shapes": n_plus(0, 0, 1, 1), "instances": [["tap", 15, 0]]}, 0),
    "tie_in_cell_far": ({"cells": {"tap": tie(0, 0)}, "shapes": n_plus(0, 0, 1, 1), "instances": [["tap", 25, 0]]}, 1),
}

U_SHAPE = [box(METAL2, 0, 0, 5, 1), box(METAL2, 0, 1.2, 5, 2.2), box(METAL2, 5, 0, 6, 2.2)]
L_SHAPE = [box(METAL2, 0, 0, 12, 1), box(METAL2, 0, 0, 1, 12)]
STUB = [box(METAL2, 0, 0, 12, 1), box(METAL2, 5, 1, 5.2, 3)]
POINT_TOUCH = [box(METAL2, 0, 0, 5, 1), [*METAL2, [[0.5, 1.2], [2.5, 1], [4.5, 1.2], [2.5, 2]]]]
DIAGONAL = [[*METAL2, [[0, 0], [0.7, -0.7], [5.7, 4.3], [5, 5]]], [*METAL2, [[-0.141, 0.141], [4.859, 5.141], [4.159, 5.841], [-0.841, 0.841]]]]

WIDE_CASES = {
    "pass": (pair(METAL2, 1, 0.3, 1), 0),
    "fail": (pair(METAL2, 1, 0.2, 1), 1),
    "twelve_wide": (pair(METAL2, 12, 0.5, 1, run=12), 1),
    "m2_space_below": (pair(METAL2, 1, 0.23, 1), 1),
    "m2_space_above": (pair(METAL2, 1, 0.25, 1), 0),
    "m2_wide_below": (pair(METAL2, 0.4, 0.23, 0.2), 1),
    "m2_wide_above": (pair(METAL2, 0.2, 0.23, 0.4), 1),
    "m2_not_wide": (pair(METAL2, 0.38, 0.23, 0.2), 0),
    "m2_run_above": (pair(METAL2, 1, 0.22, 1, shift=3.9), 1),
    "m2_run_below": (pair(METAL2, 1, 0.22, 1, shift=4.1), 0),
    "m2_vertical": (rotated(pair(METAL2, 1, 0.2, 1)), 1),
    "m2_vertical_run_below": (rotated(pair(METAL2, 1, 0.22, 1, shift=4.1)), 0),
    "m2_ten_fail": (pair(METAL2, 10.5, 0.55, 1, run=10.5), 1),
    "m2_ten_narrow": (pair(METAL2, 9.5, 0.55, 1, run=12), 0),
    "m2_ten_short": (pair(METAL2, 12, 0.55, 1, run=12, shift=2.5), 0),
    "m2_ten_space": (pair(METAL2, 12, 0.65, 1, run=12), 0),
    "m2_ten_above": (pair(METAL2, 1, 0.55, 10.5, run=10.5), 1),
    "m2_ten_both": (pair(METAL2, 10.5, 0.55, 10.5, run=12), 1),
    "m2_fill": ([*pair(METAL2_FILL, 1, 0.2, 1), box(METAL1, 20, 0, 20.2, 5)], 0),
    "m2_notch": (U_SHAPE, 1),
    "m2_corner": (L_SHAPE, 0),
    "m2_stub": (STUB, 0),
    "m2_diagonal": (DIAGONAL, 1),
    "m2_point_touch": (POINT_TOUCH, 1),
    "m2_in_cells": ({"cells": {"line": [box(METAL2, 0, 0, 5, 1)]}, "instances": [["line", 0, 0], ["line", 0, 1.2]]}, 1),
    "m1_wide": (pair(METAL1, 0.35, 0.2, 0.2), 1),
    "m2_same_as_m1_wide": (pair(METAL2, 0.35, 0.2, 0.2), 0),
    "m1_space_below": (pair(METAL1, 1, 0.21, 1), 1),
    "m1_space_above": (pair(METAL1, 1, 0.23, 1), 0),
    "m1_ten_fail": (pair(METAL1, 12, 0.5, 1, run=12), 1),
    "m3_space_below": (pair(METAL3, 1, 0.23, 1), 1),
    "m4_space_below": (pair(METAL4, 1, 0.23, 1), 1),
    "m5_space_below": (pair(METAL5, 1, 0.23, 1), 1),
    "m5_ten_fail": (pair(METAL5, 12, 0.5, 1, run=12), 1),
    "tm2_fail": (pair(TOPMETAL2, 6, 4, 3, run=60), 1),
    "tm2_both": (pair(TOPMETAL2, 6, 4, 6, run=60), 1),
    "tm2_short": (pair(TOPMETAL2, 6, 4, 3, run=40), 0),
    "tm2_narrow": (pair(TOPMETAL2, 4.5, 4, 3, run=60), 0),
    "tm2_space": (pair(TOPMETAL2, 6, 5.5, 3, run=60), 0),
}


def spec(shapes):
    layout = dict(shapes) if isinstance(shapes, dict) else {"shapes": shapes}
    layout["top"] = "core"
    return layout


def python_exe():
    path = os.environ.get("PYTHON_EXE", "")
    assert path and os.access(path, os.X_OK), "PYTHON_EXE must name a Python that has the klayout module"
    return path


def build(folder, layouts):
    """Write each named layout to folder/NAME.gds with the klayout module of PYTHON_EXE."""
    jobs = [[spec(shapes), str(folder / f"{name}.gds")] for name, shapes in layouts.items()]
    done = subprocess.run([python_exe(), str(GENERATOR)], input=json.dumps(jobs), capture_output=True, text=True, timeout=TIMEOUT)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: folder / f"{name}.gds" for name in layouts}


def check(script, gds, top="core", layers=None, environment=None):
    command = [python_exe(), str(RULES / script), str(gds), top]
    if layers:
        command += ["--layers", str(layers)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, env=environment)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = int(value)
    output = done.stdout + done.stderr
    print(output)
    return done.returncode, figures, output


@pytest.fixture(scope="module")
def latchup_layouts(tmp_path_factory):
    return build(tmp_path_factory.mktemp("latchup"), {name: shapes for name, (shapes, _) in LATCHUP_CASES.items()})


@pytest.fixture(scope="module")
def wide_layouts(tmp_path_factory):
    return build(tmp_path_factory.mktemp("wide"), {name: shapes for name, (shapes, _) in WIDE_CASES.items()})


@pytest.mark.parametrize("name", LATCHUP_CASES)
def test_latchup(latchup_layouts, name):
    status, figures, output = check("latchup.py", latchup_layouts[name])
    expected = LATCHUP_CASES[name][1]
    assert figures.get("lub_violations") == expected, output
    assert status == (1 if expected else 0), output
    assert output.count("LU.b violation") == expected, output


@pytest.mark.parametrize("name", WIDE_CASES)
def test_wide_space(wide_layouts, name):
    status, figures, output = check("wide_space.py", wide_layouts[name])
    expected = WIDE_CASES[name][1]
    assert figures.get("wide_space_violations") == expected, output
    assert status == (1 if expected else 0), output
    assert output.count(" violation: ") == expected, output


def test_latchup_location(latchup_layouts):
    _, _, output = check("latchup.py", latchup_layouts["long_strip"])
    line = next(line for line in output.splitlines() if "LU.b violation" in line)
    left = float(line.split("N+ at (")[1].split(",")[0])
    assert left == pytest.approx(21.0, abs=0.005), line
    assert "to (30.000, 1.000) um" in line


def test_wide_space_figures(wide_layouts):
    _, _, output = check("wide_space.py", wide_layouts["twelve_wide"])
    line = next(line for line in output.splitlines() if "violation" in line)
    assert line.startswith("wide_space: M2.f violation: space 0.500 um over 12.000 um at (0.000, 12.000) to (12.000, 12.500) um"), line

    _, _, output = check("wide_space.py", wide_layouts["tm2_fail"])
    line = next(line for line in output.splitlines() if "violation" in line)
    assert "TM2.bR violation: space 4.000 um over 60.000 um" in line


# Feed inputs that must stop a check
@pytest.fixture(scope="module")
def broken(tmp_path_factory):
    folder = tmp_path_factory.mktemp("broken")
    layouts = build(folder, {"good": [*tie(0, 0), *n_plus(5, 0, 6, 1), *pair(METAL2, 1, 0.3, 1)],
                             "empty": [], "foreign": [box((200, 0), 0, 0, 5, 5)]})
    data = layouts["good"].read_bytes()
    (folder / "truncated.gds").write_bytes(data[: len(data) // 2])
    (folder / "text.gds").write_text("core\nnot a layout\n")
    layouts.update(truncated=folder / "truncated.gds", text=folder / "text.gds", missing=folder / "missing.gds")
    return layouts


@pytest.mark.parametrize("script", ["latchup.py", "wide_space.py"])
def test_good_input_runs(broken, script):
    status, figures, output = check(script, broken["good"])
    assert status == 0 and list(figures.values()) == [0], output
    status, figures, output = check(script, broken["good"], layers=CASES / "rule_layers.lyp")
    assert status == 0 and list(figures.values()) == [0], output


@pytest.mark.parametrize("script", ["latchup.py", "wide_space.py"])
@pytest.mark.parametrize("case", ["missing", "truncated", "text", "empty", "foreign", "no_top", "no_map", "garbled_map", "partial_map", "no_kit"])
def test_broken_input_fails(broken, script, case):
    gds, top, layers, environment = broken["good"], "core", None, None
    if case in ("missing", "truncated", "text", "empty", "foreign"):
        gds = broken[case]
    elif case == "no_top":
        top = "nocell"
    elif case == "no_map":
        layers = CASES / "missing_layers.lyp"
    elif case == "garbled_map":
        layers = CASES / "garbled_layers.lyp"
    elif case == "partial_map":
        layers = CASES / "partial_layers.lyp"
    else:
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    status, figures, output = check(script, gds, top=top, layers=layers, environment=environment)
    assert status not in (0, 1), output
    assert not figures, output
    assert "error:" in output


# Run the make target on a clean, a failing and a missing layout
def test_make_rules(tmp_path):
    layouts = build(tmp_path, {"clean": [*tie(0, 0), *n_plus(5, 0, 6, 1), *pair(METAL2, 1, 0.3, 1)],
                               "failing": [*tie(0, 0), *n_plus(25, 0, 26, 1), *pair(METAL2, 1, 0.3, 1)]})
    results = {}
    for name in ("clean", "failing", "missing"):
        build_folder = tmp_path / name
        (build_folder / "layout").mkdir(parents=True)
        if name in layouts:
            layouts[name].rename(build_folder / "layout" / "core.gds")
        done = subprocess.run(["make", "-s", "rules", f"BUILD={build_folder}"], cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
        results[name] = (done.returncode, done.stdout + done.stderr)
        print(name, *results[name])
    assert results["clean"][0] == 0 and "lub_violations = 0" in results["clean"][1] and "wide_space_violations = 0" in results["clean"][1]
    assert results["failing"][0] != 0 and "lub_violations = 1" in results["failing"][1] and "wide_space_violations = 0" in results["failing"][1]
    assert results["missing"][0] != 0 and "core.gds is missing" in results["missing"][1]
