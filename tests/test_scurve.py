import math

import pytest

from calib.scurve import pick_code


def test_high_pixel_gets_a_lower_code():
    # 6 mV high at 0.6 mV a step: ten codes down.
    assert pick_code(86.0, 80.0, 0.6) == 22


def test_low_pixel_gets_a_higher_code():
    assert pick_code(74.0, 80.0, 0.6) == 42


def test_steps_round_to_the_nearest_code():
    assert pick_code(80.0, 80.0, 0.6) == 32
    assert pick_code(80.35, 80.0, 0.6) == 31
    assert pick_code(80.25, 80.0, 0.6) == 32


def test_lsb_scales_the_correction():
    assert pick_code(86.0, 80.0, 1.2) == 27


def test_range_is_clipped():
    assert pick_code(200.0, 80.0, 0.6) == 0
    assert pick_code(0.0, 80.0, 0.6) == 63


@pytest.mark.parametrize("lsb", [0.0, -0.6])
def test_wrong_direction_is_refused(lsb):
    with pytest.raises(ValueError, match="raise the threshold"):
        pick_code(86.0, 80.0, lsb)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_numbers_are_refused(value):
    with pytest.raises(ValueError):
        pick_code(value, 80.0, 0.6)
