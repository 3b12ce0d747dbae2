#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# clkbuf_post.py     Clock buffer delays and gating runts
# ----------------------------------------------------------------------------

import os

import numpy as np

from measure import PERIOD, MeasureError, read_named_columns, run_folder, run_post

OUTPUTS = ["clkq", "clkr", "clkd"]

# pd and run are steady over this period of the bench, so its edges give
# the delays.
REFERENCE_PERIOD = 10
RUNT_WIDTH = PERIOD / 3


def crossings(time, wave, level):
    """Rising and falling crossings of level, interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    times = time[index] + share * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def pulse_widths(time, wave, level):
    """Widths of the high pulses that begin and end inside the record."""
    rises, falls = crossings(time, wave, level)
    widths = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            widths.append(later[0] - start)
    return np.array(widths)


def delay_after(time, reference, wave, level, start):
    """Time from the first rising crossing of reference after start to the next rising crossing of wave."""
    ref_rises, _ = crossings(time, reference, level)
    ref_rises = ref_rises[ref_rises >= start]
    if ref_rises.size == 0:
        raise MeasureError("the clock never rises in the reference period")
    edge = ref_rises[0]
    rises, _ = crossings(time, wave, level)
    rises = rises[(rises > edge) & (rises < edge + PERIOD)]
    if rises.size == 0:
        raise MeasureError("an output clock does not rise within a period of the reference edge")
    return rises[0] - edge


def measure(columns):
    for name in ["time", "v(clk)"] + [f"v({output})" for output in OUTPUTS]:
        if name not in columns:
            raise MeasureError(f"clkbuf.txt: no column {name}")
    time = columns["time"]
    if time[-1] < (REFERENCE_PERIOD + 1) * PERIOD:
        raise MeasureError("the run ends before the reference period")
    clock = columns["v(clk)"]
    level = clock.max() / 2
    if level <= 0:
        raise MeasureError("the clock never rises")

    start = (REFERENCE_PERIOD - 0.1) * PERIOD
    figures = {}
    runts = 0
    for output in OUTPUTS:
        wave = columns[f"v({output})"]
        figures[f"t_{output}_ns"] = delay_after(time, clock, wave, level, start) * 1e9
        runts += int(np.count_nonzero(pulse_widths(time, wave, level) < RUNT_WIDTH))
    figures["runts"] = runts
    return figures


def main():
    columns = read_named_columns(os.path.join(run_folder(), "clkbuf.txt"))
    figures = measure(columns)
    for output in OUTPUTS:
        print(f"t_{output}_ns = {figures[f't_{output}_ns']:.3f}")
    print(f"runts = {figures['runts']}")


if __name__ == "__main__":
    run_post("clkbuf_post", main)
