"""Code shift of the ripple bench"""

import importlib.util
import os
import statistics
import sys

TRACE_FILE = "ripple_trace.txt"
WINDOWS = ("window0", "window1", "window2")

# Load by path because the standard library has a module named trace too
_spec = importlib.util.spec_from_file_location("pipsar_trace", os.path.join(os.path.dirname(os.path.abspath(__file__)), "trace.py"))
trace = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trace)


def window_at(data, when):
    """Index of the ripple window open at a time, or None on a quiet rail."""
    open_windows = [index for index, name in enumerate(WINDOWS) if data.at(name, when) > 0.5]
    if len(open_windows) > 1:
        raise trace.TraceError(f"windows {open_windows} are open together at {when * 1e6:.4f} us")
    return open_windows[0] if open_windows else None


def measure(path, vdd):
    data = trace.Trace(path)
    threshold = vdd / 2
    print(f"ripple_post: reading {path} at vdd {vdd:g} V")

    # Find the end of calibration
    enables = data.edges("en", threshold)
    if not len(enables):
        raise trace.TraceError("en never rises")
    ends = [time for time in data.edges("cal_done", threshold) if time > enables[0]]
    if not ends:
        raise trace.TraceError("calibration never ends (cal_done never rises after en)")
    calibrated = ends[0]

    # Sort the conversions by ripple window
    samples = data.edges("sample", threshold, rising=False)
    quiet, rippled = [], {index: [] for index in range(len(WINDOWS))}
    for ready in data.edges("ready", threshold):
        earlier = samples[samples < ready]
        if not len(earlier) or earlier[-1] <= calibrated:
            continue
        sampled = earlier[-1]
        code = data.word("code", 10, ready, threshold)
        window = window_at(data, sampled)
        if window != window_at(data, ready):
            print(f"conversion ready at {ready * 1e6:9.4f} us: code {code:4d}, straddles a window edge, not counted")
            continue
        label = "quiet rail" if window is None else f"ripple phase {window}"
        print(f"conversion ready at {ready * 1e6:9.4f} us: code {code:4d}, {label}")
        (quiet if window is None else rippled[window]).append(code)

    # Compare each phase with the quiet rail
    if not quiet:
        raise trace.TraceError("no conversion on a quiet rail after calibration")
    empty = [index for index, codes in rippled.items() if not codes]
    if empty:
        raise trace.TraceError(f"no conversion in ripple phases {empty}")
    reference = statistics.median_low(quiet)
    if max(quiet) - min(quiet) > 0:
        print(f"ripple_post: quiet codes differ among themselves: {quiet}")
    shift = max(abs(code - reference) for codes in rippled.values() for code in codes)
    return reference, shift


def figures(path, vdd):
    reference, shift = measure(path, vdd)
    return [("quiet_code", reference), ("code_shift_lsb", shift)]


def main(arguments):
    return trace.run_post("ripple_post", TRACE_FILE, figures, arguments)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
