import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import sympy as sp

from nonfire import corners as corners_module, render, spice
from nonfire.lif import benches, devices as devices_module
from nonfire.lif.devices import DeviceError

# SYMBOLS
k, nUT, rS = sp.symbols("k nUT rS", positive=True)
VG_trig, I_leak, g1, C_ng, C_m = sp.symbols("VG_trig I_leak g1 C_ng C_m", positive=True)
I_D4, I_in, I_target, I_peak, VS = sp.symbols("I_D4 I_in I_target I_peak VS", positive=True)
I_det = sp.Symbol("I_det", positive=True)         # M5 at VG_trig, drain at vdd
VTH, VREST, v = sp.symbols("VTH VREST v", positive=True)
vdd, I_starve, I_rise, C_ndet, VTN, VTP = sp.symbols("vdd I_starve I_rise C_ndet VTN VTP", positive=True)
I_m1 = sp.Function("I_M1")
I_m3 = sp.Function("I_M3")                        # one mirror unit, gate and drain at vss
I_m4 = sp.Function("I_M4")
leak = sp.Function("I_stage")
VG4 = sp.Function("VG4")

WINDOW_FACTOR = 2.5         # I2 to each side of the detector window

# FIRING STAGE
loop_gain = I_D4 * rS / (k * nUT)                   # gm4 rS / k in weak inversion
fold_current = sp.solve(sp.Eq(loop_gain, 1), I_D4)[0]
rheobase = (VG_trig + k * nUT) / rS + I_leak

# the operating point stays stable past the fold until the loop gain reaches this
onset_gain = 1 + g1 * rS * C_ng / C_m
onset_current = (VG_trig + nUT * sp.log(onset_gain) + k * nUT * onset_gain) / rS + I_leak

# the high state holds while rS I_D4 / k keeps M4 at I_D4
hold_condition = sp.Eq(rS * I_D4 / k, VG4(I_D4))
hold_current = I_D4 + VG4(I_D4) / rS + I_leak

# M4 (and M5, drawn the same) at another W and L: VG_trig moves by -nUT ln of
# the W/L ratio, and the two gates add their area to ng
W4, L4, W0, L0, c_gate = sp.symbols("W4 L4 W0 L0 c_gate", positive=True)
m4_ratio = (W4 / L4) / (W0 / L0)
onset_at_m4 = onset_current.subs({VG_trig: VG_trig - nUT * sp.log(m4_ratio),
                                  C_ng: C_ng + 2 * c_gate * (W4 * L4 - W0 * L0)})
W_MIN = 0.42                # nfet_01v8

# DETECTOR
# M5 carries about the fold current before the fold; its drain at vdd adds a little
i2_low = WINDOW_FACTOR * I_det
i2_high = I_peak / WINDOW_FACTOR
i2_centre = sp.sqrt(I_det * I_peak)

# FIRST BUFFER STAGE
# ndet rises at I_rise across the window where both devices of the stage
# conduct, and the starve source caps the current through them.
crowbar_energy = vdd * I_starve * C_ndet * sp.Max(0, vdd - VTN - VTP) / I_rise

# NDR CHECK
# with rS returned to VS the stage switches where rS I_M1(vmem) = VG_trig - nUT - VS
switching_condition = sp.Eq(rS * I_m1(v), VG_trig - nUT - VS)
critical_vs = sp.solve(switching_condition.subs(I_m1(v), 0), VS)[0]

# SPIKE INTERVAL
# ramp: VREST to VTH against the stage's own leak; with a constant leak it is
# C (VTH - VREST) / (I_in - I_leak)
ramp_time = sp.Integral(C_m / (I_in - leak(v)), (v, VREST, VTH))
# discharge: VTH back to VREST. M4 is fully on and holds nd near vss, so each
# of the k M3 units is a diode to vss at Vsg = vmem, and M1 adds its own
# current. M2 is left out because ng sits close to vmem, which keeps M2 in
# triode for most of the discharge.
discharge_time = sp.Integral(C_m / (k * I_m3(v) + I_m1(v) - I_in), (v, VREST, VTH))
# hold: at VREST the stage takes the whole input, counted here through M4, and
# ng falls from VG4(I_in) to the fold (VG_trig) through rS against M2's feed
# I_M4 / k. Without the feed this is rS C_ng ln(VG4(I_in) / VG_trig). The feed
# lengthens it without bound as I_in nears the holding current.
hold_time = sp.Integral(C_ng / (v / rS - I_m4(v) / k), (v, VG_trig, VG4(I_in)))
interval = ramp_time + discharge_time + hold_time


def value(expression, **values):
    result = expression.subs({sp.Symbol(name, positive=True): number for name, number in values.items()})
    result = float(result.evalf())
    if not math.isfinite(result):
        raise DeviceError(f"{expression} is not finite")
    return result


