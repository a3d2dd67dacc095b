"""logic bench"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import build  # noqa: E402

NOMINAL = "tests/cases/model_params_nominal.txt"
MODEL_SOURCES = build.MODEL_SOURCES + ["tests/logic/tb_logic.sv"]
RESET_SOURCES = ["tests/logic/tb_reset.sv", "rtl/sar_engine.sv"]
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
RESET_MODES = ["powered down by rst_n", "waiting for ok", "calibrating", "converting", "powered down by en", "waiting for ok again"]

# The generated C++ is compiled without optimisation. The run takes under a
# second either way, and -Os takes four times as long to build.
VERILATOR_MAKEFLAGS = "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"

MODE_LINE = re.compile(r"mode (.+): (\d+) samples, (\d+) unknown output bits [01]{33}")


class BenchError(Exception):
    pass


def figure(text, name):
    """The count printed once as 'name = N'."""
    values = [match[1] for match in re.finditer(rf"(?m)^{name}\s*=(.*)$", text)]
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} lines of '{name} = N'")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def parse_bench(text):
    """checks, failures and conversions of the Verilator bench."""
    checks = figure(text, "checks")
    failures = figure(text, "failures")
    conversions = figure(text, "conversions")
    listed = len(re.findall(r"(?m)^FAIL at \S+ ns: ", text))
    if checks == 0 or conversions == 0:
        raise BenchError(f"{checks} checks and {conversions} conversions, so the bench did not run")
    if failures > checks:
        raise BenchError(f"{failures} failures of {checks} checks")
    if listed != failures:
        raise BenchError(f"failures = {failures}, but {listed} FAIL lines")
    return {"checks": checks, "failures": failures, "conversions": conversions}


def parse_reset(text):
    """reset_unknowns of the Icarus test, checked against its modes."""
    unknowns = figure(text, "reset_unknowns")
    modes = {}
    for line in text.splitlines():
        if line.startswith("mode "):
            match = MODE_LINE.fullmatch(line.strip())
            if not match:
                raise BenchError(f"garbled mode line '{line.strip()}'")
            if match[1] in modes:
                raise BenchError(f"mode '{match[1]}' printed twice")
            modes[match[1]] = (int(match[2]), int(match[3]))
    if sorted(modes) != sorted(RESET_MODES):
        raise BenchError(f"modes {sorted(modes)} printed, {sorted(RESET_MODES)} expected")
    empty = [name for name, (samples, _) in modes.items() if samples == 0]
    if empty:
        raise BenchError(f"no samples in {', '.join(empty)}")
    total = sum(bits for _, bits in modes.values())
    if total != unknowns:
        raise BenchError(f"reset_unknowns = {unknowns}, but the modes add up to {total}")
    return unknowns


def run(command, log, cwd):
    """Run one tool, keep its output in log and fail on a non-zero exit."""
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def model_bench_command(folder):
    return ["verilator", "--binary", "--timing", "--build-jobs", "1", "--top-module", "tb_logic",
            "-Mdir", str(folder / "tb_logic"), "-o", "tb_logic", "-MAKEFLAGS", VERILATOR_MAKEFLAGS,
            *[str(ROOT / source) for source in MODEL_SOURCES]]


def reset_test_command(folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    cells = pathlib.Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    libraries = []
    for name in CELL_MODELS:
        if not (cells / name).is_file():
            raise BenchError(f"{cells / name} is missing")
        libraries += ["-l", str(cells / name)]
    return ["iverilog", "-g2012", "-s", "tb_reset", "-o", str(folder / "tb_reset.vvp"),
            *[str(ROOT / source) for source in RESET_SOURCES], *libraries]


def echo(text):
    for line in text.splitlines():
        if line.strip() and not line.startswith("- "):
            print(f"logic: {line}", flush=True)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Build from this project's sources alone
    shutil.rmtree(folder / "tb_logic", ignore_errors=True)
    (folder / "tb_reset.vvp").unlink(missing_ok=True)
    for source in MODEL_SOURCES + RESET_SOURCES + [NOMINAL]:
        if not (ROOT / source).is_file():
            raise BenchError(f"{source} is missing")

    print("logic: building the model bench in Verilator", flush=True)
    run(model_bench_command(folder), folder / "tb_logic_build.log", folder)
    print("logic: running the model bench", flush=True)
    text = run([str(folder / "tb_logic" / "tb_logic"), f"+nominal={ROOT / NOMINAL}", f"+run_dir={folder}"],
               folder / "tb_logic.log", folder)
    echo(text)
    bench = parse_bench(text)

    print("logic: building the reset test in Icarus", flush=True)
    run(reset_test_command(folder), folder / "tb_reset_build.log", folder)
    print("logic: running the reset test", flush=True)
    text = run(["vvp", "-n", str(folder / "tb_reset.vvp")], folder / "tb_reset.log", folder)
    echo(text)
    unknowns = parse_reset(text)

    print(f"logic: {bench['checks']} checks on {bench['conversions']} conversions", flush=True)
    print(f"failures = {bench['failures']}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
