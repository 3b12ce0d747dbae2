# ----------------------------------------------------------------------------
# test_loop_sweep.py     Ideal loop of the RC and delay sweep
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

from loop_sweep import LEVELS, LONG, TONE, simulate  # noqa: E402
from measure import RATE, sine_fit, sndr_db  # noqa: E402


def test_output_follows_the_input():
    codes = simulate(LONG, 1.0, 1.0, 0.2)
    amplitude, phase, offset = sine_fit(LEVELS[codes], TONE / RATE)
    assert amplitude == pytest.approx(0.5, rel=0.02)
    assert abs(phase) < 0.05
    assert abs(offset) < 0.01


def test_nominal_loop_shapes_its_noise():
    codes = simulate(LONG, 1.0, 1.0, 0.2)
    assert sndr_db(LEVELS[codes], RATE, TONE, 10e3, 500e3) > 62


def test_low_rc_costs_sndr():
    nominal = sndr_db(LEVELS[simulate(LONG, 1.0, 1.0, 0.25)], RATE, TONE, 10e3, 500e3)
    low = sndr_db(LEVELS[simulate(LONG, 0.78, 0.78, 0.25)], RATE, TONE, 10e3, 500e3)
    assert low < nominal - 5


def test_start_time_moves_the_tone():
    late = simulate(3200, 1.0, 1.0, 0.2, start_time=0.25 / TONE)
    amplitude, phase, _ = sine_fit(LEVELS[late], TONE / RATE)
    assert amplitude == pytest.approx(0.5, rel=0.03)
    assert phase == pytest.approx(math.pi / 2, abs=0.05)


@pytest.mark.parametrize("delay", [-0.1, 1.0])
def test_delay_outside_a_period_fails(delay):
    with pytest.raises(ValueError):
        simulate(10, 1.0, 1.0, delay)


def test_runaway_loop_is_reported():
    with pytest.raises(OverflowError):
        simulate(2000, 0.2, 0.2, 0.9)