def stage_quantities(devices, k_value):
    """nUT, VG_trig and the fold current, iterated because nUT is read at the fold current."""
    rs_value = devices.rs_ohm
    slope = devices.m4.slope_factor(10e-9)
    for _ in range(4):
        fold = value(fold_current, k=k_value, nUT=slope, rS=rs_value)
        slope = devices.m4.slope_factor(fold)
    fold = value(fold_current, k=k_value, nUT=slope, rS=rs_value)
    return slope, devices.m4.voltage_at(fold), fold


def fold_vmem(devices, vg_trig, slope, vs=0.0):
    """vmem where rS I_M1(vmem) = VG_trig - nUT - VS; None when the right side is not positive."""
    target = (vg_trig - slope - vs) / devices.rs_ohm
    if target <= 0:
        return None
    return devices.m1.voltage_at(target)


def hold_m4_current(devices, k_value, above):
    """Smallest M4 current above the fold that meets the hold condition rS I / k = VG4(I)."""
    currents = np.geomspace(above, devices.m4.amps.max() * 0.999, 2000)
    gaps = [devices.rs_ohm * current / k_value - devices.m4.voltage_at(current) for current in currents]
    for low, high, gap_low, gap_high in zip(currents, currents[1:], gaps, gaps[1:]):
        if gap_low < 0 <= gap_high:
            return float(low + (high - low) * (-gap_low) / (gap_high - gap_low))
    raise DeviceError("no holding current inside the swept M4 range")


def integral_value(integral, curves, **values):
    """Trapezoid of a sympy Integral over its variable, each function of it read from a Curve.

    The limits come from the values; a non-positive integrand anywhere on the
    way means the phase never ends, which is a DeviceError.
    """
    variable, low, high = integral.limits[0]
    integrand = integral.function
    low, high = (value(limit, **values) if limit.free_symbols else float(limit) for limit in (low, high))
    if not high > low:
        raise DeviceError(f"{integral} has limits {low:.4g} to {high:.4g}, not rising")
    grid = np.linspace(low, high, 400)
    calls = sorted(integrand.atoms(sp.core.function.AppliedUndef), key=str)
    placeholders = {call: sp.Symbol(f"curve_{index}") for index, call in enumerate(calls)}
    constants = {sp.Symbol(name, positive=True): number for name, number in values.items()}
    expression = integrand.subs(placeholders).subs(constants)
    arguments = [variable, *placeholders.values()]
    missing = sorted(map(str, expression.free_symbols - set(arguments)))
    missing += sorted(call.func.__name__ for call in calls if call.func.__name__ not in curves)
    if missing:
        raise DeviceError(f"{integral} lacks {missing}")
    function = sp.lambdify(arguments, expression, "numpy")
    sampled = [np.array([curves[call.func.__name__].current_at(x) for x in grid]) for call in placeholders]
    samples = np.asarray(function(grid, *sampled), dtype=float) * np.ones_like(grid)
    if not np.all(np.isfinite(samples)) or np.any(samples <= 0):
        raise DeviceError(f"{integral} has a non-positive integrand between {low:.4g} and {high:.4g}")
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)))


def interval_value(devices, i_in, vth, vrest):
    """Spike interval from the equation, with its ramp, discharge and hold; each term in seconds.

    The ramp's leak is read from the stage sweep and held at the fold's input
    above the fold, which the stage draws while ng runs away. The discharge
    and the hold read the M3 unit, M1 and M4 alone.
    """
    curve = devices.stage.leak_against_vmem()
    fold = devices.stage.fold()
    top = float(devices.stage.current[fold])
    if i_in <= top:
        raise DeviceError(f"input {i_in:.3g} A does not pass the rheobase {top:.3g} A")
    grid = np.linspace(vrest, vth, 400)
    leaks = np.array([curve.current_at(x) if x < curve.volts[-1] else top for x in grid])
    leaks = np.minimum(leaks, top)
    c_value = devices.c_vmem
    rate = c_value / (i_in - leaks)
    ramp = float(np.sum(0.5 * (rate[1:] + rate[:-1]) * np.diff(grid)))

    k_value = devices.k
    _, vg_trig, _ = stage_quantities(devices, k_value)
    discharge = integral_value(discharge_time, {"I_M3": devices.m3, "I_M1": devices.m1},
                               C_m=c_value, k=k_value, I_in=i_in, VREST=vrest, VTH=vth)
    hold = integral_value(hold_time.subs(VG4(I_in), devices.m4.voltage_at(i_in)), {"I_M4": devices.m4},
                          C_ng=devices.c_ng, rS=devices.rs_ohm, k=k_value, VG_trig=vg_trig)
    return ramp + discharge + hold, {"ramp": ramp, "discharge": discharge, "hold": hold}


