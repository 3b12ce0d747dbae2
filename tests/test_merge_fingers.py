# ----------------------------------------------------------------------------
# test_merge_fingers.py     Merged fingers and grounded small couplings
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

FLOW = os.path.join(os.path.dirname(__file__), "..", "flow")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, FLOW)

from merge_fingers import NetlistError, drop_shorted, ground_couplings, merge, number  # noqa: E402


def read_case(name="fingers.spice"):
    with open(os.path.join(CASES, name)) as handle:
        return handle.readlines()


def transistors(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def test_fingers_of_one_device_become_one_with_their_count():
    lines, fingers, devices = merge(read_case())
    assert (fingers, devices) == (4, 2)
    wide, narrow = transistors(lines)
    assert wide[1:6] == ["out", "in", "tail", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert "w=8" in wide and "m=3" in wide and "mult=3" in wide
    assert narrow[1:5] == ["out", "in", "tail", "vdd"] and "w=4" in narrow and "m=1" in narrow and "mult=1" in narrow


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


def test_devices_shorted_on_one_net_are_left_out():
    lines, dropped = drop_shorted(read_case("shorted.spice"))
    assert dropped == ["X1", "X2", "X4", "X6", "C0"]
    kept = [line.split()[0] for line in lines if line.strip() and not line.startswith("*")]
    # X3 has three terminals on vdd and its drain on tail, so it stays
    assert kept == [".subckt", "X0", "X3", "X5", "X7", "C1", ".ends"]


def test_a_mosfet_element_counts_all_four_terminals():
    lines = [".subckt x a b\n", "M1 a a b b nmos w=1 l=1\n", "M2 b b b b nmos w=1 l=1\n", ".ends\n"]
    kept, dropped = drop_shorted(lines)
    assert dropped == ["M2"] and kept[1].startswith("M1")


def test_a_netlist_without_shorted_devices_is_unchanged():
    lines = read_case()
    assert drop_shorted(lines) == (lines, [])


@pytest.mark.parametrize("line", ["X9 sky130_fd_pr__nfet_01v8 w=1 l=1\n", "C9 a 1f\n"])
def test_devices_without_nets_fail(line):
    with pytest.raises(NetlistError, match="no nets"):
        drop_shorted([".subckt x a\n", line, ".ends\n"])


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
        ("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16 mult=2\n", "already"),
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


# ----------------------------------------------------------------------------
# Couplings moved to ground
# ----------------------------------------------------------------------------

def capacitors(lines):
    return [line.split() for line in lines if line.strip() and line[0] in "cC"]


def totals(lines):
    total = {}
    for _, first, second, value in capacitors(lines):
        for net in (first, second):
            total[net] = total.get(net, 0.0) + number(value)
    return total


def reduced(minimum=1e-15):
    lines, _, _ = merge(read_case("couplings.spice"))
    return ground_couplings(lines, minimum)


def test_fingers_carry_their_count_as_mult():
    (device,) = transistors(reduced()[0])
    assert device[1:5] == ["out", "in", "tail", "vss"]
    assert device[-2:] == ["m=2", "mult=2"]


def test_small_couplings_go_to_ground_at_both_nets():
    lines, moved, kept = reduced()
    assert (moved, kept) == (2, 2)
    grounded = {first: number(value) for _, first, second, value in capacitors(lines) if second == "vss"}
    # out: 2f + C2; in: 3f + 0.5f + C2 + C3; tail: C3 alone
    assert grounded["out"] == pytest.approx(2.4e-15, rel=1e-9)
    assert grounded["in"] == pytest.approx(4.899999e-15, rel=1e-9)
    assert grounded["tail"] == pytest.approx(0.999999e-15, rel=1e-9)
    assert grounded["vdd"] == pytest.approx(50e-15)


def test_every_net_keeps_its_total():
    before = totals(read_case("couplings.spice"))
    after = totals(reduced()[0])
    for net in ("out", "in", "tail", "vdd"):
        assert after[net] == pytest.approx(before[net], rel=1e-9)
    assert after["out"] == pytest.approx(5.9e-15, rel=1e-9)
    assert after["vss"] == pytest.approx(before["vss"] + 2 * (0.4e-15 + 0.999999e-15), rel=1e-9)


def test_couplings_of_1f_and_over_and_supply_capacitors_stay():
    kept = [fields for fields in capacitors(reduced()[0]) if "vss" not in fields[1:3]]
    assert sorted(" ".join(fields) for fields in kept) == ["C4 out tail 1f", "C5 tail vdd 0.2f", "C7 in out 2.5e-15"]


def test_one_ground_capacitor_a_net():
    nets = [fields[1] for fields in capacitors(reduced()[0]) if fields[2] == "vss"]
    assert sorted(nets) == ["in", "out", "tail", "vdd"]


@pytest.mark.parametrize(
    "minimum, moved",
    [(0, []), (0.4e-15, []), (0.41e-15, ["C2"]), (1e-15, ["C2", "C3"]), (1.001e-15, ["C2", "C3", "C4"])],
)
def test_threshold_edge(minimum, moved):
    lines, count, kept = reduced(minimum)
    names = [fields[0] for fields in capacitors(lines)]
    assert [name for name in ("C2", "C3", "C4", "C7") if name not in names] == moved
    assert (count, kept) == (len(moved), 4 - len(moved))


@pytest.mark.parametrize(
    "lines, says",
    [
        ([".subckt x a b vss\n", "C0 a b\n", ".ends\n"], "2 fields, 3 expected"),
        ([".subckt x a b vss\n", "C0 a b 0.5x\n", ".ends\n"], "unparsed number"),
        ([".subckt x a b gnd\n", "C0 a b 0.5f\n", ".ends\n"], "no ground net vss"),
        (["C0 a b 0.5f\n"], "0 subcircuits"),
        ([".subckt x a vss\n", ".ends\n", ".subckt y a vss\n", ".ends\n"], "2 subcircuits"),
        ([".subckt x a b vss\n", "Cg0 a vss 1f\n", "C1 a b 0.5f\n", ".ends\n"], "taken"),
    ],
)
def test_garbled_capacitors_fail(lines, says):
    with pytest.raises(NetlistError, match=says):
        ground_couplings(lines)


def test_script_writes_the_reduced_netlist(tmp_path):
    output = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, os.path.join(FLOW, "merge_fingers.py"), os.path.join(CASES, "couplings.spice"),
         "--output", str(output)],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "2 fingers as 1 transistors" in result.stdout
    assert "2 couplings under 1f moved to vss, 2 kept" in result.stdout
    assert totals(output.read_text().splitlines(True))["tail"] == pytest.approx(2.199999e-15, rel=1e-9)


def test_script_fails_on_a_garbled_threshold(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(FLOW, "merge_fingers.py"), os.path.join(CASES, "couplings.spice"),
         "--output", str(tmp_path / "out.spice"), "--min-coupling", "1ff"],
        capture_output=True, text=True,
    )
    assert result.returncode != 0 and "unparsed number" in result.stderr
    assert not (tmp_path / "out.spice").exists()
