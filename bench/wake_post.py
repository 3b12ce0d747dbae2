#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wake_post.py     Wake-up time and common-mode settling
# ----------------------------------------------------------------------------

import os

import numpy as np

from measure import PD_FALL, PERIOD, MeasureError, read_named_columns, record_window, run_folder, run_post, trim_code

FINAL = 0.5e-6
SETTLE_BAND = 20e-3


def period_average(time, wave, end):
    # One clock period before `end`, so chopping and DAC steps average out.
    inside = (time >= end - PERIOD) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples in the period before {end * 1e6:.3f} us")
    return np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def moving_average(time, wave):
    """Average of each clock period that ends at a sample, with those end times."""
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)))
    later = time >= time[0] + PERIOD
    if np.count_nonzero(later) < 2:
        raise MeasureError("the run is shorter than two clock periods")
    begin = np.interp(time[later] - PERIOD, time, integral)
    return time[later], (integral[later] - begin) / PERIOD


def settle_time(time, wave, reference, start):
    """Time from `start` until the period average of `wave` stays within the band about `reference`."""
    ends, average = moving_average(time, wave)
    after = ends >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"no period averages after {start * 1e6:.3f} us")
    ends, error = ends[after], np.abs(average[after] - reference) - SETTLE_BAND
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error.size - 1:
        raise MeasureError(f"still {(error[-1] + SETTLE_BAND) * 1e3:.1f} mV from its value at ready when the run ends")
    share = error[last] / (error[last] - error[last + 1])
    return ends[last] + share * (ends[last + 1] - ends[last]) - start


def main():
    folder = run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_named_columns(os.path.join(folder, "wake.txt"))
    time = table["time"]

    # A ready already high when pd falls would be taken as rising at pd.
    if np.interp(PD_FALL, time, table["v(ready)"]) > vdd / 2:
        raise MeasureError("ready is high when pd falls")
    _, _, ready_time = record_window(time, table["v(ready)"], vdd, PD_FALL, 0, 1)
    if time[-1] - ready_time < FINAL + PERIOD:
        raise MeasureError("the run ends too soon after ready to give a final value")

    errors = []
    commons = {}
    for stage in ("out1", "out2"):
        common = (table[f"v(xdut.xcore.{stage}p)"] + table[f"v(xdut.xcore.{stage}n)"]) / 2
        final_window = time >= time[-1] - FINAL
        final = np.trapezoid(common[final_window], time[final_window]) / (
            time[final_window][-1] - time[final_window][0]
        )
        commons[stage] = common, period_average(time, common, ready_time)
        errors.append(abs(commons[stage][1] - final))

    print(f"t_ready_us = {(ready_time - PD_FALL) * 1e6:.4f}")
    print(f"cm_error_mv = {max(errors) * 1e3:.3f}")
    print(f"cm_error_int1_mv = {errors[0] * 1e3:.3f}")
    print(f"cm_error_int2_mv = {errors[1] * 1e3:.3f}")
    bits = [table[f"v(xdut.xcore.trim{bit})"] for bit in (3, 2, 1, 0)]
    print(f"trim_code = {trim_code(time, bits, vdd, ready_time)}")

    # int2 settling, judged to the end of the run
    try:
        settle = settle_time(time, *commons["out2"], PD_FALL)
    except MeasureError as error:
        raise MeasureError(f"int2 output common mode: {error}") from None
    print(f"int2_settle_us = {settle * 1e6:.4f}")


if __name__ == "__main__":
    run_post("wake_post", main)
