#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wake_post.py     Wake-up time and common-mode error at ready
# ----------------------------------------------------------------------------

import os

import numpy as np

from measure import PD_FALL, PERIOD, MeasureError, read_named_columns, record_window, run_folder, run_post, trim_code

FINAL = 0.5e-6


def period_average(time, wave, end):
    # One clock period before `end`, so chopping and DAC steps average out.
    inside = (time >= end - PERIOD) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples in the period before {end * 1e6:.3f} us")
    return np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def main():
    folder = run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_named_columns(os.path.join(folder, "wake.txt"))
    time = table["time"]

    _, _, ready_time = record_window(time, table["v(ready)"], vdd, PD_FALL, 0, 1)
    if time[-1] - ready_time < FINAL + PERIOD:
        raise MeasureError("the run ends too soon after ready to give a final value")

    errors = []
    for stage in ("out1", "out2"):
        common = (table[f"v(xdut.xcore.{stage}p)"] + table[f"v(xdut.xcore.{stage}n)"]) / 2
        final_window = time >= time[-1] - FINAL
        final = np.trapezoid(common[final_window], time[final_window]) / (
            time[final_window][-1] - time[final_window][0]
        )
        errors.append(abs(period_average(time, common, ready_time) - final))

    print(f"t_ready_us = {(ready_time - PD_FALL) * 1e6:.4f}")
    print(f"cm_error_mv = {max(errors) * 1e3:.3f}")
    print(f"cm_error_int1_mv = {errors[0] * 1e3:.3f}")
    print(f"cm_error_int2_mv = {errors[1] * 1e3:.3f}")
    bits = [table[f"v(xdut.xcore.trim{bit})"] for bit in (3, 2, 1, 0)]
    print(f"trim_code = {trim_code(time, bits, vdd, ready_time)}")


if __name__ == "__main__":
    run_post("wake_post", main)
