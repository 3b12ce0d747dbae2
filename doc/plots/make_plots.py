#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_plots.py     Datasheet plots from convert and int1_noise runs
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "bench"))
from measure import RATE, code_levels, hann_power, read_ascii_raw, read_figures  # noqa: E402


def spectrum(codes_file, output, label):
    levels = code_levels(np.loadtxt(codes_file))
    length = levels.size
    # a full-scale sine (amplitude 1) reads 0 dBFS
    power = hann_power(levels)
    frequency = np.arange(power.size) * RATE / length

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency[1:] / 1e3, 10 * np.log10(power[1:] + 1e-20), lw=0.8)
    axes.axvspan(10, 500, color="0.9", zorder=0)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS (Hann, 960 codes)")
    axes.set_title(label, fontsize=9)
    axes.set_ylim(-120, 5)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(output)


def noise(raw_file, output, label, chopped_nv):
    table = read_ascii_raw(raw_file)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.loglog(table["frequency"], table["inoise_spectrum"] * 1e9, lw=0.8, label="chopper held, .noise")
    axes.plot([20e3], [chopped_nv], "o", label=f"chopping on, translated: {chopped_nv:.1f} nV/rtHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title(label, fontsize=9)
    axes.set_xlim(1e3, 1e8)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--convert-run", required=True, help="run folder of convert at tt")
    parser.add_argument("--noise-run", required=True, help="run folder of int1_noise at tt")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    options = parser.parse_args()
    chopped = read_figures(os.path.join(options.noise_run, "post.log"))["vn_20k_nv"]
    spectrum(os.path.join(options.convert_run, "codes.txt"),
             os.path.join(options.out, "convert_spectrum_tt.png"),
             "Output spectrum, -6 dBFS 100 kHz, tt, extracted int1 (bench convert)")
    noise(os.path.join(options.noise_run, "int1_noise_code0.raw"),
          os.path.join(options.out, "int1_noise_tt.png"),
          "First-integrator input noise, tt, trim code 0, extracted (bench int1_noise)", chopped)


if __name__ == "__main__":
    main()
