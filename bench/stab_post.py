#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stab_post.py     Phase margins from the written loop gains
# ----------------------------------------------------------------------------

import os

from measure import phase_margin_deg, read_named_columns, run_folder, run_post

LOOPS = {"loop_diff.txt": "pm_deg", "loop_cm.txt": "cmfb_pm_deg"}


def main():
    folder = run_folder()
    for file, figure in LOOPS.items():
        table = read_named_columns(os.path.join(folder, file), scale="frequency")
        gain = table["loop_re"] + 1j * table["loop_im"]
        print(f"{figure} = {phase_margin_deg(table['frequency'], gain):.2f}")


if __name__ == "__main__":
    run_post("stab_post", main)
