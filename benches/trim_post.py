"""Trim search under a slow vdda ramp"""

import importlib.util
import os
import sys

TRACE_FILE = "trim_ramp_trace.txt"

# Load by path because the standard library has a module named trace too
_spec = importlib.util.spec_from_file_location("pipsar_trace", os.path.join(os.path.dirname(os.path.abspath(__file__)), "trace.py"))
trace = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trace)


def trip(decisions, rising):
    """Input midway between the last decision of the old sign and the first of the new one after it."""
    old, new = (False, True) if rising else (True, False)
    flips = sum(1 for one, two in zip(decisions, decisions[1:]) if one[1] != two[1])
    last_old = max((index for index, (_, kept) in enumerate(decisions) if kept == old), default=None)
    if last_old is None or last_old == len(decisions) - 1:
        raise trace.TraceError(f"no {'rising' if rising else 'falling'} trip within the ramp "
                               f"({len(decisions)} decisions, all {'kept' if new else 'dropped'} or all {'dropped' if new else 'kept'})")
    first_new = decisions[last_old + 1]
    if first_new[1] != new:
        raise trace.TraceError("decision sequence is garbled")
    return (decisions[last_old][0] + first_new[0]) / 2, flips


def measure(path, vdd):
    data = trace.Trace(path)
    threshold = vdd / 2
    print(f"trim_post: reading {path} at vdd {vdd:g} V")

    # Read the code the search found
    enables = data.edges("en", threshold)
    if not len(enables):
        raise trace.TraceError("en never rises")
    ends = [time for time in data.edges("cal_done", threshold) if time > enables[0]]
    if not ends:
        raise trace.TraceError("calibration never ends (cal_done never rises after en)")
    code = data.word("t", 7, ends[0] + 50e-9, threshold)
    print(f"trim_post: cal_done at {ends[0] * 1e6:.4f} us, trim code {code}")

    # Count search votes with both rails high
    votes, two_rail = data.search_votes(enables[0], ends[0], threshold)
    print(f"trim_post: {votes} search votes, {two_rail} with both rails high")
    frees = data.edges("free", 0.5)
    if not len(frees) or frees[0] < ends[0]:
        raise trace.TraceError("the strobe train took over before calibration ended")

    # Time the search against ok
    oks = data.edges("ok", threshold)
    starts = data.edges("cal", threshold)
    if not len(oks):
        raise trace.TraceError("ok never rises")
    if not len(starts):
        raise trace.TraceError("cal never rises")
    wait = starts[0] - oks[0]
    supply = data.at("vdda", starts[0])
    print(f"trim_post: ok rises at {oks[0] * 1e6:.4f} us, cal at {starts[0] * 1e6:.4f} us with vdda at {supply:.3f} V")

    # Sort each decision by ramp direction
    valid = data["cmp_p"] + data["cmp_n"]
    phases = {"up": [], "down": []}
    for when in data.edges_of(valid, threshold):
        if when <= frees[0] or when + 2e-9 > data.time[-1]:
            continue
        kept = data.at("cmp_p", when + 2e-9) > threshold
        step = data.at("ramp", min(when + 10e-9, data.time[-1])) - data.at("ramp", max(when - 10e-9, data.time[0]))
        if step == 0:
            continue
        phases["up" if step > 0 else "down"].append((data.at("vinp", when) - data.at("vinn", when), kept))
    for phase, decisions in phases.items():
        print(f"trim_post: {len(decisions)} decisions on the {phase} ramp")

    up, flips_up = trip(phases["up"], rising=True)
    down, flips_down = trip(phases["down"], rising=False)
    print(f"trim_post: trip rising {up * 1e3:+.4f} mV ({flips_up} flips), falling {down * 1e3:+.4f} mV ({flips_down} flips)")
    residual, hysteresis = abs(up + down) / 2 * 1e3, (up - down) * 1e3
    return code, residual, hysteresis, two_rail, wait * 1e6, supply


def figures(path, vdd):
    code, residual, hysteresis, two_rail, wait, supply = measure(path, vdd)
    return [("trim_code", code), ("residual_mv", f"{residual:.4f}"), ("hysteresis_mv", f"{hysteresis:.4f}"),
            ("two_rail_votes", two_rail), ("cal_wait_us", f"{wait:.4f}"), ("cal_vdda_v", f"{supply:.4f}")]


def main(arguments):
    # Require --ramp, the flag that the trim_ramp bench passes
    if arguments[:1] != ["--ramp"]:
        print("trim_post: usage: trim_post.py --ramp [TRACE]", file=sys.stderr)
        return 2
    return trace.run_post("trim_post", TRACE_FILE, figures, arguments[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
