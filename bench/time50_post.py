#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# time50_post.py     CPU seconds per clock from the time50 bench
# ----------------------------------------------------------------------------

import os
import re
import sys

from measure import PERIOD, MeasureError, read_named_columns, record_window

CLOCKS = 50
STOP = 4.4625e-6


def main():
    log = open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")).read()
    times = [float(value) for value in re.findall(r"Transient analysis time\s*=\s*(\S+)", log)]
    if len(times) != 1:
        print(f"time50_post: {len(times)} transient times in run.log, 1 expected", file=sys.stderr)
        return 1
    table = read_named_columns(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "time50.txt"))
    try:
        start, _, ready_time = record_window(table["time"], table["v(ready)"], float(os.environ["SIGNOFF_VDD"]), 100e-9, 0, CLOCKS)
    except MeasureError as error:
        print(f"time50_post: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {times[0]:.1f}")
    print(f"clocks = {STOP / PERIOD:.1f}")
    print(f"cpu_per_clock_s = {times[0] * PERIOD / STOP:.3f}")
    print(f"t_ready_us = {(ready_time - 100e-9) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
