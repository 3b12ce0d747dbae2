#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# int1_noise_post.py     Chopped input noise of the first integrator
# ----------------------------------------------------------------------------

import os
import re

import numpy as np

from measure import RATE, MeasureError, chopped_output_density, kit_devices, read_ascii_raw, run_folder, run_post

AT = 20e3

# Path A toggles every second period and B and C every fourth, so their
# square waves run at fs/4 and fs/8.
PATHS = {"a": RATE / 4, "b": RATE / 8, "c": RATE / 8}

# A path's devices are found by its own nets (xota_xpa_gp and the like),
# which the schematic and the flat extracted netlist name alike.
PATH_NET = re.compile(r"^xota_xp([abc])_")

# The deck runs both ends of the trim range, and the noisier is the figure.
CODES = (0, 15)

def device_total(name):
    """Name of the device whose total noise the vector holds, or None for a part or a sum."""
    if not name.startswith("onoise") or name == "onoise_spectrum":
        return None
    if re.search(r"_(1overf|thermal)$", name):
        return None
    if re.search(r"\.msky130_fd_pr__\w+\.\w+$", name):
        return None
    return name


def path_devices(folder):
    """Chopping frequency of each device on a chopped path, by instance path."""
    try:
        with open(os.path.join(folder, "cells.spice")) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cells.spice: {error.strerror}") from None
    chopped = {}
    for device, nets in kit_devices(text, "tatchop_int1", "xint1").items():
        paths = {match.group(1) for match in map(PATH_NET.match, nets) if match}
        if len(paths) > 1:
            raise MeasureError(f"{device} sits on the nets of paths {sorted(paths)}")
        if paths:
            chopped[device] = PATHS[paths.pop()]
    if not chopped:
        raise MeasureError("no device on a chopped path's nets in cells.spice")
    return chopped


def chopping_of(device, path_chopping):
    match = re.match(r"onoise\.[a-z]\.(.+)\.[^.]+$", device)
    return path_chopping.get(match.group(1)) if match else None


def noise_figures(path, path_chopping):
    """Input noise at 20 kHz, chopped and unchopped, from one written noise run."""
    table = read_ascii_raw(path)
    frequency = table["frequency"]
    log_frequency = np.log(frequency)

    def at_20k(values):
        return float(np.exp(np.interp(np.log(AT), log_frequency, np.log(values))))

    gain_squared = (at_20k(table["onoise_spectrum"]) / at_20k(table["inoise_spectrum"])) ** 2

    plain = chopped = untranslated = 0.0
    devices = paths = 0
    for name, density in table.items():
        device = device_total(name)
        if device is None or not np.any(density > 0):
            continue
        devices += 1
        untranslated += at_20k(density) ** 2
        chop = chopping_of(device, path_chopping)
        if chop is None:
            plain += at_20k(density) ** 2
            continue
        thermal = table.get(device + ".id")
        if thermal is None:
            raise MeasureError(f"{device}: chopped, but no channel noise to trace its gain")
        if not np.all(thermal > 0):
            # A switch held off carries no channel noise and adds nothing.
            plain += at_20k(density) ** 2
            continue
        paths += 1
        chopped += chopped_output_density(frequency, density, thermal, chop, AT)
    if devices == 0:
        raise MeasureError("no device noise in the raw file")
    if paths == 0:
        raise MeasureError("no device of the chopped paths found")

    total = at_20k(table["onoise_spectrum"]) ** 2
    if abs(untranslated / total - 1) > 0.05:
        raise MeasureError(
            f"device noise adds to {np.sqrt(untranslated) * 1e9:.2f} nV/rtHz at the output, "
            f"ngspice's total is {np.sqrt(total) * 1e9:.2f}"
        )

    return {
        "vn_20k_nv": np.sqrt((plain + chopped) / gain_squared) * 1e9,
        "vn_20k_paths_nv": np.sqrt(chopped / gain_squared) * 1e9,
        "vn_20k_unchopped_nv": np.sqrt(total / gain_squared) * 1e9,
        "chopped_devices": paths,
    }


def main():
    folder = run_folder()
    path_chopping = path_devices(folder)
    runs = {
        code: noise_figures(os.path.join(folder, f"int1_noise_code{code}.raw"), path_chopping)
        for code in CODES
    }
    for code, figures in runs.items():
        print(f"vn_20k_code{code}_nv = {figures['vn_20k_nv']:.3f}")
    worst = max(runs.values(), key=lambda figures: figures["vn_20k_nv"])
    print(f"vn_20k_nv = {worst['vn_20k_nv']:.3f}")
    print(f"vn_20k_paths_nv = {worst['vn_20k_paths_nv']:.3f}")
    print(f"vn_20k_unchopped_nv = {worst['vn_20k_unchopped_nv']:.3f}")
    print(f"chopped_devices = {worst['chopped_devices']}")


if __name__ == "__main__":
    run_post("int1_noise_post", main)
