import subprocess
import sys
from types import SimpleNamespace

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
def ramp(vdd=1.8, switch=1.0, back=0.8, step=0.0005):
    """vmem up to vdd and back in steps of 0.5 mV; IA latches above switch on the way up and lets go below back."""
    up = np.round(np.arange(0.0, vdd + step / 2, step), 6)
    volts = np.concatenate([up, up[-2::-1]])
    latched = np.concatenate([up >= switch, up[-2::-1] > back])
    return volts, np.where(latched, 5e-6, 10e-9 * (1 + volts))


def test_ramp_splits_into_sweeps_on_the_grid():
    up, down = ndr.split_ramp(*ramp(), 1.8, 0.005)
    assert up.rising and not down.rising
    assert up.volts.size == down.volts.size == 361
    assert up.volts[-1] == down.volts[0] == 1.8
    row = ndr.classify(up, down, 0.25)
    assert row["verdict"] == "switches"
    assert row["switch_v"] == pytest.approx(0.995)
    assert row["return_v"] == pytest.approx(0.805)


def test_ramp_to_another_supply():
    up, down = ndr.split_ramp(*ramp(vdd=1.62), 1.62, 0.005)
    assert up.volts[-1] == pytest.approx(1.62) and down.volts[-1] == 0.0


def test_ramp_held_on_its_branch_gives_no_return():
    volts, _ = ramp()
    up, down = ndr.split_ramp(volts, np.where(volts >= 0.9, 5e-6, 10e-9), 1.8, 0.005)
    # the down half is the same curve here, so no return lies below the jump
    assert ndr.classify(up, down, 0.25)["verdict"] == "no switching"


@pytest.mark.parametrize("edit, message", [
    (lambda v, a: (v[: v.size // 2], a[: a.size // 2]), "not 0 to 1.8 V and back"),
    (lambda v, a: (v * 0.99, a), "not 0 to 1.8 V and back"),
    (lambda v, a: (v + 0.01, a), "not 0 to 1.8 V and back"),
    (lambda v, a: (np.concatenate([v[:100], v[99:]]), np.concatenate([a[:100], a[99:]])), "without turning"),
    (lambda v, a: (np.concatenate([v[:100], [v[98]], v[100:]]), np.concatenate([a[:100], [a[98]], a[100:]])),
     "without turning"),
])
def test_garbled_ramp_fails(edit, message):
    with pytest.raises(ndr.NdrError, match=message):
        ndr.split_ramp(*edit(*ramp()), 1.8, 0.005)


@pytest.mark.parametrize("offset, passes", [(0.4e-4, True), (0.6e-4, False), (-0.4e-4, True), (-0.6e-4, False)])
def test_ramp_top_within_a_hundredth_of_a_step(offset, passes):
    # the top of the ramp must lie within step / 100 (50 uV) of vdd, on either side
    volts, amps = ramp()
    top = int(np.argmax(volts))
    volts = volts.copy()
    volts[top] += offset
    if passes:
        ndr.split_ramp(volts, amps, 1.8, 0.005)
    else:
        with pytest.raises(ndr.NdrError, match="not 0 to 1.8 V and back"):
            ndr.split_ramp(volts, amps, 1.8, 0.005)


@pytest.mark.parametrize("end", [0, -1])
@pytest.mark.parametrize("offset, passes", [(0.4e-4, True), (0.6e-4, False)])
def test_ramp_ends_within_a_hundredth_of_a_step_of_zero(end, offset, passes):
    volts, amps = ramp()
    volts = volts.copy()
    volts[end] = offset
    if passes:
        ndr.split_ramp(volts, amps, 1.8, 0.005)
    else:
        with pytest.raises(ndr.NdrError, match="not 0 to 1.8 V and back"):
            ndr.split_ramp(volts, amps, 1.8, 0.005)


def write_ramp(folder, volts, amps, index=1, last=None):
    lines = ["time v(vmem) i(va)"] + [f"{n * 1e-5:.6e} {v:.6e} {-a:.6e}" for n, (v, a) in enumerate(zip(volts, amps))]
    if last is not None:
        lines[-1] = last
    (folder / f"ramp_{index}.txt").write_text("\n".join(lines) + "\n")


def test_ramp_file_read_into_sweeps(tmp_path):
    write_ramp(tmp_path, *ramp())
    ((up, down),) = ndr.read_sweeps(tmp_path, 1, 1.8, 0.005)
    # IA is the current out of the source into vmem, minus i(va)
    assert up.amps[0] == pytest.approx(10e-9) and up.amps[-1] == pytest.approx(5e-6)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(ndr.NdrError, match="not found"):
        ndr.read_sweeps(tmp_path, 1, 1.8, 0.005)


def test_second_ramp_missing_fails(tmp_path):
    write_ramp(tmp_path, *ramp())
    with pytest.raises(ndr.NdrError, match="ramp_2.txt: waveform file not found"):
        ndr.read_sweeps(tmp_path, 2, 1.8, 0.005)


def test_garbled_sweep_file_fails(tmp_path):
    write_ramp(tmp_path, *ramp(), last="0.5 0.0 -1x-9")
    with pytest.raises(ndr.NdrError, match="unparsed"):
        ndr.read_sweeps(tmp_path, 1, 1.8, 0.005)


def test_ramp_file_of_another_supply_fails(tmp_path):
    write_ramp(tmp_path, *ramp())
    with pytest.raises(ndr.NdrError, match="not 0 to 1.98 V and back"):
        ndr.read_sweeps(tmp_path, 1, 1.98, 0.005)


# A DEVICE DECK GIVEN BY THE CALLER
def given_deck(monkeypatch, deck_rs, sweeps_rs=4.0e6):
    """characterise with its sweeps and hand figures stubbed, and a device deck whose rS is deck_rs."""
    monkeypatch.setattr(ndr, "run_sweeps", lambda *args: (sweeps_rs, [sweeps()]))
    monkeypatch.setattr(ndr.equations, "predict",
                        lambda devices, sizes: {"critical_vs_v": 0.4, "vg_trig_v": 0.5, "nut_mv": 30.0})
    monkeypatch.setattr(ndr.equations, "fold_vmem", lambda *args: 1.0)
    monkeypatch.setattr(ndr.devices_module, "run", lambda *args: pytest.fail("the given deck is run again"))
    return ndr.characterise({}, {"name": "tt"}, [0.25], "unused", devices=SimpleNamespace(rs_ohm=deck_rs))


@pytest.mark.parametrize("deck_rs", [4.0e6 * (1 + 0.9e-6), 4.0e6 * (1 - 0.9e-6)])
def test_given_deck_of_the_same_rs_is_used(monkeypatch, deck_rs):
    result = given_deck(monkeypatch, deck_rs)
    assert [row["verdict"] for row in result["rows"]] == ["switches"]
    assert result["rs_ohm"] == 4.0e6


@pytest.mark.parametrize("deck_rs", [4.0e6 * (1 + 1.1e-6), 4.0e6 * (1 - 1.1e-6), 3.2e6])
def test_given_deck_of_another_rs_fails(monkeypatch, deck_rs):
    with pytest.raises(ndr.NdrError, match="device deck given"):
        given_deck(monkeypatch, deck_rs)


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
