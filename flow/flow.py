#!/usr/bin/env python3
# OpenROAD flow of the SAR engine

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typical": "TYP_LIB_FILES"}
DELAY_CELLS = ("capture_delay_1", "capture_delay_2", "capture_delay_3")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


class FlowError(Exception):
    pass


def last_count(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {what} found")
    return int(found[-1])


def route_drc_violations(route_log):
    """Violations left by the detailed router after its last iteration."""
    return last_count(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", route_log,
                      "detailed-routing violation count in the route log")


def antenna_violations(route_log):
    """Nets that break the antenna rule in the check after detailed routing."""
    if "Complete detail routing" not in route_log:
        raise FlowError("the route log does not reach the end of detailed routing")
    tail = route_log.split("Complete detail routing")[-1]
    return last_count(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", tail,
                      "antenna check after detailed routing")


def electrical_violations(finish_report):
    """Max slew, capacitance and fanout violations of the final report."""
    total = 0
    for kind in ("slew", "cap", "fanout"):
        total += last_count(rf"^max {kind} violation count (\d+)\s*$", finish_report,
                            f"max {kind} violation count in the final report")
    return total


def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def worst_slacks(sta_report):
    """Worst setup and hold slack of one corner, in ns."""
    untimed = section(sta_report, "check setup").strip()
    if untimed:
        raise FlowError("check_setup finds untimed parts: " + untimed.splitlines()[0])
    slacks = {}
    for check, side in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", sta_report, re.M)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
        slacks[check] = finite(found[0], f"worst {check} slack")
    return slacks


def worst_slack(slacks):
    """Worst of every corner's setup and hold slack."""
    values = [value for corner in slacks.values() for value in corner.values()]
    if not values:
        raise FlowError("no slack to judge")
    return min(values)


def section(report, name):
    lines = report.splitlines()
    marker = f"== {name}"
    starts = [number for number, line in enumerate(lines) if line.strip() == marker]
    if len(starts) != 1:
        raise FlowError(f"section '{name}' is missing or repeated")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("== "):
            return "\n".join(body)
        body.append(line)
    raise FlowError(f"section '{name}' is cut off")


def path_slack(text, what):
    found = SLACK_LINE.findall(text)
    if not found:
        raise FlowError(f"no slack line in {what}")
    value, verdict = found[0]
    slack = finite(value, f"{what} slack")
    if (verdict == "MET") != (slack >= 0):
        raise FlowError(f"{what} slack {value} contradicts {verdict}")
    return slack


def capture_setup_slack(sta_report):
    """Setup slack of the same-edge capture, checked to run from a rail to a valid_late flop."""
    text = section(sta_report, "capture setup")
    path = text.split("slack (")[0]
    if not re.search(r"^Startpoint: cmp_[pn] \(input port clocked by rail\)", path, re.M):
        raise FlowError("the capture setup path does not start at a comparator rail")
    if not re.search(r"^Endpoint: .*\n?\s*\(rising edge-triggered flip-flop clocked by valid_late\)", path, re.M):
        raise FlowError("the capture setup path does not end at a flop clocked by valid_late")
    for cell in DELAY_CELLS:
        if f" {cell}/X " not in path:
            raise FlowError(f"the capture clock does not pass {cell}")
    return path_slack(text, "capture setup")


def power_uw(power_report):
    """Total power in uW from report_power."""
    text = section(power_report, "power")
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError("no single Total line in the power report")
    total = finite(found[0][3], "total power")
    if total <= 0:
        raise FlowError(f"total power is not positive: {total}")
    return total * 1e6


def stdcell_area(metrics_text):
    """Standard-cell area of the finished design in um2, fill cells excluded."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the final metrics are not JSON: {error}") from None
    key = "finish__design__instance__area__stdcell"
    if key not in metrics:
        raise FlowError(f"{key} is missing from the final metrics")
    area = finite(str(metrics[key]), "standard-cell area")
    if area <= 0:
        raise FlowError(f"standard-cell area is not positive: {area}")
    return area


def delay_cells_kept(netlist):
    """Names of the capture delay cells that are still kit delay cells."""
    found = set(re.findall(r"^\s*sg13g2_dlygate4sd3_1\s+(\S+)\s*\(", netlist, re.M))
    missing = [cell for cell in DELAY_CELLS if cell not in found]
    if missing:
        raise FlowError("delay cells missing from the final netlist: " + ", ".join(missing))
    return sorted(found & set(DELAY_CELLS))


def delay_cell_supplies(sta_report):
    """Check that each capture delay cell has VDD and VSS on the supply nets."""
    text = section(sta_report, "supplies")
    for cell in DELAY_CELLS:
        for pin in ("VDD", "VSS"):
            found = re.findall(rf"^{cell} {pin} (\S+)\s*$", text, re.M)
            if len(found) != 1:
                raise FlowError(f"the supply of {cell} pin {pin} is not listed")
            if found[0] != pin:
                raise FlowError(f"{cell} pin {pin} is on {found[0]}, not on {pin}")


def make_variables(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: (.+?)\s*$", text, re.M)
        if len(found) != 1 or not found[0]:
            raise FlowError(f"the flow does not give {name}")
        values[name] = found[0]
    return values


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def say(message):
    print(f"flow: {message}", flush=True)


def run_flow(make, orfs, log_path):
    say(f"running the flow in {orfs}, log {log_path}")
    started = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(make, cwd=orfs, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            stage = re.search(r"scripts/(?:flow\.sh (\S+)|synth\.sh \S+/(\S+)\.tcl)", line)
            if stage:
                say(f"stage {stage.group(1) or stage.group(2)} at {time.monotonic() - started:.0f} s")
        status = process.wait()
    minutes = (time.monotonic() - started) / 60
    if status != 0:
        raise FlowError(f"the flow stopped with status {status} after {minutes:.1f} minutes, see {log_path}")
    say(f"flow finished in {minutes:.1f} minutes")


def run_sta(corner, liberty, results, work):
    report_path = work / f"sta_{corner}.rpt"
    say(f"timing the {corner} corner" if corner != "typical"
        else "power at the typical corner, each rail toggling 11 times per us")
    env = dict(os.environ, STA_CORNER=corner, STA_LIBERTY=liberty, STA_RESULTS=str(results),
               STA_SDC=str(FLOW_DIR / "constraint.sdc"))
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                           str(FLOW_DIR / "sta.tcl")], cwd=work, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    report_path.write_text(done.stdout)
    errors = re.findall(r"^(?:Error|\[ERROR).*$", done.stdout, re.M)
    if done.returncode != 0 or errors:
        raise FlowError(f"openroad failed at the {corner} corner ({errors[:1]}), see {report_path}")
    return done.stdout


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    make = ["make", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={orfs}"]

    # Ask the flow for its folders and libraries
    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"] + list(CORNERS.values())
    printed = subprocess.run(make + ["-s"] + [f"print-{name}" for name in names], cwd=orfs,
                             capture_output=True, text=True)
    if printed.returncode != 0:
        raise FlowError("the flow's variables could not be read:\n" + printed.stderr)
    variables = make_variables(printed.stdout, names)
    for name in CORNERS.values():
        if len(variables[name].split()) != 1:
            raise FlowError(f"{name} should name one library: {variables[name]}")
    results, logs, reports = (Path(variables[name]) for name in names[:3])

    # Run synthesis through routing and the final report
    run_flow(make, orfs, work / "flow.log")

    # Count the violations after routing
    route_log = read(logs / "5_2_route.log")
    drc = route_drc_violations(route_log)
    antenna = antenna_violations(route_log)
    electrical = electrical_violations(read(reports / "6_finish.rpt"))
    say(f"detailed-routing DRC {drc}, antenna nets {antenna}, max slew, cap and fanout {electrical}")

    # Check the delay chain
    kept = delay_cells_kept(read(results / "6_final.v"))
    say("delay cells in the final netlist: " + ", ".join(kept))

    # Time each corner alone, then the power
    # OpenSTA reads 6_final.odb, the SPEF that the flow extracted with the
    # kit's one set of rules, and the SDC with its 5% derate, in one session
    # for each corner, so that no generated clock's latency mixes the corners.
    # The power is that of the typical library with the activity in sta.tcl.
    for name in ("6_final.odb", "6_final.spef"):
        read(results / name)
    slacks = {}
    capture = {}
    for corner in ("slow", "fast"):
        report = run_sta(corner, variables[CORNERS[corner]], results, work)
        delay_cell_supplies(report)
        slacks[corner] = worst_slacks(report)
        capture[corner] = capture_setup_slack(report)
    power = power_uw(run_sta("typical", variables[CORNERS["typical"]], results, work))
    area = stdcell_area(read(logs / "6_report.json"))

    # Print the figures
    # violations adds the detailed router's count after its last iteration,
    # the nets that fail the antenna check after routing, and the max slew,
    # capacitance and fanout violations of the flow's final report.
    # worst_slack_ns is the worst setup or hold slack of both corners.
    figures = {
        "violations": drc + antenna + electrical,
        "worst_slack_ns": worst_slack(slacks),
        "setup_slack_slow_ns": slacks["slow"]["setup"],
        "hold_slack_slow_ns": slacks["slow"]["hold"],
        "setup_slack_fast_ns": slacks["fast"]["setup"],
        "hold_slack_fast_ns": slacks["fast"]["hold"],
        "capture_setup_slack_ns": capture["slow"],
        "capture_setup_slack_fast_ns": capture["fast"],
        "area_um2": area,
        "power_uw": power,
    }
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
