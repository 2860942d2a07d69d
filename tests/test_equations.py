import subprocess
import sys

import numpy as np
import pytest
import sympy as sp

from nonfire import ROOT
from nonfire.lif import devices, equations as eq


# SYMBOLIC FORMS
def test_fold_current_is_k_nut_over_rs():
    assert sp.simplify(eq.fold_current - eq.k * eq.nUT / eq.rS) == 0
    # hand: 3 x 40 mV / 10 Mohm = 12 nA
    assert eq.value(eq.fold_current, k=3, nUT=0.04, rS=10e6) == pytest.approx(12e-9)


def test_rheobase_counts_the_fold_current():
    # (0.43 + 3 x 0.04) / 10 Mohm + 1 nA = 56 nA
    assert eq.value(eq.rheobase, VG_trig=0.43, k=3, nUT=0.04, rS=10e6, I_leak=1e-9) == pytest.approx(56e-9)


def test_onset_equals_rheobase_without_m1_slope():
    values = dict(VG_trig=0.43, k=3, nUT=0.04, rS=10e6, I_leak=1e-9, C_ng=40e-15, C_m=200e-15)
    assert eq.value(eq.onset_current, g1=0, **values) == pytest.approx(eq.value(eq.rheobase, **values))
    # g1 rS C_ng / C1 = 0.4 puts the onset M4 current 1.4 times the fold current
    assert eq.value(eq.onset_gain, g1=200e-9, **values) == pytest.approx(1.4)
    assert eq.value(eq.onset_current, g1=200e-9, **values) > eq.value(eq.rheobase, **values)


def test_critical_vs():
    assert sp.simplify(eq.critical_vs - (eq.VG_trig - eq.nUT)) == 0


def test_ramp_with_constant_leak_is_the_plain_formula():
    plain = eq.C_m * (eq.VTH - eq.VREST) / (eq.I_in - eq.I_leak)
    ramp = eq.ramp_time.subs(eq.leak(eq.v), eq.I_leak).doit()
    assert sp.simplify(ramp - plain) == 0


def test_crowbar_energy_hand_value():
    # 1.8 V x 200 nA x 10 fF x 0.5 V / 200 nA = 9 fJ
    figure = eq.value(eq.crowbar_energy, vdd=1.8, I_starve=200e-9, C_ndet=10e-15, VTN=0.5, VTP=0.8, I_rise=200e-9)
    assert figure == pytest.approx(9e-15)


def test_i2_window_centre_is_the_geometric_mean():
    values = dict(I_det=12e-9, I_peak=12e-6)
    assert eq.value(eq.i2_centre, **values) == pytest.approx((12e-9 * 12e-6) ** 0.5)
    assert eq.value(eq.i2_low, **values) == pytest.approx(30e-9)
    assert eq.value(eq.i2_high, **values) == pytest.approx(4.8e-6)


def test_narrower_m4_raises_the_onset():
    values = dict(VG_trig=0.43, k=3, nUT=0.04, rS=10e6, I_leak=0, g1=300e-9, C_ng=40e-15, C_m=220e-15,
                  W0=2.0, L0=0.5, c_gate=4e-15)
    drawn = eq.value(eq.onset_at_m4, W4=2.0, L4=0.5, **values)
    narrow = eq.value(eq.onset_at_m4, W4=0.42, L4=0.5, **values)
    longer = eq.value(eq.onset_at_m4, W4=0.42, L4=5.0, **values)
    assert drawn == pytest.approx(eq.value(eq.onset_current, **{k: v for k, v in values.items()
                                                                  if k not in ("W0", "L0", "c_gate")}))
    assert drawn < narrow < longer


# TABULATED DEVICES
def exponential(slope=0.04, at=0.4, current=10e-9, low=0.0, high=1.0):
    volts = np.linspace(low, high, 1001)
    return devices.Curve(volts, current * np.exp((volts - at) / slope))


def test_curve_slope_factor_and_voltage():
    curve = exponential()
    assert curve.slope_factor(10e-9) == pytest.approx(0.04, rel=1e-3)
    assert curve.voltage_at(10e-9 * np.e) == pytest.approx(0.44, abs=1e-4)
    # a difference over 10 mV reads an exponential 0.26 percent high
    assert curve.conductance(0.4) == pytest.approx(10e-9 / 0.04, rel=5e-3)


def test_curve_refuses_currents_outside_its_sweep():
    curve = exponential()
    with pytest.raises(devices.DeviceError, match="outside"):
        curve.voltage_at(1.0)
    with pytest.raises(devices.DeviceError, match="outside"):
        curve.current_at(1.5)


def s_curve(fold_at=0.5, valley_at=0.8, tail=True):
    """vmem against input: up to a fold, down to a valley, then up again."""
    current = np.linspace(0, 1e-6, 1001)
    x = current / 1e-6
    vmem = np.where(x < fold_at, x / fold_at, 1 - 0.5 * (x - fold_at) / (valley_at - fold_at))
    if tail:
        vmem = np.where(x > valley_at, 0.5 + (x - valley_at), vmem)
    zeros = np.zeros_like(current)
    return devices.StageSweep(current, vmem, zeros, zeros, zeros, zeros)


