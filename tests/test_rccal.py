# ----------------------------------------------------------------------------
# test_rccal.py     rc_cal post script on written run logs
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

BENCH = os.path.join(os.path.dirname(__file__), "..", "bench")

C1_UNIT = 8.712 * 0.025
C2_UNIT = 4.456 * 0.025


def device_figures(ru=15.0, r2=14.3, c1=8.712, c2=4.456):
    figures = {"ru_kohm": ru, "r2_kohm": r2, "c1_pf": c1, "c2_pf": c2, "t_cal_end_us": 2.487}
    for bit in range(4):
        figures[f"c1b{bit}_pf"] = C1_UNIT * 2**bit
        figures[f"c2b{bit}_pf"] = C2_UNIT * 2**bit
    return figures


def with_code(figures, code):
    for bit in range(4):
        figures[f"trim{bit}_level"] = 1.0 if code >> bit & 1 else 0.0
    return figures


def run_post(folder, figures):
    lines = ["Circuit: written case", "ngspice noise that is not a figure"]
    lines += [f"{name} = {value!r}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        [sys.executable, os.path.join(BENCH, "rc_cal_post.py")],
        capture_output=True, text=True, cwd=BENCH,
        env=dict(os.environ, SIGNOFF_DIR=str(folder)),
    )
    printed = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return result.returncode, printed


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_fast_die_trimmed_up(tmp_path):
    # Both products at 0.8 of nominal untrimmed, R2 2 % high. Code 11 adds
    # 27.5 % of nominal C, so Ru*C1 is 0.8 + 0.275 = 1.075 of nominal.
    figures = device_figures(r2=14.3 * 1.02, c1=8.712 * 0.8, c2=4.456 * 0.8)
    status, printed = run_post(tmp_path, with_code(figures, 11))
    assert status == 0
    assert printed["code"] == 11
    assert printed["ruc1_rel"] == pytest.approx(1.075, abs=1e-3)
    assert printed["r2c2_rel"] == pytest.approx(1.075 * 1.02, abs=1e-3)
    assert printed["rc_min_rel"] == pytest.approx(1.075, abs=1e-3)
    assert printed["rc_max_rel"] == pytest.approx(1.0965, abs=1e-3)
    assert printed["trim_rel"] == pytest.approx(1.0965, abs=1e-3)


def test_slow_die_keeps_code_zero(tmp_path):
    figures = device_figures(ru=15.0 * 1.1, r2=14.3 * 1.1, c1=8.712 * 1.12, c2=4.456 * 1.1)
    status, printed = run_post(tmp_path, with_code(figures, 0))
    assert status == 0
    assert printed["ruc1_rel"] == pytest.approx(1.232, abs=1e-3)
    assert printed["r2c2_rel"] == pytest.approx(1.21, abs=1e-3)
    assert printed["trim_rel"] == pytest.approx(1.0, abs=1e-6)


def test_trim_overshoot_on_slow_die(tmp_path):
    # A slow die given code 2 overshoots its own untrimmed product by 5 %.
    figures = device_figures(ru=15.0 * 1.1)
    status, printed = run_post(tmp_path, with_code(figures, 2))
    assert status == 0
    assert printed["trim_rel"] == pytest.approx(1.05, abs=1e-3)


def test_bit_order(tmp_path):
    status, printed = run_post(tmp_path, with_code(device_figures(), 8))
    assert status == 0
    assert printed["code"] == 8
    assert printed["ruc1_rel"] == pytest.approx(1.2, abs=1e-3)


# ----------------------------------------------------------------------------
# Bad input fails
# ----------------------------------------------------------------------------

def test_missing_log(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(BENCH, "rc_cal_post.py")],
        capture_output=True, text=True, cwd=BENCH,
        env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
    )
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("missing", ["c1b2_pf", "r2_kohm", "trim3_level", "t_cal_end_us"])
def test_missing_figure(tmp_path, missing):
    figures = with_code(device_figures(), 5)
    del figures[missing]
    status, printed = run_post(tmp_path, figures)
    assert status != 0
    assert printed == {}


def test_trim_between_levels(tmp_path):
    figures = with_code(device_figures(), 5)
    figures["trim1_level"] = 0.5
    status, printed = run_post(tmp_path, figures)
    assert status != 0
    assert printed == {}


def test_negative_capacitance(tmp_path):
    figures = with_code(device_figures(), 5)
    figures["c1_pf"] = -8.712
    status, printed = run_post(tmp_path, figures)
    assert status != 0
    assert printed == {}


def test_search_not_over(tmp_path):
    figures = with_code(device_figures(), 5)
    figures["t_cal_end_us"] = 2.6
    status, printed = run_post(tmp_path, figures)
    assert status != 0
    assert printed == {}
