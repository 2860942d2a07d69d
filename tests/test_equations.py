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


# SPIKE INTERVAL
def flat(current, low=0.0, high=1.8):
    volts = np.linspace(low, high, 1001)
    return devices.Curve(volts, np.full_like(volts, current))


def test_discharge_with_constant_currents_is_the_plain_formula():
    # 200 fF x 0.25 V / (4 x 40 nA + 20 nA - 100 nA) = 625 ns
    curves = {"I_M3": flat(40e-9), "I_M1": flat(20e-9)}
    figure = eq.integral_value(eq.discharge_time, curves, C_m=200e-15, k=4, I_in=100e-9, VREST=0.75, VTH=1.0)
    assert figure == pytest.approx(625e-9, rel=1e-6)


def test_discharge_with_an_exponential_mirror_unit():
    # k I_M3 = a(v) = 4 x 30 nA exp((v - 0.75) / 50 mV); the integral of 1 / (a - I) is
    # (s / I) ln(1 - I / a), so 200 fF x 50 mV / 100 nA x (ln(1 - 1/9.80) - ln(1 - 1/1.2)) = 168.4 ns
    curves = {"I_M3": exponential(slope=0.05, at=0.75, current=30e-9, high=1.8), "I_M1": flat(0.0)}
    figure = eq.integral_value(eq.discharge_time, curves, C_m=200e-15, k=4, I_in=100e-9, VREST=0.75, VTH=0.855)
    ratio = 1.2 * np.exp(0.105 / 0.05)
    hand = 200e-15 * 0.05 / 100e-9 * (np.log(1 - 1 / ratio) - np.log(1 - 1 / 1.2))
    assert hand == pytest.approx(168.4e-9, rel=1e-3)
    assert figure == pytest.approx(hand, rel=0.01)


def test_discharge_that_stops_above_vrest_fails():
    # 4 x 20 nA + 10 nA at VREST is below the 100 nA input, so vmem never falls that far
    curves = {"I_M3": exponential(slope=0.05, at=0.75, current=20e-9, high=1.8), "I_M1": flat(10e-9)}
    with pytest.raises(devices.DeviceError, match="non-positive"):
        eq.integral_value(eq.discharge_time, curves, C_m=200e-15, k=4, I_in=100e-9, VREST=0.75, VTH=1.0)


@pytest.mark.parametrize("drop", ["I_in", "I_M1"])
def test_discharge_without_an_input_fails(drop):
    curves = {"I_M3": flat(40e-9), "I_M1": flat(20e-9)}
    values = dict(C_m=200e-15, k=4, I_in=100e-9, VREST=0.75, VTH=1.0)
    curves.pop(drop, None)
    values.pop(drop, None)
    with pytest.raises(devices.DeviceError, match=f"lacks.*{drop}"):
        eq.integral_value(eq.discharge_time, curves, **values)


def hold(m4, start=0.6, vg_trig=0.4, k=4):
    return eq.integral_value(eq.hold_time.subs(eq.VG4(eq.I_in), start), {"I_M4": m4},
                             C_ng=30e-15, rS=10e6, k=k, VG_trig=vg_trig)


def test_hold_without_the_feed_is_the_logarithm():
    # 10 Mohm x 30 fF x ln(0.6 / 0.4) = 121.6 ns, not one rS C_ng (300 ns)
    assert hold(flat(0.0)) == pytest.approx(121.6e-9, rel=1e-3)
    free = eq.hold_time.subs(eq.I_m4(eq.v), 0).doit()
    logarithm = eq.rS * eq.C_ng * sp.log(eq.VG4(eq.I_in) / eq.VG_trig)
    assert sp.simplify(sp.expand_log(free - logarithm, force=True)) == 0


def test_feed_from_m2_lengthens_the_hold():
    # M4 = 10 nA exp((ng - 0.4) / 40 mV): at 0.6 V the feed I_M4 / k is 371 nA against 60 nA in rS
    assert hold(exponential(), start=0.5) > hold(flat(0.0), start=0.5) * 1.2


def test_hold_that_never_reaches_the_fold_fails():
    with pytest.raises(devices.DeviceError, match="non-positive"):
        hold(exponential(), start=0.6)


def test_input_below_the_fold_has_no_hold():
    # VG4(I_in) below VG_trig: M4 already sits under the fold at VREST
    with pytest.raises(devices.DeviceError, match="not rising"):
        hold(flat(0.0), start=0.35)


def test_interval_is_the_sum_of_ramp_discharge_and_hold():
    assert eq.interval == eq.ramp_time + eq.discharge_time + eq.hold_time


