#!/usr/bin/env python3
"""Trim code choice for a pixel's discriminator from its measured threshold."""

import math

CODES = 64
MID_CODE = 32


def pick_code(threshold_mv, target_mv, lsb_mv):
    """The code whose threshold lies nearest the target.

    threshold_mv is the pixel's threshold at the mid code and lsb_mv the threshold's rise for one code step.
    A higher code raises the threshold, so lsb_mv must be positive; a pixel that sits high gets a code below 32.
    """
    if not all(map(math.isfinite, (threshold_mv, target_mv, lsb_mv))):
        raise ValueError("threshold, target and LSB must be finite numbers")
    if lsb_mv <= 0:
        raise ValueError(f"an LSB of {lsb_mv} mV: a higher code must raise the threshold")
    code = MID_CODE + round((target_mv - threshold_mv) / lsb_mv)
    return min(max(code, 0), CODES - 1)
