# ----------------------------------------------------------------------------
# test_merge_fingers.py     Parallel fingers merged into one transistor
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

FLOW = os.path.join(os.path.dirname(__file__), "..", "flow")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, FLOW)

from merge_fingers import NetlistError, merge, number  # noqa: E402


def read_case():
    with open(os.path.join(CASES, "fingers.spice")) as handle:
        return handle.readlines()


def transistors(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def test_fingers_of_one_device_become_one_with_their_count():
    lines, fingers, devices = merge(read_case())
    assert (fingers, devices) == (4, 2)
    wide, narrow = transistors(lines)
    assert wide[1:6] == ["out", "in", "tail", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert "w=8" in wide and "m=3" in wide
    assert narrow[1:5] == ["out", "in", "tail", "vdd"] and "w=4" in narrow and "m=1" in narrow


def test_junctions_of_swapped_fingers_follow_their_nets():
    lines, _, _ = merge(read_case())
    wide = dict(field.split("=") for field in transistors(lines)[0][6:])
    # drain areas of the three fingers on net out: 1.16, 1.16 (swapped) and 1.16
    assert float(wide["ad"]) == pytest.approx(1.16, rel=1e-5)
    assert float(wide["as"]) == pytest.approx((2.32 + 2.32 + 1.16) / 3, rel=1e-5)
    assert float(wide["ps"]) == pytest.approx((16.58 + 16.58 + 8.29) / 3, rel=1e-5)


def test_other_elements_are_kept_in_order():
    lines, _, _ = merge(read_case())
    others = [line.split()[0] for line in lines if line.strip() and not line.startswith(("XM", "*"))]
    assert others == [".subckt", "X4", "C0", "C1", ".ends"]


def test_numbers_with_scale_suffixes():
    assert number("1.40548k") == pytest.approx(1405.48)
    assert number("2meg") == pytest.approx(2e6)
    assert number("0.35f") == pytest.approx(0.35e-15)
    with pytest.raises(NetlistError):
        number("1.2x")


@pytest.mark.parametrize(
    "line, says",
    [
        ("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16\n", "no ps"),
        ("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 m=2\n", "already"),
        ("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=x\n", "unparsed number"),
        ("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad\n", "unparsed parameter"),
        ("C0 a b 1f\n", "no transistor"),
    ],
)
def test_garbled_netlists_fail(line, says):
    with pytest.raises(NetlistError, match=says):
        merge([".subckt x a b c d\n", line, ".ends\n"])


def test_script_fails_on_a_missing_file(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(FLOW, "merge_fingers.py"), str(tmp_path / "none.spice"),
         "--output", str(tmp_path / "out.spice")],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
