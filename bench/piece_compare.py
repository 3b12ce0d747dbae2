#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# piece_compare.py     Integrator outputs at two simulator settings
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from measure import PD_FALL, PERIOD, MeasureError, read_named_columns, record_window, sample_codes

OUTPUTS = {
    "int1": ("v(xdut.xcore.out1p)", "v(xdut.xcore.out1n)"),
    "int2": ("v(xdut.xcore.out2p)", "v(xdut.xcore.out2n)"),
}
CLOCKS = 200


def codes_of(table, vdd, clocks):
    start, _, _ = record_window(table["time"], table["v(ready)"], vdd, PD_FALL, 0, clocks)
    return start, sample_codes(table["time"], table["v(code1)"], table["v(code0)"], vdd, start, clocks)


def compare(loose, tight, vdd, clocks=CLOCKS):
    """Largest output difference before the first code that differs.

    Returns the number of equal codes and, for each integrator, the largest
    difference in volts of either output node from the first code up to the
    clock edge that decided the first differing code (or the end of the run
    when none differs).
    """
    start_loose, codes_loose = codes_of(loose, vdd, clocks)
    start_tight, codes_tight = codes_of(tight, vdd, clocks)
    if start_loose != start_tight:
        raise MeasureError(f"ready rose in period {start_loose} at one setting and {start_tight} at the other")
    differ = np.nonzero(codes_loose != codes_tight)[0]
    equal = int(differ[0]) if differ.size else clocks
    # Code k is the decision of the rising edge one period before it is read.
    until = (start_loose + equal - 1) * PERIOD if differ.size else loose["time"][-1]
    # The integrators float in power-down, so the comparison starts at the
    # first code, with both loops closed.
    # When the first code already differs, only its instant is compared.
    first = start_loose * PERIOD
    inside = (loose["time"] > first) & (loose["time"] <= until)
    time = np.concatenate(([first], loose["time"][inside]))
    worst = {}
    for name, nodes in OUTPUTS.items():
        worst[name] = max(
            float(np.max(np.abs(np.interp(time, tight["time"], tight[node])
                                - np.interp(time, loose["time"], loose[node]))))
            for node in nodes
        )
    return equal, worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("loose", help="run folder of the piece bench")
    parser.add_argument("tight", help="run folder of the piece_tight bench")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    options = parser.parse_args()
    try:
        loose = read_named_columns(os.path.join(options.loose, "piece.txt"))
        tight = read_named_columns(os.path.join(options.tight, "piece.txt"))
        equal, worst = compare(loose, tight, options.vdd, options.clocks)
    except (MeasureError, KeyError) as error:
        sys.exit(f"piece_compare: {error}")
    print(f"equal_codes = {equal}")
    for name, difference in worst.items():
        print(f"{name}_difference_mv = {difference * 1e3:.3f}")


if __name__ == "__main__":
    main()
