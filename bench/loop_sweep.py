#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_sweep.py     Ideal modulator loop over RC product and delay
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from measure import RATE, sndr_db

TONE = 100e3
AMPLITUDE = 0.5
K1 = 1.7
K2 = 1.0
THRESHOLDS = np.array([-2 / 3, 0.0, 2 / 3])
LEVELS = np.array([-1.0, -1 / 3, 1 / 3, 1.0])

# convert records 960 codes from 64 clocks after ready, which rises about
# 2.79 us after pd falls at 0.1 us, with the tone starting at time zero.
RECORD = 960
SETTLE = 64
READY = 2.89e-6
LONG = 32000


def simulate(codes, rc1, rc2, delay, start_time=0.0, state=(0.0, 0.0)):
    """Codes of the ideal loop, integrated exactly between DAC edges.

    rc1 and rc2 scale the products Ru.C1 (and R1.C1) and R2.C2 against
    nominal, and delay is the loop delay in clock periods (0 to 1).
    L(s) = k1/(s Ts) + k2/(s Ts)^2 at rc1 = rc2 = 1.
    """
    if not 0 <= delay < 1:
        raise ValueError(f"delay {delay} must lie in [0, 1) periods")
    if rc1 <= 0 or rc2 <= 0:
        raise ValueError("RC products must be positive")
    omega = 2 * math.pi * TONE / RATE
    x1, x2 = state
    dac = LEVELS[1]
    out = np.empty(codes, dtype=int)

    def segment(x1, x2, t0, h, level):
        # u = A sin(omega t): first and second integrals over [t0, t0 + h]
        first = AMPLITUDE / omega * (math.cos(omega * t0) - math.cos(omega * (t0 + h)))
        second = (AMPLITUDE / omega**2 * (math.sin(omega * t0) - math.sin(omega * (t0 + h)))
                  + AMPLITUDE / omega * math.cos(omega * t0) * h)
        x2 = x2 + K2 / rc2 * (x1 * h + (second - level * h * h / 2) / rc1)
        x1 = x1 + (first - level * h) / rc1
        return x1, x2

    t = start_time * RATE
    for n in range(codes):
        y = K1 * x1 + x2
        index = int(np.searchsorted(THRESHOLDS, y))
        out[n] = index
        x1, x2 = segment(x1, x2, t, delay, dac)
        dac = LEVELS[index]
        x1, x2 = segment(x1, x2, t + delay, 1 - delay, dac)
        t += 1
        if abs(x2) > 1e3:
            raise OverflowError("loop unstable")
    return out


def figures(rc1, rc2, delay, starts, seed):
    long = simulate(LONG, rc1, rc2, delay)
    long_sndr = sndr_db(LEVELS[long], RATE, TONE, 10e3, 500e3)
    generator = np.random.default_rng(seed)
    windows = []
    for _ in range(starts):
        state = tuple(generator.uniform(-0.05, 0.05, 2))
        codes = simulate(SETTLE + RECORD, rc1, rc2, delay, READY, state)[SETTLE:]
        windows.append(sndr_db(LEVELS[codes], RATE, TONE, 10e3, 500e3))
    outer = float(np.mean((long == 0) | (long == 3)))
    return long_sndr, float(np.median(windows)), float(np.min(windows)), outer


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", required=True,
                        help="NAME:RC1:RC2:DELAY, RC against nominal and delay in periods")
    parser.add_argument("--starts", type=int, default=24)
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args()

    print(f"{'case':<16} {'RC1':>6} {'RC2':>6} {'delay':>6} {'long dB':>8} {'960 med':>8} {'960 min':>8} {'outer':>6}")
    for case in options.case:
        try:
            name, rc1, rc2, delay = case.split(":")
            rc1, rc2, delay = float(rc1), float(rc2), float(delay)
        except ValueError:
            sys.exit(f"loop_sweep: case '{case}' is not NAME:RC1:RC2:DELAY")
        try:
            long_sndr, median, worst, outer = figures(rc1, rc2, delay, options.starts, options.seed)
            row = f"{long_sndr:8.1f} {median:8.1f} {worst:8.1f} {outer:6.2f}"
        except OverflowError:
            row = f"{'unstable':>8}"
        print(f"{name:<16} {rc1:6.3f} {rc2:6.3f} {delay:6.3f} {row}")


if __name__ == "__main__":
    main()
