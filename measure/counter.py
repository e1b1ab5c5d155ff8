#!/usr/bin/env python3
"""Counter value and bit states from the counter bits that a bench writes with wrdata."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.edges import EdgeError, level_at, read_wrdata_vectors  # noqa: E402

BITS = 12
ONE_LEVEL = 0.75
UNKNOWN_BAND = 0.25
EARLY_TIME = 8e-9

# The dac_bridge drives exactly 0, vdd/2 or vdd, so a level far outside 0 to vdd means the
# file or the supply given is wrong.
LEVEL_MARGIN = 0.1


class CounterError(ValueError):
    pass


def read_bits(path):
    """Times and the 12 bit waveforms of `wrdata FILE count0 ... count11`, least significant first."""
    try:
        times, vectors = read_wrdata_vectors(path)
    except EdgeError as error:
        raise CounterError(str(error)) from None
    if len(vectors) != BITS:
        raise CounterError(f"{path}: {len(vectors)} vectors, expected the {BITS} counter bits")
    return times, vectors


def is_unknown(level):
    return abs(level - 0.5) < UNKNOWN_BAND


def decode(levels):
    """(count, unknown_bits) from bit levels over the supply, least significant bit first.

    An unknown bit comes out of the dac_bridge at vdd/2 and adds nothing to the count.
    """
    for position, level in enumerate(levels):
        if not -LEVEL_MARGIN <= level <= 1 + LEVEL_MARGIN:
            raise CounterError(f"bit {position} sits at {level:.3f} of the supply, not a logic level (wrong --vdd?)")
    count = sum(1 << position for position, level in enumerate(levels) if level > ONE_LEVEL)
    unknown = sum(1 for level in levels if is_unknown(level))
    return count, unknown


def readout(path, vdd, early=EARLY_TIME):
    """count and unknown_bits at the file's last time, and cosim_alive from bit 0 at the early time.

    Before its reset edge the counter's bits are unknown, so a live co-simulation shows bit 0 at
    vdd/2 there, while one that never started leaves it at a known 0.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise CounterError(f"the supply must be a positive number of volts, got {vdd}")
    times, bits = read_bits(path)
    if not early < times[-1]:
        raise CounterError(f"the early time {early:g} s is not before the file's end at {times[-1]:g} s")

    count, unknown = decode([values[-1] / vdd for values in bits])
    try:
        early_level = level_at(times, bits[0], early) / vdd
    except EdgeError as error:
        raise CounterError(str(error)) from None
    if not -LEVEL_MARGIN <= early_level <= 1 + LEVEL_MARGIN:
        raise CounterError(f"bit 0 sits at {early_level:.3f} of the supply at {early:g} s, not a logic level (wrong --vdd?)")
    return {"count": count, "unknown_bits": unknown, "cosim_alive": int(is_unknown(early_level))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the channel's counter from the bits a bench wrote.")
    parser.add_argument("file", help="file written by wrdata FILE count0 count1 ... count11")
    parser.add_argument("--vdd", type=float, required=True, help="supply in volts, the bit levels scale with it")
    parser.add_argument("--early", type=float, default=EARLY_TIME, help="time in seconds before the counter's reset edge")
    parser.add_argument("--expect", type=int, help="expected count, prints count_error = expect - count")
    parser.add_argument("--prefix", default="", help="put before every figure's name, for a bench that reads two counts")
    args = parser.parse_args(argv)

    try:
        figures = readout(args.file, args.vdd, args.early)
    except (CounterError, OSError, UnicodeDecodeError) as error:
        print(f"counter.py: error: {error}", file=sys.stderr)
        return 1
    if args.expect is not None:
        print(f"{args.prefix}count_error = {args.expect - figures['count']}")
    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