def m4_bound(devices, sizes, common, i_target):
    """W and L of M4 where the onset reaches the target.

    The path narrows M4 to the kit's minimum width at the drawn length, then
    lengthens it.
    """
    w0, l0 = sizes["m4"]["w"], sizes["m4"]["l"]
    fixed = dict(common, W0=w0, L0=l0, c_gate=devices.c_gates / (2 * w0 * l0), I_target=i_target)
    names = sorted(str(symbol) for symbol in onset_at_m4.free_symbols)
    function = sp.lambdify([sp.Symbol(name, positive=True) for name in names], onset_at_m4, "numpy")
    widths = np.concatenate((np.linspace(w0, W_MIN, 200), np.full(2000, W_MIN)))
    lengths = np.concatenate((np.full(200, l0), np.geomspace(l0, 1000.0, 2000)))
    arguments = [widths if name == "W4" else lengths if name == "L4" else fixed[name] for name in names]
    onsets = np.asarray(function(*arguments), dtype=float)
    if onsets[0] >= i_target:
        return w0, l0
    above = np.where(onsets >= i_target)[0]
    if not above.size:
        raise DeviceError("the onset stays below the target up to L = 1000 um at the minimum width")
    return float(widths[above[0]]), float(lengths[above[0]])


def i2_stack(sizes):
    """Bias units in series in each I2 unit: 1 for the thyristor stage."""
    return sizes.get("stage", {}).get("i2_stack", 1)


def predict(devices, sizes, i_target=100e-9):
    """Every hand figure of the neuron at the corner of the devices."""
    k_value = sizes["mirror"]["k"]
    rs_value = devices.rs_ohm
    slope, vg_trig, fold = stage_quantities(devices, k_value)

    # the input the stage takes outside rS and M4, read at the simulated fold
    index = devices.stage.fold()
    leak_value = max(0.0, float(devices.stage.current[index] - devices.stage.rs[index] - devices.stage.m4[index]))

    vfold = fold_vmem(devices, vg_trig, slope)
    g1_value = devices.m1.conductance(vfold)
    common = dict(k=k_value, nUT=slope, rS=rs_value, VG_trig=vg_trig, I_leak=leak_value,
                  g1=g1_value, C_ng=devices.c_ng, C_m=devices.c_vmem)
    onset = value(onset_current, **common)
    hold_m4 = hold_m4_current(devices, k_value, fold)
    hold = value(hold_current.subs(VG4(I_D4), devices.m4.voltage_at(hold_m4)), I_D4=hold_m4, rS=rs_value,
                 I_leak=leak_value)
    wl = sizes["m4"]["w"] / sizes["m4"]["l"]
    bound_w, bound_l = m4_bound(devices, sizes, common, i_target)
    result = dict(
        corner=devices.corner,
        rs_mohm=rs_value / 1e6,
        nut_mv=float(slope) * 1e3,
        vg_trig_v=vg_trig,
        vth4_v=devices.m4.voltage_at(100e-9 * wl),
        g1_ns=g1_value * 1e9,
        c_ng_ff=devices.c_ng * 1e15,
        c_vmem_ff=devices.c_vmem * 1e15,
        leak_pa=leak_value * 1e12,
        fold_na=fold * 1e9,
        fold_vmem_v=vfold,
        rheobase_na=value(rheobase, **common) * 1e9,
        onset_gain=value(onset_gain, **common),
        onset_na=onset * 1e9,
        hold_na=hold * 1e9,
        m4_bound_w_um=bound_w,
        m4_bound_l_um=bound_l,
        m4_wl_bound=bound_w / bound_l,
        m5_fold_na=devices.m5.current_at(vg_trig) * 1e9,
        i2_low_na=value(i2_low, I_det=devices.m5.current_at(vg_trig)) * 1e9,
        critical_vs_v=value(critical_vs, VG_trig=vg_trig, nUT=slope),
    )
    unit = sizes["bias"]["ibias_na"] * 1e-9
    vtn = devices.mn1.voltage_at(100e-9 * sizes["buffer"]["n1_wn"] / sizes["buffer"]["l"])
    vtp = devices.mp1.voltage_at(100e-9 * sizes["buffer"]["n1_wp"] / sizes["buffer"]["l"])
    result["c_ndet_ff"] = devices.c_ndet * 1e15
    # an I2 unit of i2_stack bias units in series carries about 1 / i2_stack of one
    result["crowbar_fj"] = value(crowbar_energy, vdd=devices.vdd, I_starve=sizes["bias"]["starve_units"] * unit,
                                 C_ndet=devices.c_ndet, VTN=vtn, VTP=vtp,
                                 I_rise=sizes["bias"]["i2_units"] * unit / i2_stack(sizes)) * 1e15
    result["window_ok"] = onset < i_target < hold
    return result


