#!/usr/bin/env python3
"""Rising edges of a discriminator output in an ngspice wrdata file."""

import argparse
import math
import sys
from pathlib import Path

LOW_FRACTION = 0.3
HIGH_FRACTION = 0.7


class EdgeError(ValueError):
    pass


def read_wrdata_vectors(path):
    """Return (times, vectors) from a file written by `wrdata FILE v(a) v(b) ...`, one list per vector.

    Every line holds a time and a value, and ngspice repeats the time before the value of
    each further vector, so a line has 2, 4, 6, ... numbers with the same time in every
    even column. Blank lines are skipped. A header line (set wr_vecnames) is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"{path}: no such file")

    rows = []
    width = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise EdgeError(f"{path}:{number}: not a numeric line (is wr_vecnames set?): {line.strip()[:60]!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise EdgeError(f"{path}:{number}: value is not finite")
        if len(row) % 2:
            raise EdgeError(f"{path}:{number}: {len(row)} columns, expected time and value pairs")
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise EdgeError(f"{path}:{number}: {len(row)} columns, earlier lines have {width}")
        if any(row[column] != row[0] for column in range(2, width, 2)):
            raise EdgeError(f"{path}:{number}: time columns disagree")
        if rows and row[0] < rows[-1][0]:
            raise EdgeError(f"{path}:{number}: time goes back from {rows[-1][0]:g} to {row[0]:g}")
        rows.append(row)

    if len(rows) < 2:
        raise EdgeError(f"{path}: {'empty' if not rows else 'only one sample'}, no waveform")
    times = [row[0] for row in rows]
    vectors = [[row[column] for row in rows] for column in range(1, width, 2)]
    return times, vectors


def read_wrdata(path, vector=0):
    """Return (times, values) of one vector of a wrdata file, counted from 0."""
    times, vectors = read_wrdata_vectors(path)
    if not 0 <= vector < len(vectors):
        raise EdgeError(f"{path}: vector {vector} asked for, the file holds {len(vectors)}")
    return times, vectors[vector]


def level_at(times, values, time):
    """Linear interpolation at a time inside the file's span, as `meas tran find at=` gives it."""
    if not times[0] <= time <= times[-1]:
        raise EdgeError(f"the file spans {times[0]:g} to {times[-1]:g} s, so it holds no level at {time:g} s")
    for index in range(1, len(times)):
        if times[index] >= time:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return v1 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return values[-1]


def rising_edges(times, values, vdd, low=LOW_FRACTION, high=HIGH_FRACTION):
    """Times at which the signal rises through high * vdd after it was last below low * vdd.

    A signal that starts between the thresholds, or above the upper one, must first fall
    below the lower one before a rise counts, just as a logic input that is already high
    at time 0 gives no edge. The time is interpolated at the upper threshold.
    """
    if not vdd > 0:
        raise EdgeError(f"vdd must be positive, got {vdd}")
    if not 0 < low < high < 1:
        raise EdgeError(f"thresholds must satisfy 0 < low < high < 1, got {low} and {high}")
    if len(times) != len(values):
        raise EdgeError("times and values differ in length")

    v_low, v_high = low * vdd, high * vdd
    armed = False
    edges = []
    for index, value in enumerate(values):
        if value < v_low:
            armed = True
        elif value > v_high and armed:
            armed = False
            t0, t1 = times[index - 1], times[index]
            y0, y1 = values[index - 1], value
            edges.append(t0 + (t1 - t0) * (v_high - y0) / (y1 - y0) if y1 != y0 else t1)
    return edges


def count_rising_edges(path, vdd, low=LOW_FRACTION, high=HIGH_FRACTION, vector=0):
    times, values = read_wrdata(path, vector)
    return len(rising_edges(times, values, vdd, low, high))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count rising edges with hysteresis in an ngspice wrdata file.")
    parser.add_argument("file", help="file written by wrdata FILE v(node)")
    parser.add_argument("--vdd", type=float, required=True, help="supply in volts, the thresholds scale with it")
    parser.add_argument("--name", default="edges", help="name printed before the count")
    parser.add_argument("--low", type=float, default=LOW_FRACTION, help="lower threshold as a fraction of vdd")
    parser.add_argument("--high", type=float, default=HIGH_FRACTION, help="upper threshold as a fraction of vdd")
    parser.add_argument("--vector", type=int, default=0, help="which vector of the file, from 0")
    args = parser.parse_args(argv)

    try:
        count = count_rising_edges(args.file, args.vdd, args.low, args.high, args.vector)
    except (EdgeError, OSError, UnicodeDecodeError) as error:
        print(f"edges.py: error: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
