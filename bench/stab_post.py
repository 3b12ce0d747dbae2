#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stab_post.py     Phase margins from the written loop gains
# ----------------------------------------------------------------------------

import os

from measure import phase_margin_deg, read_named_columns, run_folder, run_post

LOOPS = {"loop_diff": "pm_deg", "loop_cm": "cmfb_pm_deg"}

# The deck runs each loop at both ends of the trim range, and the worse
# margin is the figure.
CODES = (0, 15)


def main():
    folder = run_folder()
    for stem, figure in LOOPS.items():
        margins = {}
        for code in CODES:
            table = read_named_columns(os.path.join(folder, f"{stem}_code{code}.txt"), scale="frequency")
            gain = table["loop_re"] + 1j * table["loop_im"]
            margins[code] = phase_margin_deg(table["frequency"], gain)
        for code, margin in margins.items():
            print(f"{figure.replace('_deg', '')}_code{code}_deg = {margin:.2f}")
        print(f"{figure} = {min(margins.values()):.2f}")


if __name__ == "__main__":
    run_post("stab_post", main)
