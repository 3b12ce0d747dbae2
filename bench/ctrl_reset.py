#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctrl_reset.py     Controller reset test in Icarus
# ----------------------------------------------------------------------------

import os
import subprocess

from measure import MeasureError, read_figures, run_folder, run_post

SOURCES = ["rtl/tatchop_ctrl.sv", "bench/ctrl_reset_tb.sv"]


def main():
    folder = run_folder()
    image = os.path.join(folder, "ctrl_reset.vvp")
    log = os.path.join(folder, "ctrl_reset.log")
    build = subprocess.run(["iverilog", "-g2012", "-s", "ctrl_reset_tb", "-o", image, *SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=120)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "reset test done" not in result.stdout:
        raise MeasureError(f"the reset test did not finish, see {log}")
    figures = read_figures(log)
    print(f"unknown_outputs = {int(figures['unknown_outputs'])}")
    print(f"checked_samples = {int(figures['checked_samples'])}")


if __name__ == "__main__":
    run_post("ctrl_reset", main)