def test_stage_sweep_fold_and_valley():
    sweep = s_curve()
    assert sweep.current[sweep.fold()] == pytest.approx(0.5e-6)
    assert sweep.current[sweep.valley()] == pytest.approx(0.8e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_fold_is_the_highest_of_two_bumps_either_order(order):
    current = np.linspace(0, 1e-6, 1001)
    bumps = np.array([0.9, 1.0][::order])
    vmem = np.where(current < 0.5e-6, bumps[0] * np.sin(np.pi * current / 0.5e-6),
                    bumps[1] * np.sin(np.pi * (current - 0.5e-6) / 0.5e-6)) + current * 0.1
    zeros = np.zeros_like(current)
    sweep = devices.StageSweep(current, vmem, zeros, zeros, zeros, zeros)
    expected = 0.75e-6 if order == 1 else 0.25e-6
    assert sweep.current[sweep.fold()] == pytest.approx(expected, abs=5e-9)


def test_monotonic_stage_has_no_fold():
    current = np.linspace(0, 1e-6, 101)
    zeros = np.zeros_like(current)
    with pytest.raises(devices.DeviceError, match="no fold"):
        devices.StageSweep(current, current * 1e6, zeros, zeros, zeros, zeros).fold()


def test_stage_sweep_that_ends_in_the_valley_fails():
    with pytest.raises(devices.DeviceError, match="holding point"):
        s_curve(tail=False).valley()


def test_hold_is_the_first_crossing_above_the_fold():
    # VG4 = 0.4 + 0.04 ln(I / 10 nA); rS / k = 10 Mohm / 3; the line crosses near 146 nA
    class Found:
        rs_ohm = 10e6
        m4 = exponential()
    hold = eq.hold_m4_current(Found, 3, 12e-9)
    assert 10e6 * hold / 3 == pytest.approx(0.4 + 0.04 * np.log(hold / 10e-9), abs=2e-3)
    assert 100e-9 < hold < 200e-9


def test_no_hold_inside_the_sweep_fails():
    class Found:
        rs_ohm = 1e3
        m4 = exponential(high=0.6)
    with pytest.raises(devices.DeviceError, match="no holding current"):
        eq.hold_m4_current(Found, 3, 12e-9)


# DECK OUTPUT
def write_tables(folder, drop=None, garble=None):
    volts = np.linspace(0, 1.8, 50)
    tables = {
        "stage.txt": ("i-sweep v(vmem) v(ng) i(vi4) i(vir) i(vi5)", np.linspace(0, 1e-6, 50), 5),
        "m4.txt": ("v-sweep i(vd4) i(vd5)", volts, 2),
        "m1.txt": ("v-sweep i(vd1)", volts, 1),
        "mn1.txt": ("v-sweep i(vdn)", volts, 1),
        "mp1.txt": ("v-sweep i(vdp)", volts[::-1], 1),
    }
    for name, (heading, axis, columns) in tables.items():
        if name == drop:
            continue
        rows = [" ".join(f"{value:.6e}" for value in [x] + [1e-9] * columns) for x in axis]
        if name == garble:
            rows[10] = rows[10].replace("e", "q", 1)
        (folder / name).write_text(heading + "\n" + "\n".join(rows) + "\n")


STDOUT = "rs_ohm = 1e7\nc_ng_f = 3e-14\nc_vmem_f = 2.2e-13\nc_gates_f = 4e-15\nc_ndet_f = 1.5e-14\n"


def test_deck_output_reads(tmp_path):
    write_tables(tmp_path)
    found = devices.read(tmp_path, STDOUT, "tt", 1.8)
    assert found.rs_ohm == 1e7 and found.c_ndet == 1.5e-14
    assert found.mp1.volts[0] == pytest.approx(0.0)


@pytest.mark.parametrize("name", ["stage.txt", "m4.txt", "m1.txt", "mn1.txt", "mp1.txt"])
def test_missing_table_fails(tmp_path, name):
    write_tables(tmp_path, drop=name)
    with pytest.raises(devices.DeviceError, match="not found"):
        devices.read(tmp_path, STDOUT, "tt", 1.8)


def test_garbled_table_fails(tmp_path):
    write_tables(tmp_path, garble="m1.txt")
    with pytest.raises(devices.DeviceError, match="unparsed"):
        devices.read(tmp_path, STDOUT, "tt", 1.8)


@pytest.mark.parametrize("name", ["rs_ohm", "c_ng_f", "c_vmem_f", "c_gates_f", "c_ndet_f"])
def test_missing_printed_figure_fails(tmp_path, name):
    write_tables(tmp_path)
    stdout = "\n".join(line for line in STDOUT.splitlines() if not line.startswith(name + " "))
    with pytest.raises(devices.DeviceError, match=name):
        devices.read(tmp_path, stdout, "tt", 1.8)


def test_negative_capacitance_fails(tmp_path):
    write_tables(tmp_path)
    with pytest.raises(devices.DeviceError, match="not positive"):
        devices.read(tmp_path, STDOUT.replace("c_ng_f = 3e-14", "c_ng_f = -3e-14"), "tt", 1.8)


# COMMAND LINE
@pytest.mark.parametrize("args, message", [
    (["equations", "nokit"], "unknown block"),
    (["equations", "lif", "--corner", "nokit"], "unknown corner"),
    (["threshold", "nokit"], "unknown block"),
    (["threshold", "lif", "--corner", "tt,nokit"], "unknown corner"),
])
def test_commands_refuse_unknown_names(tmp_path, args, message):
    result = subprocess.run([sys.executable, "-m", "nonfire.cli", *args, "--workdir", str(tmp_path / "work")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "work").exists()
