import os
import subprocess
import sys

import pytest

from nonfire import ROOT, corners
from nonfire.lif import silicon_rs

KIT = f"{os.environ.get('PDK_ROOT', '')}/sky130A/libs.tech/combined/continuous"


def header(tmp_path, sheet="nom", extra=""):
    path = tmp_path / "header.spice"
    path.write_text(f"* test header\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
                    f".include {KIT}/parameters_res_{sheet}.spice\n{extra}")
    return path


# THE FACTOR AGAINST THE HAND
# tc1 = -1.47e-3 - 5e-7 x sheet and tc2 = 2.7e-6 from 25 C, worked by hand:
# high sheet 2300, -40 C: tc1 = -2.62e-3, 1 + 2.62e-3 x 65 + 2.7e-6 x 4225 = 1.1817075
# low sheet 1700, 85 C:   tc1 = -2.32e-3, 1 - 2.32e-3 x 60 + 2.7e-6 x 3600 = 0.87052
# nominal 2000, 27 C:     tc1 = -2.47e-3, 1 - 2.47e-3 x 2 + 2.7e-6 x 4 = 0.9950708
@pytest.mark.parametrize("sheet, temp, hand", [("high", -40, 1.1817075), ("low", 85, 0.87052),
                                               ("nom", 27, 0.9950708)])
def test_factor_against_the_hand(tmp_path, sheet, temp, hand):
    factor, _ = silicon_rs.factor_for(header(tmp_path, sheet), temp)
    assert factor == pytest.approx(hand, rel=1e-6)


def test_sheet_follows_the_header(tmp_path):
    assert silicon_rs.header_sheet(header(tmp_path, "low")) == 1700.0
    assert silicon_rs.header_sheet(header(tmp_path, "high")) == 2300.0
    half = tmp_path / "half"
    half.mkdir()
    text = header(tmp_path, "high").read_text().replace("corner_factor=1", "corner_factor=0.5")
    (half / "header.spice").write_text(text)
    assert silicon_rs.header_sheet(half / "header.spice") == 2150.0


@pytest.mark.parametrize("text, said", [
    ("* no sheet\n.param corner_factor=1\n", "0 xhigh_po parameter files"),
    (f".param corner_factor=1\n.include {KIT}/parameters_res_low.spice\n.include {KIT}/parameters_res_high.spice\n",
     "2 xhigh_po parameter files"),
    (f".include {KIT}/parameters_res_low.spice\n", "no corner_factor"),
    (f".param corner_factor=one\n.include {KIT}/parameters_res_low.spice\n", "not a number"),
    (f".param MC_PR_SWITCH=1 corner_factor=1\n.include {KIT}/parameters_res_low.spice\n", "per sample"),
    (".param corner_factor=1\n.include /nowhere/parameters_res_low.spice\n", "not in the kit"),
])
def test_header_that_gives_no_sheet_fails(tmp_path, text, said):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(silicon_rs.SiliconError, match=said):
        silicon_rs.header_sheet(path)


def test_missing_header_fails(tmp_path):
    with pytest.raises(silicon_rs.SiliconError, match="missing"):
        silicon_rs.header_sheet(tmp_path / "none.spice")


# THE NETLIST
NETLIST = """* two strips and a transistor
.subckt lif vmem out ibias vdd vss
X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=56.5
X1 b vss vss sky130_fd_pr__res_xhigh_po_0p35
+ l=40
X2 out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends lif
"""


def test_every_length_scales_and_nothing_else():
    text, found = silicon_rs.scale_netlist(NETLIST, 0.5)
    assert found == [("sky130_fd_pr__res_xhigh_po_0p35", 56.5, 28.25), ("sky130_fd_pr__res_xhigh_po_0p35", 40.0, 20.0)]
    assert "X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=28.25" in text
    assert "X1 b vss vss sky130_fd_pr__res_xhigh_po_0p35 l=20" in text
    assert "X2 out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5" in text


@pytest.mark.parametrize("line, said", [
    ("X2 out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5", "no xhigh_po instance"),
    ("X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l={lseg}", "cannot be read"),
    ("X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=56.5u", "cannot be read"),
    ("X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=-3", "cannot be read"),
    ("X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35", "0 l= parameters"),
    ("X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=5 l=6", "2 l= parameters"),
])
def test_netlist_without_a_readable_length_fails(line, said):
    with pytest.raises(silicon_rs.SiliconError, match=said):
        silicon_rs.scale_netlist(f"* one line\n{line}\n", 0.87)


def test_factor_must_be_positive():
    with pytest.raises(silicon_rs.SiliconError, match="not positive"):
        silicon_rs.scale_netlist(NETLIST, 0.0)


def command(tmp_path, netlist_text, header_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    folder = tmp_path / "run"
    folder.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header_path), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, "-m", "nonfire.lif.silicon_rs"], cwd=ROOT, env=env, capture_output=True,
                            text=True, timeout=120)
    return result, folder


def test_bench_without_xhigh_po_fails_and_runs_nothing(tmp_path):
    result, folder = command(tmp_path, "* no strip\nX2 out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5\n",
                             header(tmp_path))
    assert result.returncode != 0
    assert "no xhigh_po instance" in result.stderr
    assert list(folder.iterdir()) == []


def test_bench_with_an_unread_length_fails_and_runs_nothing(tmp_path):
    result, folder = command(tmp_path, NETLIST.replace("l=56.5", "l=lseg"), header(tmp_path))
    assert result.returncode != 0
    assert "cannot be read" in result.stderr
    assert list(folder.iterdir()) == []


def test_bench_with_missing_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "nonfire.lif.silicon_rs"], cwd=ROOT, env=env, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert "environment is incomplete" in result.stderr


def test_corner_factor_scales_the_kit_sheet():
    assert corners.sheet_of(corners.kit_file("parameters_res_low.spice"), 0.0) == 2000.0
    assert corners.sheet_of(corners.kit_file("parameters_res_low.spice")) == 1700.0