def simulated(devices):
    """The same figures read straight off the stage sweep."""
    stage = devices.stage
    fold, valley = stage.fold(), stage.valley()
    return {
        "rheobase_dc_na": float(stage.current[fold]) * 1e9,
        "fold_na": float(stage.m4[fold]) * 1e9,
        "fold_m5_na": float(stage.m5[fold]) * 1e9,
        "fold_vmem_v": float(stage.vmem[fold]),
        "hold_dc_na": float(stage.current[valley]) * 1e9,
        "hold_vmem_v": float(stage.vmem[valley]),
    }


COLUMNS = (
    ("rS Mohm", "rs_mohm", None),
    ("nUT mV", "nut_mv", None),
    ("VG_trig V", "vg_trig_v", None),
    ("g1 nS", "g1_ns", None),
    ("C_ng fF", "c_ng_ff", None),
    ("C_vmem fF", "c_vmem_ff", None),
    ("fold vmem V", "fold_vmem_v", "fold_vmem_v"),
    ("fold nA", "fold_na", "fold_na"),
    ("rheobase nA", "rheobase_na", "rheobase_dc_na"),
    ("onset nA", "onset_na", None),
    ("hold nA", "hold_na", "hold_dc_na"),
    ("M4 bound L um", "m4_bound_l_um", None),
    ("M5 at fold nA", "m5_fold_na", "fold_m5_na"),
    ("I2 low nA", "i2_low_na", None),
    ("critical VS V", "critical_vs_v", None),
    ("crowbar fJ", "crowbar_fj", None),
)


def table(results):
    """One row per corner; a figure the DC sweep also gives is printed as hand / sweep."""
    lines = ["| corner | " + " | ".join(label for label, _, _ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for name, (prediction, sweep) in results.items():
        cells = []
        for _, hand, swept in COLUMNS:
            text = f"{prediction[hand]:.4g}"
            if swept:
                text += f" / {sweep[swept]:.4g}"
            cells.append(text)
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def figures_at(sizes, corner, workdir):
    found = devices_module.run(sizes, corner, workdir)
    return predict(found, sizes), simulated(found)


def command(block, names, workdir, sizes_path=None):
    if block != "lif":
        raise DeviceError(f"unknown block {block!r}; the equations know lif")
    chosen = corners_module.select(corners_module.load(block), names)
    sizes = render.sizes_for(block, sizes_path)
    with ThreadPoolExecutor(max_workers=max(1, min(len(chosen), spice.cores()))) as pool:
        jobs = [pool.submit(figures_at, sizes, corner, Path(workdir) / corner["name"]) for corner in chosen]
        results = [job.result() for job in jobs]
    print(table({corner["name"]: result for corner, result in zip(chosen, results)}))
    return 0


def threshold_at(sizes, corner, workdir, start, cell=None):
    with ThreadPoolExecutor(max_workers=2) as pool:
        bracket = pool.submit(benches.run_threshold, sizes, corner, Path(workdir) / "bisection", start, cell=cell)
        found = pool.submit(devices_module.run, sizes, corner, Path(workdir) / "devices")
        return bracket.result(), predict(found.result(), sizes)


def threshold_command(block, start, names, workdir, sizes_path=None):
    if block != "lif":
        raise DeviceError(f"unknown block {block!r}; the equations know lif")
    chosen = corners_module.select(corners_module.load(block), names)
    sizes = render.sizes_for(block, sizes_path)
    # a sizes file given by name is simulated as its own cell, never as cells/NAME.spice
    cell = render.render_cell(sizes, Path(workdir) / "cell", source=sizes_path) if sizes_path else None
    figure = "rheobase_na" if start == "rest" else "onset_na"
    with ThreadPoolExecutor(max_workers=max(1, min(len(chosen), spice.cores() // 2))) as pool:
        jobs = [pool.submit(threshold_at, sizes, corner, Path(workdir) / corner["name"], start, cell)
                for corner in chosen]
        results = [job.result() for job in jobs]
    label = "rheobase, from vmem = 0" if start == "rest" else "onset, from the operating point"
    lines = [f"| corner | rS Mohm | {label}: bisected nA | hand nA | hand / bisected |", "|---|---|---|---|---|"]
    for corner, (((low, high), rs_ohm), prediction) in zip(chosen, results):
        middle = (low + high) / 2 * 1e9
        lines.append(f"| {corner['name']} | {rs_ohm / 1e6:.4g} | {low * 1e9:.1f} to {high * 1e9:.1f} | "
                     f"{prediction[figure]:.1f} | {prediction[figure] / middle:.3f} |")
    print("\n".join(lines))
    return 0
