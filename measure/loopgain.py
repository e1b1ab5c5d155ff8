#!/usr/bin/env python3
"""Loop gain by Tian's method from two ngspice AC runs, and its phase margin."""

import argparse
import sys
from pathlib import Path

import numpy as np


class LoopError(ValueError):
    pass


def read(path):
    """Rows of `wrdata FILE vx1 vy1 idrv2`: for each vector the frequency, its real part and its imaginary part.

    vx1 and vy1 are the load-side and driver-side break voltages of the run with the voltage injected
    (1 V in series, load side positive), and idrv2 is the current from the driver into the load side in
    the run with 1 A injected into the load side.
    """
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such file")
    if not path.read_text().strip():
        raise LoopError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path}: not a table of numbers ({error})") from None
    if data.size == 0 or data.ndim != 2:
        raise LoopError(f"{path}: empty")
    if data.shape[1] != 9:
        raise LoopError(f"{path}: {data.shape[1]} columns, wanted 9 (frequency, re and im of vx1, vy1 and idrv2)")
    frequency = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(frequency) <= 0) or np.any(data[:, [3, 6]].T != frequency):
        raise LoopError(f"{path}: the frequencies must rise, agree between vectors, and every value be finite")
    vx1, vy1, idrv2 = (data[:, k] + 1j * data[:, k + 1] for k in (1, 4, 7))
    return frequency, vx1, vy1, idrv2


def return_ratio(vx1, vy1, idrv2):
    """Tian's combination of the voltage and current return ratios."""
    voltage = -vy1 / vx1
    current = -idrv2 / (idrv2 + 1)
    return (voltage * current - 1) / (voltage + current + 2)


def phase_margins(frequency, loop):
    """(frequency, margin in degrees) at each fall of |T| through 1. The phase starts from its low-frequency value."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.floor((phase[0] + 180) / 360)
    found = []
    for k in np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]:
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        crossing = np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))
        margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        found.append((crossing, (margin + 180) % 360 - 180))
    if not found:
        raise LoopError("the loop gain never falls through 1, so there is no phase margin")
    return found


def worst_margin(path):
    frequency, vx1, vy1, idrv2 = read(path)
    return min(phase_margins(frequency, return_ratio(vx1, vy1, idrv2)), key=lambda pair: pair[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--name", default="pm_deg")
    args = parser.parse_args(argv)
    try:
        crossing, margin = worst_margin(args.file)
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {margin:.4g}")
    print(f"{args.name.removesuffix('_deg')}_crossing_mhz = {crossing / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
