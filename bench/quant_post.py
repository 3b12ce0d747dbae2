#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# quant_post.py     Threshold error and decision time of the quantizer
# ----------------------------------------------------------------------------

import os

from measure import MeasureError, PERIOD, read_figures, threshold_error_pct, worst_decision, run_folder, run_post

DECISIONS = [7, 8, 9, 10, 12, 13, 14, 15, 17, 18, 19, 20]
STEP_MV = 0.35 * 2 / 3 * 1000
OVERDRIVE_MV = 2.0


def check_overdrive(figures):
    """Every step must reach the comparator as 2 mV, alternately above and below."""
    for n in DECISIONS:
        value = figures[f"overdrive_mv_{n}"]
        wanted = OVERDRIVE_MV if (n - 6) % 5 % 2 else -OVERDRIVE_MV
        if abs(value - wanted) > 0.1 * OVERDRIVE_MV:
            raise MeasureError(f"decision {n} saw {value:.3f} mV at the comparator, {wanted:.1f} mV expected")


def main():
    figures = read_figures(os.path.join(run_folder(), "run.log"))
    thresholds = [figures["th_lo_mv"], figures["th_mid_mv"], figures["th_hi_mv"]]
    error = threshold_error_pct(thresholds, STEP_MV * figures["vref_v"])
    check_overdrive(figures)
    slowest, missed = worst_decision([figures[f"decision_ns_{n}"] for n in DECISIONS], PERIOD * 1e9)
    print(f"th_err_pct = {error:.3f}")
    print(f"t_decide_ns = {slowest:.3f}")
    print(f"missed_decisions = {missed}")


if __name__ == "__main__":
    run_post("quant_post", main)
