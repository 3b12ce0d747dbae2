#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# convert_post.py     SNDR and active power from the convert bench
# ----------------------------------------------------------------------------

import os

import numpy as np

from measure import (
    PD_FALL,
    PERIOD,
    RATE,
    code_levels,
    read_named_columns,
    record_window,
    sample_codes,
    sine_fit,
    sndr_db,
    run_folder,
    run_post,
)

TONE = 100e3
RECORD = 960
SETTLE = 64


def main():
    folder = run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrefp = float(os.environ["SIGNOFF_VREFP"])
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    table = read_named_columns(os.path.join(folder, "convert.txt"))

    time = table["time"]
    start, stop, ready_time = record_window(time, table["v(ready)"], vdd, PD_FALL, SETTLE, RECORD)
    codes = sample_codes(time, table["v(code1)"], table["v(code0)"], vdd, start, RECORD)
    levels = code_levels(codes)
    np.savetxt(os.path.join(folder, "codes.txt"), codes, fmt="%d")

    sndr = sndr_db(levels, RATE, TONE, 10e3, 500e3)
    amplitude, _, _ = sine_fit(levels, TONE / RATE)

    window = (time >= start * PERIOD) & (time <= stop * PERIOD)
    span = time[window][-1] - time[window][0]

    def average(name):
        return np.trapezoid(-table[name][window], time[window]) / span

    power = vdd * average("i(vdd)") + vrefp * average("i(vrefp)") + vrefn * average("i(vrefn)")

    print(f"sndr_db = {sndr:.2f}")
    print(f"p_active_mw = {power * 1e3:.4f}")
    print(f"signal_dbfs = {20 * np.log10(amplitude):.2f}")
    print(f"t_ready_us = {(ready_time - PD_FALL) * 1e6:.4f}")


if __name__ == "__main__":
    run_post("convert_post", main)
