"""mismatch run summary"""

import argparse
import csv
import math
import os
import re
import sys

# Rows of signoff/pipsar.toml read here, with the figure taken from each
FIGURES = {
    "offset_before_trim": "offset before trim",
    "trim_residual": "residual after trim",
    "trim_step_mismatch": "largest trim step",
}
SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<sample>\d+)$")


class SummaryError(Exception):
    pass


def read_values(path):
    """Sample values of the known rows in one spec/values.csv, by row and corner."""
    if not os.path.isfile(path):
        raise SummaryError(f"{path}: no such file")
    values = {}
    with open(path, newline="", errors="replace") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SummaryError(f"{path}: the header must name row, where, value and unit")
        for number, entry in enumerate(reader, start=2):
            if None in entry or any(entry[key] is None for key in ("row", "where", "value", "unit")):
                raise SummaryError(f"{path}: line {number} has the wrong number of fields")
            if entry["row"] not in FIGURES:
                continue
            match = SAMPLE.match(entry["where"])
            if not match:
                continue
            try:
                value = float(entry["value"])
            except ValueError:
                raise SummaryError(f"{path}: line {number}: {entry['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise SummaryError(f"{path}: line {number}: the value is not finite")
            samples = values.setdefault((entry["row"], match["corner"]), {})
            sample = int(match["sample"])
            if sample in samples:
                raise SummaryError(f"{path}: line {number}: {entry['row']} {entry['where']} appears twice")
            samples[sample] = value
    return values


def statistics(samples):
    """Count, mean, sigma, least, greatest and largest magnitude, with the samples of the last two."""
    numbers = sorted(samples)
    data = [samples[number] for number in numbers]
    count = len(data)
    mean = sum(data) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in data) / (count - 1)) if count > 1 else float("nan")
    greatest = max(numbers, key=lambda number: samples[number])
    largest = max(numbers, key=lambda number: abs(samples[number]))
    return {
        "count": count,
        "mean": mean,
        "sigma": sigma,
        "least": min(data),
        "greatest": samples[greatest],
        "greatest_sample": greatest,
        "largest": abs(samples[largest]),
        "largest_sample": largest,
    }


def summarize(values, required):
    """Lines of the summary, one figure each, in the name = number form."""
    missing = [row for row in required if not any(key[0] == row for key in values)]
    if missing:
        raise SummaryError("no samples of " + ", ".join(missing))
    lines = []
    for (row, corner), samples in sorted(values.items()):
        stats = statistics(samples)
        label = f"{corner}: {FIGURES[row]} over {stats['count']} samples"
        if row == "offset_before_trim":
            lines.append(f"# {label}")
            lines.append(f"offset_sigma_mv_{corner} = {stats['sigma']:.4f}")
            lines.append(f"offset_largest_mv_{corner} = {stats['largest']:.4f}  # sample {stats['largest_sample']}")
        elif row == "trim_residual":
            lines.append(f"# {label}")
            lines.append(f"residual_worst_mv_{corner} = {stats['greatest']:.4f}  # sample {stats['greatest_sample']}")
        else:
            lines.append(f"# {label}")
            lines.append(f"step_worst_mv_{corner} = {stats['greatest']:.4f}  # sample {stats['greatest_sample']}")
            lines.append(f"step_mean_mv_{corner} = {stats['mean']:.4f}")
            lines.append(f"step_sigma_mv_{corner} = {stats['sigma']:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset, residual and trim step over mismatch samples")
    parser.add_argument("values", nargs="+", help="spec/values.csv of signoff sim runs")
    parser.add_argument("--require", nargs="*", default=sorted(FIGURES), choices=sorted(FIGURES),
                        help="rows that must have samples")
    args = parser.parse_args(argv)

    # Gather every file
    values = {}
    for path in args.values:
        print(f"mismatch_summary: reading {path}", flush=True)
        for key, samples in read_values(path).items():
            if key in values:
                raise SummaryError(f"{path}: {key[0]} at {key[1]} is also in an earlier file")
            values[key] = samples

    for line in summarize(values, args.require):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except SummaryError as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        sys.exit(1)
