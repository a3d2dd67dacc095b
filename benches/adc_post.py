"""Codes of the adc bench"""

import importlib.util
import math
import os
import sys

LSB = 1.5625e-3
MID_CODE = 512
TRACE_FILE = "adc_trace.txt"
TARGET_CODES = (32, 169, 306, 443, 580, 717, 854, 991)

# Load by path because the standard library has a module named trace too
_spec = importlib.util.spec_from_file_location("pipsar_trace", os.path.join(os.path.dirname(os.path.abspath(__file__)), "trace.py"))
trace = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trace)


def ideal_code(vdiff):
    return min(max(math.floor(vdiff / LSB) + MID_CODE, 0), 1023)


def measure(path, vdd):
    data = trace.Trace(path)
    threshold = vdd / 2
    print(f"adc_post: reading {path} at vdd {vdd:g} V")

    # Find enable and the end of calibration
    enables = data.edges("en", threshold)
    if not len(enables):
        raise trace.TraceError("en never rises")
    enable = enables[0]
    ends = [time for time in data.edges("cal_done", threshold) if time > enable]
    if not ends:
        raise trace.TraceError("calibration never ends (cal_done never rises after en)")
    calibrated = ends[0]
    print(f"adc_post: en rises at {enable * 1e6:.4f} us, cal_done at {calibrated * 1e6:.4f} us")

    # Read each conversion at its ready edge
    samples = data.edges("sample", threshold, rising=False)
    conversions = []
    for ready in data.edges("ready", threshold):
        if ready <= calibrated:
            continue
        earlier = samples[samples < ready]
        if not len(earlier):
            raise trace.TraceError(f"ready rises at {ready * 1e6:.4f} us with no fall of sample before it")
        sampled = earlier[-1]
        vdiff = data.at("vinp", sampled) - data.at("vinn", sampled)
        code = data.word("code", 10, ready, threshold)
        conversions.append((ready, sampled, vdiff, code, ideal_code(vdiff)))
    if not conversions:
        raise trace.TraceError("no conversion after calibration")

    # Report every conversion, with its time from sample falling to ready
    counted = [one for one in conversions if one[1] > calibrated]
    for ready, sampled, vdiff, code, ideal in conversions:
        note = "" if sampled > calibrated else ", sampled before cal_done, not counted"
        print(f"conversion ready at {ready * 1e6:9.4f} us: vdiff {vdiff:+.6f} V, code {code:4d}, ideal {ideal:4d}, "
              f"error {code - ideal:+d}, {(ready - sampled) * 1e6:.4f} us{note}")

    # Check the set of inputs
    missing = sorted(set(TARGET_CODES) - {one[4] for one in counted})
    if len(counted) < len(TARGET_CODES) or missing:
        raise trace.TraceError(f"{len(counted)} conversions after calibration, ideal codes missing: {missing}")

    # Time the counted conversions and the tracking between them
    # Tracking runs from sample rising after a conversion to its next fall.
    rises = data.edges("sample", threshold)
    tracking = []
    for (_, sampled, _, _, _), (_, following, _, _, _) in zip(counted, counted[1:]):
        between = rises[(rises > sampled) & (rises < following)]
        tracking.append(following - between[0])

    worst = max(abs(code - ideal) for _, _, _, code, ideal in counted)
    first = (conversions[0][0] - enable) * 1e6
    conversion = max(ready - sampled for ready, sampled, _, _, _ in counted) * 1e6
    return worst, first, conversion, min(tracking) * 1e6


def figures(path, vdd):
    worst, first, conversion, tracking = measure(path, vdd)
    return [("code_error_lsb", worst), ("first_code_us", f"{first:.4f}"),
            ("conversion_us", f"{conversion:.4f}"), ("tracking_us", f"{tracking:.4f}")]


def main(arguments):
    return trace.run_post("adc_post", TRACE_FILE, figures, arguments)

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
