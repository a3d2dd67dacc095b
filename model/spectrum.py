#!/usr/bin/env python3
"""SNDR of the converter model"""

import argparse
import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

CODES = 1024
TRIM_CODES = 128


class CodesError(ValueError):
    pass


@dataclass
class Record:
    points: int
    cycles: int
    codes: np.ndarray
    trim: int
    cal_done_ns: float


def _integer(text, where):
    try:
        return int(text, 10)
    except ValueError:
        raise CodesError(f"{where}: '{text}' is not an integer") from None


def read_codes(path):
    """Read and check a codes file written by model/sndr_top.sv."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CodesError(f"cannot read {path}: {error}") from None

    header = {}
    codes = []
    trailer = {}
    ended = False
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if ended:
            raise CodesError(f"{where}: text after the end line")
        key, values = words[0], words[1:]
        if key == "end" and not values:
            ended = True
            continue
        if len(values) != 1:
            raise CodesError(f"{where}: cannot parse '{line.strip()}'")
        value = values[0]
        if key in ("points", "cycles"):
            if key in header or codes:
                raise CodesError(f"{where}: {key} out of place")
            header[key] = _integer(value, where)
        elif key == "code":
            if len(header) != 2 or trailer:
                raise CodesError(f"{where}: code out of place")
            code = _integer(value, where)
            if not 0 <= code < CODES:
                raise CodesError(f"{where}: code {code} outside 0 to {CODES - 1}")
            codes.append(code)
        elif key in ("trim", "cal_done_ns"):
            if key in trailer:
                raise CodesError(f"{where}: {key} given twice")
            trailer[key] = value
        else:
            raise CodesError(f"{where}: unknown key '{key}'")

    if not ended:
        raise CodesError(f"{path}: no end line, the run did not finish")
    for key in ("points", "cycles"):
        if key not in header:
            raise CodesError(f"{path}: {key} is missing")
    for key in ("trim", "cal_done_ns"):
        if key not in trailer:
            raise CodesError(f"{path}: {key} is missing")
    points, cycles = header["points"], header["cycles"]
    if points < 1 or cycles < 0:
        raise CodesError(f"{path}: points {points} and cycles {cycles} are not a record")
    if len(codes) != points:
        raise CodesError(f"{path}: {len(codes)} codes, {points} expected")
    trim = _integer(trailer["trim"], f"{path} trim")
    if not 0 <= trim < TRIM_CODES:
        raise CodesError(f"{path}: trim {trim} outside 0 to {TRIM_CODES - 1}")
    try:
        cal_done_ns = float(trailer["cal_done_ns"])
    except ValueError:
        raise CodesError(f"{path}: cal_done_ns '{trailer['cal_done_ns']}' is not a number") from None
    if not math.isfinite(cal_done_ns) or cal_done_ns <= 0:
        raise CodesError(f"{path}: cal_done_ns {cal_done_ns} is not a time")
    return Record(points, cycles, np.array(codes, dtype=float), trim, cal_done_ns)


def sndr_db(samples, cycles):
    """SNDR of a coherent sine with cycles periods in the record.

    The window is rectangular. Bin cycles and its mirror hold the signal, and
    every other bin but DC is noise and distortion.
    """
    samples = np.asarray(samples, dtype=float)
    points = samples.size
    if points < 8:
        raise CodesError(f"{points} samples are too few for a spectrum")
    if not 0 < cycles < points / 2:
        raise CodesError(f"cycles {cycles} must lie between 0 and {points // 2} (points/2)")
    if math.gcd(cycles, points) != 1:
        raise CodesError(f"cycles {cycles} and points {points} share a factor, so the sampling is not coherent")
    power = np.abs(np.fft.fft(samples)) ** 2
    signal = power[cycles] + power[points - cycles]
    noise = power[1:].sum() - signal
    if noise <= 0:
        raise CodesError("no noise in the record, SNDR is unbounded")
    if signal <= 0:
        raise CodesError("no signal in bin cycles")
    return 10 * math.log10(signal / noise)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="codes file written by model/sndr_top.sv")
    args = parser.parse_args(argv)

    try:
        record = read_codes(args.codes)
        print(f"spectrum: {record.points} codes, sine in bin {record.cycles}, "
              f"trim search ended at {record.cal_done_ns:.1f} ns", file=sys.stderr)
        sndr = sndr_db(record.codes, record.cycles)
    except CodesError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr:.3f}")
    print(f"enob = {enob(sndr):.3f}")
    print(f"trim_code = {record.trim}")
    print(f"cal_done_us = {record.cal_done_ns / 1000:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