def test_interval_value_reads_each_term_from_its_devices():
    # the stage leaks 40 nA x vmem / 1.2 V below a fold at 1.2 V; M4 is 10 nA at 0.4 V with 40 mV per e
    current = np.linspace(0, 1e-6, 1001)
    vmem = np.where(current <= 40e-9, current / 40e-9 * 1.2, 1.2 - (current - 40e-9) * 1e5)
    zeros = np.zeros_like(current)
    found = devices.Devices(corner="tt", k=4, rs_ohm=10e6, c_ng=30e-15, c_vmem=200e-15, c_gates=4e-15,
                            c_ndet=15e-15, vdd=1.8, m4=exponential(high=1.8), m5=exponential(high=1.8),
                            m1=flat(20e-9), m3=flat(40e-9), mn1=flat(1e-9), mp1=flat(1e-9),
                            stage=devices.StageSweep(current, vmem, zeros, zeros, zeros, zeros))
    total, terms = eq.interval_value(found, 100e-9, vth=1.0, vrest=0.75)
    # ramp: 200 fF x 30 Mohm x ln(75 / 66.7) = 706.7 ns; discharge as the plain formula, 625 ns
    assert terms["ramp"] == pytest.approx(706.7e-9, rel=0.01)
    assert terms["discharge"] == pytest.approx(625e-9, rel=1e-3)
    # hold from VG4(100 nA) = 0.4921 V down to VG_trig at the fold k nUT / rS = 16 nA, 0.4188 V
    grid = np.linspace(0.4 + 0.04 * np.log(1.6), 0.4 + 0.04 * np.log(10), 100001)
    rate = 30e-15 / (grid / 10e6 - 10e-9 * np.exp((grid - 0.4) / 0.04) / 4)
    assert terms["hold"] == pytest.approx(np.sum(0.5 * (rate[1:] + rate[:-1]) * np.diff(grid)), rel=1e-3)
    assert total == pytest.approx(sum(terms.values()))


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
        "m3.txt": ("v-sweep i(vs3)", volts, 1),
        "mn1.txt": ("v-sweep i(vdn)", volts, 1),
        "mp1.txt": ("v-sweep i(vdp)", volts[::-1], 1),
    }
    for name, (heading, axis, columns) in tables.items():
        if name == drop:
            continue
        level = -2e-9 if name == "m3.txt" else 1e-9
        rows = [" ".join(f"{value:.6e}" for value in [x] + [level] * columns) for x in axis]
        if name == garble:
            rows[10] = rows[10].replace("e", "q", 1)
        (folder / name).write_text(heading + "\n" + "\n".join(rows) + "\n")


STDOUT = "rs_ohm = 1e7\nc_ng_f = 3e-14\nc_vmem_f = 2.2e-13\nc_gates_f = 4e-15\nc_ndet_f = 1.5e-14\n"


def test_deck_output_reads(tmp_path):
    write_tables(tmp_path)
    found = devices.read(tmp_path, STDOUT, "tt", 1.8, 4)
    assert found.rs_ohm == 1e7 and found.c_ndet == 1.5e-14
    assert found.mp1.volts[0] == pytest.approx(0.0)
    # the source of the M3 unit delivers its current, so ngspice prints it negative
    assert found.m3.amps[5] == pytest.approx(2e-9) and found.k == 4


@pytest.mark.parametrize("name", ["stage.txt", "m4.txt", "m1.txt", "m3.txt", "mn1.txt", "mp1.txt"])
def test_missing_table_fails(tmp_path, name):
    write_tables(tmp_path, drop=name)
    with pytest.raises(devices.DeviceError, match="not found"):
        devices.read(tmp_path, STDOUT, "tt", 1.8, 4)


def test_garbled_table_fails(tmp_path):
    write_tables(tmp_path, garble="m1.txt")
    with pytest.raises(devices.DeviceError, match="unparsed"):
        devices.read(tmp_path, STDOUT, "tt", 1.8, 4)


@pytest.mark.parametrize("name", ["rs_ohm", "c_ng_f", "c_vmem_f", "c_gates_f", "c_ndet_f"])
def test_missing_printed_figure_fails(tmp_path, name):
    write_tables(tmp_path)
    stdout = "\n".join(line for line in STDOUT.splitlines() if not line.startswith(name + " "))
    with pytest.raises(devices.DeviceError, match=name):
        devices.read(tmp_path, stdout, "tt", 1.8, 4)


def test_negative_capacitance_fails(tmp_path):
    write_tables(tmp_path)
    with pytest.raises(devices.DeviceError, match="not positive"):
        devices.read(tmp_path, STDOUT.replace("c_ng_f = 3e-14", "c_ng_f = -3e-14"), "tt", 1.8, 4)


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
