# ----------------------------------------------------------------------------
# test_piece_compare.py     Output difference before the codes part
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

from measure import PERIOD, MeasureError  # noqa: E402
from piece_compare import CLOCKS, compare  # noqa: E402

VDD = 1.8
READY_PERIOD = 88


def table(codes, offset1=0.0, offset2=0.0, ready_period=READY_PERIOD):
    """A run whose codes change on falling edges and whose outputs are flat plus an offset."""
    steps = 40
    periods = ready_period + CLOCKS + 4
    time = np.arange(periods * steps) * PERIOD / steps
    period = np.floor(time / PERIOD).astype(int)
    ready = np.where(time >= (ready_period - 0.5) * PERIOD, VDD, 0.0)
    index = np.clip(period - ready_period, 0, CLOCKS - 1)
    code = np.asarray(codes)[index]
    base = 0.9 + 0.1 * np.sin(time * 1e6)
    return {
        "time": time,
        "v(ready)": ready,
        "v(code1)": np.where(code >= 2, VDD, 0.0),
        "v(code0)": np.where(code % 2 == 1, VDD, 0.0),
        "v(xdut.xcore.out1p)": base + offset1,
        "v(xdut.xcore.out1n)": base - offset1,
        "v(xdut.xcore.out2p)": base + offset2,
        "v(xdut.xcore.out2n)": base,
    }


def codes(seed):
    return np.random.default_rng(seed).integers(0, 4, CLOCKS)


def test_equal_runs_give_zero():
    run = table(codes(1))
    equal, worst = compare(run, run, VDD)
    assert equal == CLOCKS
    assert worst == {"int1": 0.0, "int2": 0.0}


def test_known_offsets_and_first_differing_code():
    sequence = codes(2)
    other = sequence.copy()
    other[57] = (other[57] + 1) % 4
    equal, worst = compare(table(sequence), table(other, offset1=2e-3, offset2=-5e-3), VDD)
    assert equal == 57
    assert worst["int1"] == pytest.approx(2e-3, rel=1e-6)
    assert worst["int2"] == pytest.approx(5e-3, rel=1e-6)


def test_ready_in_other_periods_fails():
    with pytest.raises(MeasureError):
        compare(table(codes(3)), table(codes(3), ready_period=READY_PERIOD + 1), VDD)


def test_missing_node_fails():
    run = table(codes(4))
    broken = dict(run)
    del broken["v(xdut.xcore.out2n)"]
    with pytest.raises(KeyError):
        compare(run, broken, VDD)


def test_power_down_before_the_first_code_is_left_out():
    sequence = codes(5)
    loose = table(sequence)
    tight = table(sequence)
    early = tight["time"] < (READY_PERIOD - 1) * PERIOD
    tight["v(xdut.xcore.out1p)"] = np.where(early, 0.0, tight["v(xdut.xcore.out1p)"])
    equal, worst = compare(loose, tight, VDD)
    assert equal == CLOCKS
    assert worst["int1"] == 0.0


def test_first_code_differing_compares_its_instant():
    sequence = codes(6)
    other = sequence.copy()
    other[0] = (other[0] + 1) % 4
    equal, worst = compare(table(sequence), table(other, offset1=3e-3), VDD)
    assert equal == 0
    assert worst["int1"] == pytest.approx(3e-3, rel=1e-6)
    assert worst["int2"] == 0.0
