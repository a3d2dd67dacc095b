#!/usr/bin/env python3
"""Build and run the converter model"""

import argparse
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
# The model with the engine, and the SNDR top that drives it
MODEL_SOURCES = ["model/verilator.vlt", "model/cells.sv", "rtl/sar_engine.sv", "model/pipsar_model.sv"]
SOURCES = MODEL_SOURCES + ["model/sndr_top.sv"]
TOP = "sndr_top"


class BuildError(RuntimeError):
    pass


def build(out_dir, root=ROOT, jobs=2):
    """Verilate the SNDR top into out_dir and return the executable's path."""
    out_dir = pathlib.Path(out_dir).resolve()
    root = pathlib.Path(root).resolve()
    if shutil.which("verilator") is None:
        raise BuildError("verilator is not on PATH")
    sources = [root / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            raise BuildError(f"{source} is missing")

    out_dir.mkdir(parents=True, exist_ok=True)
    executable = out_dir / TOP
    log = out_dir / "build.log"
    command = ["verilator", "--binary", "--timing", "-j", str(jobs), "--top-module", TOP,
               "-Mdir", str(out_dir / "obj"), "-o", str(executable)] + [str(source) for source in sources]
    print(f"build: verilating {TOP} into {out_dir}", flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not executable.is_file():
        raise BuildError(f"verilator failed ({result.returncode}), see {log}:\n" + log.read_text()[-4000:])
    return executable


def run(executable, params, codes, points=None, cycles=None, dc=None, dbfs=None, log=None):
    """Run one conversion record and return the codes file's path."""
    command = [str(executable), f"+params={params}", f"+codes={codes}"]
    for name, value in (("points", points), ("cycles", cycles), ("dc", dc), ("dbfs", dbfs)):
        if value is not None:
            command.append(f"+{name}={value}")
    result = subprocess.run(command, capture_output=True, text=True)
    if log is not None:
        pathlib.Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BuildError(f"{executable} failed ({result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return pathlib.Path(codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out_dir", help="folder for the executable, its objects and build.log")
    parser.add_argument("--root", default=ROOT, help="project folder holding rtl/ and model/")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        executable = build(args.out_dir, args.root, args.jobs)
    except BuildError as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    print(executable)
    return 0


if __name__ == "__main__":
    sys.exit(main())
