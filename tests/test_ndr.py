import subprocess
import sys

import numpy as np
import pytest

from nonfire import ROOT
from nonfire.lif import ndr


# VS RANGE
def test_range_of_the_issue():
    points = ndr.parse_range("0.15:0.35:0.01")
    assert len(points) == 21 and points[0] == 0.15 and points[-1] == 0.35


def test_single_value():
    assert ndr.parse_range("0.2") == [0.2]


def test_most_points_just_inside_and_past():
    assert len(ndr.parse_range("0:1:0.01")) == ndr.MOST_POINTS
    with pytest.raises(ndr.NdrError, match="at most"):
        ndr.parse_range("0:1.01:0.01")


@pytest.mark.parametrize("text", ["", ":", "a:b:c", "0.1:0.2", "0.1:0.2:0.01:1", "0.3:0.1:0.01",
                                  "0.1:0.2:0", "0.1:0.2:-0.01", "-0.1:0.2:0.1", "nan:1:0.1", "0.1:inf:0.1"])
def test_garbled_range_fails(text):
    with pytest.raises(ndr.NdrError, match="--vs"):
        ndr.parse_range(text)


# SYNTHETIC CURVES
VOLTS = np.round(np.arange(0.0, 1.8001, 0.01), 4)


def sweeps(switch=1.0, back=0.8, low=10e-9, high=5e-6):
    """An up sweep that jumps after vmem = switch and a down sweep that drops after vmem = back."""
    up_amps = np.where(VOLTS <= switch + 1e-9, low, high)
    down_volts = VOLTS[::-1]
    down_amps = np.where(down_volts >= back - 1e-9, high, low)
    return ndr.Sweep(VOLTS, up_amps), ndr.Sweep(down_volts, down_amps)


def test_monotonic_curve_does_not_switch():
    amps = 1e-12 * np.exp(VOLTS / 0.05)
    up, down = ndr.Sweep(VOLTS, amps), ndr.Sweep(VOLTS[::-1], amps[::-1])
    assert ndr.classify(up, down, 0.2)["verdict"] == "no switching"


def test_jump_with_a_lower_return_switches():
    row = ndr.classify(*sweeps(), 0.2)
    assert row["verdict"] == "switches"
    assert row["switch_v"] == pytest.approx(1.0)
    assert row["return_v"] == pytest.approx(0.8)
    assert row["ia_before"] == pytest.approx(10e-9) and row["ia_after"] == pytest.approx(5e-6)


def test_either_order_of_the_two_sweeps():
    up, down = sweeps()
    assert ndr.classify(up, down, 0.2) == ndr.classify(down, up, 0.2)


def test_return_at_the_switching_point_is_not_a_switch():
    row = ndr.classify(*sweeps(switch=1.0, back=1.01), 0.2)
    assert row["return_v"] > row["switch_v"]
    assert row["verdict"] == "no switching"


def test_jump_just_past_the_detection_limit():
    assert ndr.classify(*sweeps(low=10e-9, high=10e-9 * 4.01), 0.2)["verdict"] == "switches"
    assert ndr.classify(*sweeps(low=10e-9, high=10e-9 * 3.99), 0.2)["verdict"] == "no switching"


def test_picoampere_jump_stays_below_the_floor():
    assert ndr.classify(*sweeps(low=1e-12, high=3.9e-9), 0.2)["verdict"] == "no switching"
    assert ndr.classify(*sweeps(low=1e-12, high=4.1e-9), 0.2)["verdict"] == "switches"


def test_no_off_state_above_the_critical_vs():
    amps = 1e-12 * np.exp(VOLTS / 0.05)
    up, down = ndr.Sweep(VOLTS, amps), ndr.Sweep(VOLTS[::-1], amps[::-1])
    assert ndr.classify(up, down, 0.401, critical=0.4)["verdict"] == "no off state"
    assert ndr.classify(up, down, 0.399, critical=0.4)["verdict"] == "no switching"
    # a stage that still switches is reported as switching whatever the prediction
    assert ndr.classify(*sweeps(), 0.5, critical=0.4)["verdict"] == "switches"


def test_two_sweeps_the_same_way_fail():
    up, _ = sweeps()
    with pytest.raises(ndr.NdrError, match="one up sweep"):
        ndr.classify(up, up, 0.2)


@pytest.mark.parametrize("volts, amps", [
    ([0.0, 0.2, 0.1, 0.3], [1e-9] * 4),
    ([0.0, 0.1, 0.2], [1e-9, float("nan"), 1e-9]),
    ([0.0, 0.1, 0.2], [1e-9, 1e-9]),
    ([0.0, 0.1], [1e-9, 1e-9]),
])
def test_garbled_sweep_fails(volts, amps):
    with pytest.raises(ndr.NdrError):
        ndr.Sweep(volts, amps)


# SWITCHING VMEM AGAINST VS
def rows(values):
    return [{"vs": vs, "switch_v": switch, "verdict": "switches"} for vs, switch in values]


def test_falls_with_vs_in_either_row_order():
    falling = rows([(0.15, 1.02), (0.25, 0.975), (0.35, 0.90)])
    assert ndr.falls_with_vs(falling)
    assert ndr.falls_with_vs(falling[::-1])


def test_rising_switching_vmem_fails():
    assert not ndr.falls_with_vs(rows([(0.15, 0.90), (0.25, 0.975), (0.35, 1.02)]))
    assert not ndr.falls_with_vs(rows([(0.15, 1.0), (0.25, 0.9), (0.35, 0.95)]))


def test_one_switching_row_is_not_a_trend():
    assert not ndr.falls_with_vs(rows([(0.15, 1.0)]))


# TABLES FROM NGSPICE
def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(ndr.NdrError, match="not found"):
        ndr.read_sweeps(tmp_path, 1)


def test_garbled_sweep_file_fails(tmp_path):
    (tmp_path / "up_1.txt").write_text("v-sweep i(va)\n" + "\n".join(f"{v:.3f} -1e-9" for v in VOLTS))
    (tmp_path / "down_1.txt").write_text("v-sweep i(va)\n" + "\n".join(f"{v:.3f} -1x-9" for v in VOLTS[::-1]))
    with pytest.raises(ndr.NdrError, match="unparsed"):
        ndr.read_sweeps(tmp_path, 1)


def test_down_sweep_written_upwards_fails(tmp_path):
    (tmp_path / "up_1.txt").write_text("v-sweep i(va)\n" + "\n".join(f"{v:.3f} -1e-9" for v in VOLTS))
    (tmp_path / "down_1.txt").write_text("v-sweep i(va)\n" + "\n".join(f"{v:.3f} -1e-9" for v in VOLTS))
    with pytest.raises(ndr.NdrError, match="does not decrease"):
        ndr.read_sweeps(tmp_path, 1)


# COMMAND LINE
def nonfire(*args):
    return subprocess.run([sys.executable, "-m", "nonfire.cli", *args], capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("args, message", [
    (["--block", "nokit", "--vs", "0.15:0.35:0.01"], "unknown block"),
    (["--block", "lif", "--vs", "0.15:0.35:0.01", "--corner", "nokit"], "unknown corner"),
    (["--block", "lif", "--vs", "0.35:0.15:0.01"], "--vs"),
    (["--block", "lif", "--vs", ""], "--vs"),
])
def test_command_refuses_bad_input_and_writes_nothing(tmp_path, args, message):
    result = nonfire("ndr", *args, "--out", str(tmp_path / "out"))
    assert result.returncode == 2
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())
