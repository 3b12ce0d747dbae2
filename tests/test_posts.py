# ----------------------------------------------------------------------------
# test_posts.py     Post scripts run on written cases
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

from post_runner import run_post

BENCH = os.path.join(os.path.dirname(__file__), "..", "bench")
CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = np.logspace(3, 9.5, 261)
AT = 20e3


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: written case",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    for k in range(points):
        lines.append(f" {k}\t{vectors[names[0]][k]:.15e}")
        lines += [f"\t{vectors[name][k]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def flicker_after_chopping(corner, chop):
    return sum(
        (2 / (math.pi * k)) ** 2 * (corner / (k * chop - AT) + corner / (k * chop + AT))
        for k in range(1, 100, 2)
    )


def noise_case(path_a="xpa", corner=4e-9, plain_level=3e-9):
    """Two path devices (A and B) with white and 1/f noise and one plain device.

    The integrator's gain is 2 at every frequency, so the input noise is
    half the output noise.
    """
    white = 4e-17
    path_device = f"m.xint1.xota.{path_a}.xmp.msky130_fd_pr__pfet_01v8_lvt"
    other_device = "m.xint1.xota.xpb.xmp.msky130_fd_pr__pfet_01v8_lvt"
    plain_device = "m.xint1.xota.xmop.msky130_fd_pr__nfet_01v8"
    path_total = np.sqrt(white + corner / FREQUENCY)
    thermal = np.full(FREQUENCY.size, math.sqrt(white))
    plain = np.full(FREQUENCY.size, plain_level)
    output = np.sqrt(2 * path_total**2 + plain**2)
    vectors = {
        "frequency": FREQUENCY,
        "inoise_spectrum": output / 2,
        "onoise_spectrum": output,
        f"onoise.{path_device}": path_total,
        f"onoise.{path_device}.id": thermal,
        f"onoise.{path_device}.1overf": np.sqrt(corner / FREQUENCY),
        f"onoise.{other_device}": path_total,
        f"onoise.{other_device}.id": thermal,
        f"onoise.{plain_device}": plain,
        f"onoise.{plain_device}.id": plain,
    }
    expected_output = (
        2 * white
        + flicker_after_chopping(corner, 8e6)
        + flicker_after_chopping(corner, 4e6)
        + plain_level**2
    )
    return vectors, math.sqrt(expected_output) / 2


def write_codes(folder, vectors, louder=None, netlist="int1_hier.spice"):
    """The same case at trim codes 0 and 15, or a noisier plain device at one code."""
    with open(os.path.join(CASES, netlist)) as handle:
        (folder / "cells.spice").write_text(handle.read())
    for code in (0, 15):
        case = dict(vectors)
        if code == louder:
            plain = "onoise.m.xint1.xota.xmop.msky130_fd_pr__nfet_01v8"
            case[plain] = 10 * case[plain]
            case["onoise_spectrum"] = np.sqrt(vectors["onoise_spectrum"] ** 2 + 99 * vectors[plain] ** 2)
            case["inoise_spectrum"] = case["onoise_spectrum"] / 2
        write_raw(folder / f"int1_noise_code{code}.raw", case)


def test_noise_post_known_answer(tmp_path):
    vectors, expected = noise_case()
    write_codes(tmp_path, vectors)
    code, figures, error = run_post("int1_noise_post.py", tmp_path)
    assert code == 0, error
    assert figures["vn_20k_nv"] == pytest.approx(expected * 1e9, rel=0.01)
    assert figures["chopped_devices"] == 2


def test_noise_post_tells_path_a_from_path_c(tmp_path):
    vectors, expected = noise_case(path_a="xpc")
    write_codes(tmp_path, vectors)
    code, figures, error = run_post("int1_noise_post.py", tmp_path)
    assert code == 0, error
    assert figures["vn_20k_nv"] > expected * 1e9 * 1.02


def test_noise_post_finds_paths_of_a_flat_netlist_by_their_nets(tmp_path):
    vectors, expected = noise_case()
    renamed = {"xota.xpa.xmp": "x0", "xota.xpb.xmp": "x5", "xota.xmop": "x15"}
    flat = {}
    for name, values in vectors.items():
        for old, new in renamed.items():
            name = name.replace(f".xint1.{old}.", f".xint1.{new}.")
        flat[name] = values
    write_codes(tmp_path, flat, netlist="int1_flat.spice")
    code, figures, error = run_post("int1_noise_post.py", tmp_path)
    assert code == 0, error
    assert figures["vn_20k_nv"] == pytest.approx(expected * 1e9, rel=0.01)
    assert figures["chopped_devices"] == 2


def test_noise_post_fails_without_netlist(tmp_path):
    vectors, _ = noise_case()
    write_codes(tmp_path, vectors)
    (tmp_path / "cells.spice").unlink()
    code, _, error = run_post("int1_noise_post.py", tmp_path)
    assert code != 0
    assert "cells.spice" in error


def test_noise_post_fails_when_a_device_is_missing(tmp_path):
    vectors, _ = noise_case(plain_level=3e-6)
    del vectors["onoise.m.xint1.xota.xmop.msky130_fd_pr__nfet_01v8"]
    write_codes(tmp_path, vectors)
    code, _, error = run_post("int1_noise_post.py", tmp_path)
    assert code != 0
    assert "adds to" in error


def test_noise_post_fails_without_file(tmp_path):
    code, _, _ = run_post("int1_noise_post.py", tmp_path)
    assert code != 0


def test_noise_post_fails_with_one_code_missing(tmp_path):
    vectors, _ = noise_case()
    write_codes(tmp_path, vectors)
    (tmp_path / "int1_noise_code15.raw").unlink()
    code, _, _ = run_post("int1_noise_post.py", tmp_path)
    assert code != 0


@pytest.mark.parametrize("louder", [0, 15])
def test_noise_post_keeps_the_noisier_code(tmp_path, louder):
    vectors, expected = noise_case()
    write_codes(tmp_path, vectors, louder=louder)
    code, figures, error = run_post("int1_noise_post.py", tmp_path)
    assert code == 0, error
    quieter = 15 - louder
    assert figures[f"vn_20k_code{quieter}_nv"] == pytest.approx(expected * 1e9, rel=0.01)
    assert figures[f"vn_20k_code{louder}_nv"] > expected * 1e9 * 1.2
    assert figures["vn_20k_nv"] == figures[f"vn_20k_code{louder}_nv"]


# ----------------------------------------------------------------------------
# convert post
# ----------------------------------------------------------------------------

PERIOD = 1 / 32e6


def shaped_codes(count):
    """Codes of a -6 dBFS 100 kHz tone through a first-order error-feedback quantizer."""
    levels = np.array([-1, -1 / 3, 1 / 3, 1])
    error = 0.0
    codes = []
    for n in range(count):
        wanted = 0.5 * math.sin(2 * math.pi * 100e3 * n * PERIOD) - error
        code = int(np.argmin(abs(levels - wanted)))
        error = levels[code] - wanted
        codes.append(code)
    return codes


def write_convert_case(path, codes, ready_time, swap_bits=False):
    rows = []
    rows.append((0.0, 0, 0, 0))
    for n, code in enumerate(codes):
        high, low = (code >> 1) & 1, code & 1
        if swap_bits:
            high, low = low, high
        previous = rows[-1]
        edge = n * PERIOD + 16e-9
        ready = 1.8 if edge > ready_time else 0.0
        rows.append((edge, previous[1], previous[2], previous[3]))
        rows.append((edge + 0.2e-9, 1.8 * high, 1.8 * low, ready))
    with open(path, "w") as handle:
        handle.write(" time v(code1) v(code0) v(ready) i(vdd) i(vrefp) i(vrefn)\n")
        for time, high, low, ready in rows:
            handle.write(f" {time:.12e} {high} {low} {ready} -1e-3 -1e-4 1e-4\n")


def convert_env():
    return {"SIGNOFF_VDD": "1.8", "SIGNOFF_VREFP": "1.0", "SIGNOFF_VREFN": "0.0"}


def expected_sndr(codes, ready_time):
    sys.path.insert(0, BENCH)
    from measure import code_levels, sndr_db

    start = math.ceil(ready_time / PERIOD) + 64
    record = code_levels(codes[start - 1:start - 1 + 960])
    return sndr_db(record, 32e6, 100e3, 10e3, 500e3)


def test_convert_post_known_answer(tmp_path):
    codes = shaped_codes(1200)
    write_convert_case(tmp_path / "convert.txt", codes, 2.7e-6)
    code, figures, error = run_post("convert_post.py", tmp_path, convert_env())
    assert code == 0, error
    assert figures["sndr_db"] == pytest.approx(expected_sndr(codes, 2.7e-6), abs=0.01)
    assert figures["p_active_mw"] == pytest.approx(1.9, rel=1e-3)
    assert figures["signal_dbfs"] == pytest.approx(-6.0, abs=0.3)


def test_convert_post_sees_swapped_code_bits(tmp_path):
    codes = shaped_codes(1200)
    write_convert_case(tmp_path / "convert.txt", codes, 2.7e-6, swap_bits=True)
    code, figures, error = run_post("convert_post.py", tmp_path, convert_env())
    assert code == 0, error
    assert figures["sndr_db"] < expected_sndr(codes, 2.7e-6) - 6


def test_convert_post_fails_on_short_run(tmp_path):
    codes = shaped_codes(900)
    write_convert_case(tmp_path / "convert.txt", codes, 2.7e-6)
    code, _, error = run_post("convert_post.py", tmp_path, convert_env())
    assert code != 0
    assert "before the record" in error


# ----------------------------------------------------------------------------
# wake post
# ----------------------------------------------------------------------------

WAKE_STEP = 0.25e-9
PD_FALL = 100e-9
WAKE_READY = 2.7e-6
WAKE_COLUMNS = ("v(ready)", "v(xdut.xcore.out1p)", "v(xdut.xcore.out1n)", "v(xdut.xcore.out2p)",
                "v(xdut.xcore.out2n)", "v(xdut.xcore.trim3)", "v(xdut.xcore.trim2)",
                "v(xdut.xcore.trim1)", "v(xdut.xcore.trim0)")


def write_wake_case(path, int2_common, end=4e-6, ripple=0.05, drop=None, ready_from=WAKE_READY):
    """int1 settled at 0.9 V and int2's common mode from a function of time.

    The outputs carry a square ripple of one clock period, which the period
    averages remove.
    """
    time = np.arange(0, end, WAKE_STEP)
    square = ripple * np.where((time % PERIOD) < PERIOD / 2, 1.0, -1.0)
    common = int2_common(time)
    columns = {
        "v(ready)": np.where(time > ready_from, 1.8, 0.0),
        "v(xdut.xcore.out1p)": 0.9 + square + 0.1,
        "v(xdut.xcore.out1n)": 0.9 + square - 0.1,
        "v(xdut.xcore.out2p)": common + square + 0.2,
        "v(xdut.xcore.out2n)": common + square - 0.2,
        "v(xdut.xcore.trim3)": np.zeros(time.size),
        "v(xdut.xcore.trim2)": np.full(time.size, 1.8),
        "v(xdut.xcore.trim1)": np.zeros(time.size),
        "v(xdut.xcore.trim0)": np.full(time.size, 1.8),
    }
    names = [name for name in WAKE_COLUMNS if name != drop]
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for k in range(time.size):
            handle.write(f" {time[k]:.12e} " + " ".join(f"{columns[name][k]:.9e}" for name in names) + "\n")


def step_at(instant, before, after):
    return lambda time: np.where(time < instant, before, after)


@pytest.mark.parametrize("before", [0.03, 1.5])
def test_wake_post_int2_settle_known_answer(tmp_path, before):
    write_wake_case(tmp_path / "wake.txt", step_at(1.5e-6, before, 0.9))
    code, figures, error = run_post("wake_post.py", tmp_path, {"SIGNOFF_VDD": "1.8"})
    assert code == 0, error
    # The period average ending at t comes within 20 mV once t - 1.5 us
    # exceeds the period less its 20 mV share of the step.
    share = 1 - 0.02 / abs(before - 0.9)
    expected = 1.5e-6 + share * PERIOD - PD_FALL
    assert figures["int2_settle_us"] == pytest.approx(expected * 1e6, abs=0.002)
    assert figures["t_ready_us"] == pytest.approx((WAKE_READY - PD_FALL) * 1e6, abs=0.001)
    assert figures["cm_error_int2_mv"] == pytest.approx(0, abs=0.5)
    assert figures["trim_code"] == 5


def test_wake_post_int2_settled_from_the_start(tmp_path):
    write_wake_case(tmp_path / "wake.txt", lambda time: np.full(time.size, 0.9))
    code, figures, error = run_post("wake_post.py", tmp_path, {"SIGNOFF_VDD": "1.8"})
    assert code == 0, error
    assert figures["int2_settle_us"] == 0


def test_wake_post_fails_when_int2_moves_after_ready(tmp_path):
    write_wake_case(tmp_path / "wake.txt", step_at(2.75e-6, 0.03, 0.9))
    code, figures, error = run_post("wake_post.py", tmp_path, {"SIGNOFF_VDD": "1.8"})
    assert code != 0
    assert "int2" in error
    assert figures["cm_error_int2_mv"] == pytest.approx(870, rel=0.01)


def test_wake_post_fails_without_int2_output(tmp_path):
    write_wake_case(tmp_path / "wake.txt", step_at(1.5e-6, 0.03, 0.9), drop="v(xdut.xcore.out2n)")
    code, _, error = run_post("wake_post.py", tmp_path, {"SIGNOFF_VDD": "1.8"})
    assert code != 0
    assert "out2n" in error


def test_wake_post_fails_on_garbled_line(tmp_path):
    write_wake_case(tmp_path / "wake.txt", step_at(1.5e-6, 0.03, 0.9))
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 3)
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    code, _, error = run_post("wake_post.py", tmp_path, {"SIGNOFF_VDD": "1.8"})
    assert code != 0
    assert "unparsed" in error


def test_wake_post_fails_when_ready_is_high_in_power_down(tmp_path):
    write_wake_case(tmp_path / "wake.txt", step_at(1.5e-6, 0.03, 0.9), ready_from=90e-9)
    code, _, error = run_post("wake_post.py", tmp_path, {"SIGNOFF_VDD": "1.8"})
    assert code != 0
    assert "ready is high" in error
