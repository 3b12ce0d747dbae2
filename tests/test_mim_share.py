# ----------------------------------------------------------------------------
# test_mim_share.py     Real share of MIM plate-pair parasitics
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

FLOW = os.path.join(os.path.dirname(__file__), "..", "flow")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, FLOW)

from mim_share import NetlistError, double_count, failures, model_value, read_netlist, shares  # noqa: E402


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.readlines()


def rows_of(name):
    return {(row["top"], row["bottom"]): row for row in shares(*read_netlist(read_case(name)))}


def run_script(path):
    return subprocess.run([sys.executable, os.path.join(FLOW, "mim_share.py"), path],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Unit values
# ----------------------------------------------------------------------------

def test_kit_model_of_the_c1_units():
    assert model_value(10.66, 10.66) == pytest.approx(234.2891, abs=1e-4)
    assert model_value(10.44, 10.44) == pytest.approx(224.8598, abs=1e-4)
    assert model_value(31, 31) == pytest.approx(1942.442, abs=1e-3)


def test_double_count_of_a_lone_unit():
    # lone 10.66 um unit without its contact strip, with and without capm
    assert double_count(10.66, 10.66) == pytest.approx(10.2546, abs=1e-4)


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["mim_share_pass.spice", "mim_share_pass_reversed.spice"])
def test_known_answer_in_either_order(name):
    rows = rows_of(name)
    assert sorted(rows) == [("vgn", "outp"), ("vgp", "outn")]

    wide, narrow = rows[("vgp", "outn")], rows[("vgn", "outp")]
    assert wide["units"] == 2 and narrow["units"] == 1
    assert wide["model"] == pytest.approx(2 * 234.28905, rel=1e-6)
    assert wide["extracted"] == pytest.approx(22.009356, rel=1e-6)
    assert wide["real"] == pytest.approx(1.5, abs=1e-5)
    assert wide["share"] == pytest.approx(100 * 1.5 / 468.5781, rel=1e-5)
    assert narrow["real"] == pytest.approx(1.5, abs=1e-5)
    assert narrow["share"] == pytest.approx(100 * 1.5 / 224.85985, rel=1e-5)
    assert not failures(rows.values())

    result = run_script(os.path.join(CASES, name))
    assert result.returncode == 0, result.stderr
    assert "worst real share 0.667 % (vgn/outp)" in result.stdout
    assert "not checked: 1 on vss" in result.stdout


def test_pair_over_one_percent_fails():
    rows = rows_of("mim_share_over.spice")
    assert rows[("vgn", "outp")]["share"] == pytest.approx(100 * 2.5 / 224.85985, rel=1e-5)
    (reason,) = failures(rows.values())
    assert reason.startswith("vgn/outp: real share 1.112 %")

    result = run_script(os.path.join(CASES, "mim_share_over.spice"))
    assert result.returncode == 1
    assert "FAIL vgn/outp" in result.stderr


def test_coupling_short_of_the_double_count_fails():
    lines = [line.replace("22.009356f", "10f") for line in read_case("mim_share_over.spice")]
    reasons = failures(shares(*read_netlist(lines)))
    assert any("vgp/outn: extracted 10.00 fF falls short" in reason for reason in reasons)


def test_units_wired_either_way_share_one_coupling():
    lines = [
        "X1 vgp outn sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66\n",
        "X2 outn vgp sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66\n",
        "C0 vgp outn 21.509356f\n",
    ]
    (row,) = shares(*read_netlist(lines))
    assert row["units"] == 2 and row["real"] == pytest.approx(1.0, abs=1e-5)


# ----------------------------------------------------------------------------
# Netlists that must fail
# ----------------------------------------------------------------------------

def test_no_mim_fails():
    with pytest.raises(NetlistError, match="no sky130_fd_pr__cap_mim_m3_1"):
        read_netlist(read_case("mim_share_nomim.spice"))
    result = run_script(os.path.join(CASES, "mim_share_nomim.spice"))
    assert result.returncode == 1
    assert "no sky130_fd_pr__cap_mim_m3_1" in result.stderr


def test_garbled_value_fails():
    with pytest.raises(NetlistError, match="line 4: unparsed number '11.2.3f'"):
        read_netlist(read_case("mim_share_garbled.spice"))
    assert run_script(os.path.join(CASES, "mim_share_garbled.spice")).returncode == 1


@pytest.mark.parametrize(
    "line, says",
    [
        ("X1 vgp outn sky130_fd_pr__cap_mim_m3_1 l=10.66 w=10.66 m=2\n", "unexpected parameter"),
        ("X1 vgp outn sky130_fd_pr__cap_mim_m3_1 l=10.66\n", "w or l missing"),
        ("X1 vgp outn sky130_fd_pr__cap_mim_m3_2 l=10.66 w=10.66\n", "no rule"),
        ("C0 outn vgp\n", "2 fields"),
        ("+ w=10.66\n", "continuation"),
    ],
)
def test_unread_lines_fail(line, says):
    with pytest.raises(NetlistError, match=says):
        read_netlist(["X0 vgn outp sky130_fd_pr__cap_mim_m3_1 l=10.44 w=10.44\n", line])


def test_missing_file_fails(tmp_path):
    result = run_script(str(tmp_path / "none.spice"))
    assert result.returncode == 1
    assert "none.spice" in result.stderr
    assert result.stdout == ""
