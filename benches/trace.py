"""ngspice wrdata traces"""

import math
import os
import sys

import numpy as np


class TraceError(Exception):
    pass


class Trace:
    """Columns of one wrdata file, by signal name, with v(...) taken off."""

    def __init__(self, path):
        self.path = path
        if not os.path.isfile(path):
            raise TraceError(f"{path}: no such file")
        with open(path, errors="replace") as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]

        # Check the header
        if len(header) < 2 or header[0].lower() != "time":
            raise TraceError(f"{path}: the first line must name time and the signals (set wr_vecnames)")
        names = [_plain(name) for name in header]
        if names.count("time") > 1:
            raise TraceError(f"{path}: several time columns (set wr_singlescale)")
        if len(set(names)) != len(names):
            raise TraceError(f"{path}: a signal is named twice")

        # Read the rows
        if len(rows) < 2:
            raise TraceError(f"{path}: fewer than two rows")
        for number, row in enumerate(rows, start=2):
            if len(row) != len(names):
                raise TraceError(f"{path}: line {number} has {len(row)} columns, not {len(names)}")
        try:
            data = np.array(rows, dtype=float)
        except ValueError as error:
            raise TraceError(f"{path}: {error}") from None
        if not np.all(np.isfinite(data)):
            raise TraceError(f"{path}: a value is not a finite number")
        if np.any(np.diff(data[:, 0]) < 0):
            raise TraceError(f"{path}: time runs backwards")

        self.columns = {name: data[:, index] for index, name in enumerate(names)}
        self.time = self.columns["time"]

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise TraceError(f"{self.path}: no signal {name}") from None

    def edges(self, name, threshold, rising=True):
        """Times at which a signal crosses the threshold, interpolated between rows."""
        return self.edges_of(self[name], threshold, rising)

    def edges_of(self, values, threshold, rising=True):
        """Times at which a sampled array crosses the threshold, interpolated between rows."""
        above = values > threshold
        index = np.nonzero(above[1:] & ~above[:-1] if rising else above[:-1] & ~above[1:])[0]
        before, after = values[index], values[index + 1]
        fraction = (threshold - before) / (after - before)
        return self.time[index] + fraction * (self.time[index + 1] - self.time[index])

    def at(self, name, when):
        """A signal's value at a time, interpolated between rows."""
        if not self.time[0] <= when <= self.time[-1]:
            raise TraceError(f"{self.path}: {when:g} s lies outside the trace")
        return float(np.interp(when, self.time, self[name]))

    def word(self, prefix, width, when, threshold):
        """The number on the bits prefix0 (LSB) to prefix{width-1} at a time."""
        return sum(1 << bit for bit in range(width) if self.at(f"{prefix}{bit}", when) > threshold)

    def search_votes(self, start, end, threshold):
        """Comparator votes that begin between two times, and how many of them had both rails high.

        A vote begins where either of cmp_p and cmp_n rises above the threshold
        and lasts until both are below it again.
        """
        positive, negative = self["cmp_p"], self["cmp_n"]
        both = np.minimum(positive, negative) > threshold
        valid = np.maximum(positive, negative) > threshold
        starts = np.nonzero(valid[1:] & ~valid[:-1])[0] + 1
        votes = [index for index in starts if start < self.time[index] < end]
        two_rail = 0
        for index in votes:
            falls = np.nonzero(~valid[index:])[0]
            stop = index + falls[0] if len(falls) else len(valid)
            two_rail += bool(both[index:stop].any())
        return len(votes), two_rail


def _plain(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def vdd_from_environment():
    """The core rail of the run, from SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise TraceError(f"SIGNOFF_VDD is {text!r}, not a voltage") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise TraceError(f"SIGNOFF_VDD is {text!r}, not a voltage")
    return vdd


def run_post(name, trace_file, measure, arguments):
    """Run a post script's measurement on its trace and print its figures, or fail."""
    try:
        vdd = vdd_from_environment()
        if arguments:
            path = arguments[0]
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], trace_file)
        else:
            raise TraceError("SIGNOFF_DIR is not set and no trace was named")
        figures = measure(path, vdd)
    except TraceError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0
