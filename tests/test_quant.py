# ----------------------------------------------------------------------------
# test_quant.py     Quantizer post script on written logs
# ----------------------------------------------------------------------------

import pytest

from post_runner import run_post

DECISIONS = [7, 8, 9, 10, 12, 13, 14, 15, 17, 18, 19, 20]


def write_log(folder, thresholds=(-230.0, 2.333, 233.0), vref=1.0, slow=0.9, overdrive=2.0, drop=None):
    lines = ["Circuit: written case", "No. of Data Rows : 6601"]
    lines += [f"th_lo_mv = {thresholds[0]}", f"th_mid_mv = {thresholds[1]}", f"th_hi_mv = {thresholds[2]}"]
    lines.append(f"vref_v = {vref}")
    for n in DECISIONS:
        sign = 1 if (n - 6) % 5 % 2 else -1
        lines.append(f"decision_ns_{n} = {slow if n == 13 else 0.5}")
        lines.append(f"overdrive_mv_{n} = {sign * overdrive}")
    lines = [line for line in lines if not (drop and line.startswith(drop + " "))]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_known_answer(tmp_path):
    write_log(tmp_path)
    code, figures, error = run_post("quant_post.py", tmp_path)
    assert code == 0, error
    assert figures["th_err_pct"] == pytest.approx(3.333 / 233.333 * 100, abs=0.01)
    assert figures["t_decide_ns"] == pytest.approx(0.9)
    assert figures["missed_decisions"] == 0


def test_threshold_error_follows_the_reference(tmp_path):
    write_log(tmp_path, thresholds=(-116.667, 0.0, 116.667), vref=0.5)
    code, figures, error = run_post("quant_post.py", tmp_path)
    assert code == 0, error
    assert figures["th_err_pct"] == pytest.approx(0.0, abs=0.01)


def test_swapped_thresholds_fail_the_row(tmp_path):
    write_log(tmp_path, thresholds=(233.0, 0.0, -233.0))
    code, figures, error = run_post("quant_post.py", tmp_path)
    assert code == 0, error
    assert figures["th_err_pct"] > 100


def test_missed_decision_is_counted(tmp_path):
    write_log(tmp_path, slow=1e9)
    code, figures, error = run_post("quant_post.py", tmp_path)
    assert code == 0, error
    assert figures["missed_decisions"] == 1
    assert figures["t_decide_ns"] > 3


def test_overdrive_at_the_quantizer_input_is_refused(tmp_path):
    write_log(tmp_path, overdrive=1.0)
    code, _, error = run_post("quant_post.py", tmp_path)
    assert code != 0
    assert "at the comparator" in error


def test_missing_decision_fails(tmp_path):
    write_log(tmp_path, drop="decision_ns_9")
    code, _, error = run_post("quant_post.py", tmp_path)
    assert code != 0
    assert "decision_ns_9" in error


def test_garbled_threshold_fails(tmp_path):
    write_log(tmp_path)
    text = (tmp_path / "run.log").read_text().replace("th_mid_mv = 2.333", "th_mid_mv = nan(ind)")
    (tmp_path / "run.log").write_text(text)
    code, _, _ = run_post("quant_post.py", tmp_path)
    assert code != 0


def test_missing_log_fails(tmp_path):
    code, _, _ = run_post("quant_post.py", tmp_path)
    assert code != 0
