# ----------------------------------------------------------------------------
# test_dac.py     Clock buffer post script on written waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from post_runner import run_post

PERIOD = 1 / 32e6
VDD = 1.8
STEP = 10e-12
EDGE = 0.1e-9


def square(time, delay, width, gaps=()):
    """Trapezoid clock of the given delay and high width, missing in the periods listed."""
    wave = np.zeros_like(time)
    for n in range(int(time[-1] / PERIOD) + 1):
        if n in gaps:
            continue
        start = n * PERIOD + delay
        rise = np.clip((time - start) / EDGE, 0, 1)
        fall = np.clip((time - start - width) / EDGE, 0, 1)
        wave += VDD * (rise - fall)
    return wave


def write_case(folder, delays=(0.3e-9, 3.75e-9, 0.4e-9), runts=(), columns=None):
    time = np.arange(0, 27 * PERIOD, STEP)
    clock = square(time, 0, PERIOD / 2)
    vectors = {"time": time, "v(clk)": clock, "v(pd)": np.zeros_like(time), "v(run)": np.full_like(time, VDD)}
    for name, delay in zip(("clkq", "clkr", "clkd"), delays):
        vectors[f"v({name})"] = square(time, delay, PERIOD / 2)
    for name, start, width in runts:
        vectors[f"v({name})"] += VDD * (np.clip((time - start) / EDGE, 0, 1) - np.clip((time - start - width) / EDGE, 0, 1))
    names = columns or list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    with open(folder / "clkbuf.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def test_delays_known_answer(tmp_path):
    write_case(tmp_path)
    code, figures, error = run_post("clkbuf_post.py", tmp_path)
    assert code == 0, error
    assert figures["t_clkq_ns"] == pytest.approx(0.3, abs=0.02)
    assert figures["t_clkr_ns"] == pytest.approx(3.75, abs=0.02)
    assert figures["t_clkd_ns"] == pytest.approx(0.4, abs=0.02)
    assert figures["runts"] == 0


def test_runts_counted_on_every_output(tmp_path):
    # one 5 ns pulse in a gap of clkq, one 2 ns pulse in a gap of clkr
    write_case(tmp_path, runts=[("clkq", 17.6 * PERIOD, 5e-9), ("clkr", 20.7 * PERIOD, 2e-9)])
    code, figures, error = run_post("clkbuf_post.py", tmp_path)
    assert code == 0, error
    assert figures["runts"] == 2


def test_pulse_of_half_a_period_is_no_runt(tmp_path):
    write_case(tmp_path, runts=[("clkd", 18.55 * PERIOD, 0.4 * PERIOD)])
    code, figures, error = run_post("clkbuf_post.py", tmp_path)
    assert code == 0, error
    assert figures["runts"] == 0


def test_missing_file_fails(tmp_path):
    code, figures, error = run_post("clkbuf_post.py", tmp_path)
    assert code != 0
    assert not figures


def test_missing_output_column_fails(tmp_path):
    write_case(tmp_path, columns=["time", "v(clk)", "v(clkq)", "v(clkr)"])
    code, figures, error = run_post("clkbuf_post.py", tmp_path)
    assert code != 0
    assert "clkd" in error


def test_garbled_line_fails(tmp_path):
    write_case(tmp_path)
    with open(tmp_path / "clkbuf.txt", "a") as handle:
        handle.write("1.0e-6 nan? 0 0 0 0 0\n")
    code, figures, error = run_post("clkbuf_post.py", tmp_path)
    assert code != 0


def test_stopped_output_fails(tmp_path):
    time = np.arange(0, 27 * PERIOD, STEP)
    flat = np.zeros_like(time)
    names = ["time", "v(clk)", "v(clkq)", "v(clkr)", "v(clkd)"]
    table = np.column_stack([time, square(time, 0, PERIOD / 2), square(time, 0.3e-9, PERIOD / 2), flat,
                             square(time, 0.4e-9, PERIOD / 2)])
    with open(tmp_path / "clkbuf.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    code, figures, error = run_post("clkbuf_post.py", tmp_path)
    assert code != 0
    assert "t_clkr_ns" not in figures


def test_short_run_fails(tmp_path):
    time = np.arange(0, 5 * PERIOD, STEP)
    wave = square(time, 0, PERIOD / 2)
    with open(tmp_path / "clkbuf.txt", "w") as handle:
        handle.write("time v(clk) v(clkq) v(clkr) v(clkd)\n")
        np.savetxt(handle, np.column_stack([time, wave, wave, wave, wave]), fmt="%.9e")
    code, figures, error = run_post("clkbuf_post.py", tmp_path)
    assert code != 0
