#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# time50_post.py     CPU seconds per clock from the time50 bench
# ----------------------------------------------------------------------------

import os
import re

from measure import PD_FALL, PERIOD, MeasureError, read_named_columns, record_window, run_folder, run_post

CLOCKS = 50
STOP = 4.4625e-6


def main():
    log = open(os.path.join(run_folder(), "run.log")).read()
    times = [float(value) for value in re.findall(r"Transient analysis time\s*=\s*(\S+)", log)]
    if len(times) != 1:
        raise MeasureError(f"{len(times)} transient times in run.log, 1 expected")
    table = read_named_columns(os.path.join(run_folder(), "time50.txt"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    _, _, ready_time = record_window(table["time"], table["v(ready)"], vdd, PD_FALL, 0, CLOCKS)
    print(f"cpu_s = {times[0]:.1f}")
    print(f"clocks = {STOP / PERIOD:.1f}")
    print(f"cpu_per_clock_s = {times[0] * PERIOD / STOP:.3f}")
    print(f"t_ready_us = {(ready_time - PD_FALL) * 1e6:.4f}")


if __name__ == "__main__":
    run_post("time50_post", main)
