#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# time50_post.py     CPU seconds per clock from the time50 bench
# ----------------------------------------------------------------------------

import os
import re
import sys

CLOCKS = 50


def main():
    log = open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")).read()
    times = [float(value) for value in re.findall(r"Transient analysis time\s*=\s*(\S+)", log)]
    if len(times) != 2:
        print(f"time50_post: {len(times)} transient times in run.log, 2 expected", file=sys.stderr)
        return 1
    wake, total = times
    print(f"cpu_wake_s = {wake:.2f}")
    print(f"cpu_per_clock_s = {(total - wake) / CLOCKS:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
