#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rc_cal_post.py     Calibrated Ru*C1 and R2*C2 against nominal
# ----------------------------------------------------------------------------

import math
import os

from measure import MeasureError, read_figures, run_folder, run_post

RUC1_NOMINAL = 15e3 * 8.712e-12
R2C2_NOMINAL = 14.3e3 * 4.456e-12

# The deck reads the code and the devices in this window after wake.
WINDOW_START_US = 2.55

# A trim line between these shares of vdd is neither level.
LOW_LEVEL = 0.1
HIGH_LEVEL = 0.9

BITS = (3, 2, 1, 0)


def trim_code(figures):
    code = 0
    for bit in BITS:
        level = figures[f"trim{bit}_level"]
        if LOW_LEVEL <= level <= HIGH_LEVEL or not math.isfinite(level):
            raise MeasureError(f"trim{bit} sits at {level:.3f} of vdd, neither low nor high")
        if level > HIGH_LEVEL:
            code |= 1 << bit
    return code


def positive(figures, name):
    value = figures[name]
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} = {value} is not a positive value")
    return value


def product(figures, resistor, capacitor, code):
    """R times C with the bank bits of code added, in seconds."""
    ohms = positive(figures, f"{resistor}_kohm") * 1e3
    farads = positive(figures, f"{capacitor}_pf")
    for bit in BITS:
        if code >> bit & 1:
            farads += positive(figures, f"{capacitor}b{bit}_pf")
    return ohms * farads * 1e-12


def rc_figures(figures):
    if figures["t_cal_end_us"] >= WINDOW_START_US:
        raise MeasureError(f"the search ended at {figures['t_cal_end_us']:.3f} us, inside the reading window")
    code = trim_code(figures)
    loops = (("ru", "c1", RUC1_NOMINAL), ("r2", "c2", R2C2_NOMINAL))
    relative = []
    overshoot = []
    for resistor, capacitor, nominal in loops:
        trimmed = product(figures, resistor, capacitor, code)
        untrimmed = product(figures, resistor, capacitor, 0)
        relative.append(trimmed / nominal)
        overshoot.append(trimmed / max(untrimmed, nominal))
    return {
        "code": code,
        "ruc1_rel": relative[0],
        "r2c2_rel": relative[1],
        "rc_min_rel": min(relative),
        "rc_max_rel": max(relative),
        "trim_rel": max(overshoot),
    }


def main():
    figures = read_figures(os.path.join(run_folder(), "run.log"))
    result = rc_figures(figures)
    print(f"code = {result['code']}")
    for name in ("ruc1_rel", "r2c2_rel", "rc_min_rel", "rc_max_rel", "trim_rel"):
        print(f"{name} = {result[name]:.4f}")


if __name__ == "__main__":
    run_post("rc_cal_post", main)
