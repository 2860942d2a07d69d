import dataclasses
import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import sympy as sp

from nonfire.lif import devices as devices_module, equations, space as space_module
from nonfire.lif.devices import Curve, DeviceError


def reference(spec):
    """The geometric middle of every bound: the sizes at which the device decks run."""
    params = {}
    for name, low, high, whole, _ in space_module.space(spec):
        middle = math.sqrt(low * high)
        params[name] = int(round(middle)) if whole else middle
    return params


def corner_of(point):
    res = {"low": "low", "high": "high"}.get(point.sheet)
    return {"name": point.label, "process": point.process, "temp": point.temp, "vdd": point.vdd,
            "res": res, "cap": res}


def scaled(found, ref, m4_w, m1_l, segments, silicon):
    """Device quantities of another M4 width, M1 length and rS, from those of the reference.

    Currents scale with W/L, as in weak inversion; the gates of M4 and M5 add
    their area to ng.
    """
    m4_ratio = m4_w / ref["m4"]["w"]
    m1_ratio = ref["m1"]["l"] / m1_l
    gate_per_area = found.c_gates / (2 * ref["m4"]["w"] * ref["m4"]["l"])
    return dataclasses.replace(
        found,
        rs_ohm=found.rs_ohm * segments / ref["rs"]["segments"] * silicon,
        c_ng=found.c_ng + 2 * gate_per_area * ref["m4"]["l"] * (m4_w - ref["m4"]["w"]),
        m4=Curve(found.m4.volts, found.m4.amps * m4_ratio),
        m5=Curve(found.m5.volts, found.m5.amps * m4_ratio),
        m1=Curve(found.m1.volts, found.m1.amps * m1_ratio),
    )


ONSET = None


def onset_function():
    global ONSET
    if ONSET is None:
        names = ["k", "nUT", "rS", "VG_trig", "I_leak", "g1", "C_ng", "C_m"]
        ONSET = sp.lambdify([sp.Symbol(name, positive=True) for name in names], equations.onset_current, "math")
    return ONSET


def leak_of(found):
    try:
        index = found.stage.fold()
    except DeviceError:
        return 0.0
    return max(0.0, float(found.stage.current[index] - found.stage.rs[index] - found.stage.m4[index]))


def hand_onset(found, k_value, leak):
    slope, vg_trig, _ = equations.stage_quantities(found, k_value)
    vfold = equations.fold_vmem(found, vg_trig, slope)
    if vfold is None:
        raise DeviceError("no fold vmem")
    g1 = found.m1.conductance(vfold)
    return onset_function()(k_value, slope, found.rs_ohm, vg_trig, leak, g1, found.c_ng, found.c_vmem), vg_trig


def hand_hold(found, k_value, leak):
    """Holding current and the M4 current at the holding point."""
    _, _, fold = equations.stage_quantities(found, k_value)
    amps = found.m4.amps[found.m4.amps > 0]
    currents = np.geomspace(fold, amps.max() * 0.999, 400)
    volts = np.interp(np.log(currents), np.log(np.maximum.accumulate(amps)), found.m4.volts[found.m4.amps > 0])
    gaps = found.rs_ohm * currents / k_value - volts
    crossing = np.where((gaps[:-1] < 0) & (gaps[1:] >= 0))[0]
    if not crossing.size:
        raise DeviceError("no holding point")
    index = crossing[0]
    current = currents[index]
    return current + volts[index] / found.rs_ohm + leak, current


def equation_seed(spec, chosen, passives, folder, workers=8, log=print):
    """Searched values that give the best worst hand margin of onset and hold.

    The device deck runs once at every onset and hold point with the
    reference sizes; the hand equations then cover a grid of k, rS, M1 length
    and M4 width. I2 goes to the geometric middle of its window, and the
    mirror's unit stays at the reference.
    """
    ref_params = reference(spec)
    ref = space_module.sizes_from(ref_params, spec, passives["segment_ohm"])
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    wanted = [point for point in chosen if point.kind in ("onset", "hold")]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(devices_module.run, ref, corner_of(point), folder / point.label) for point in wanted]
        found = {point: job.result() for point, job in zip(wanted, jobs)}
    leaks = {point: leak_of(value) for point, value in found.items()}

    bounds = spec.bounds
    ks = range(bounds["mirror_k"][0], bounds["mirror_k"][1] + 1)
    segments = sorted({max(1, round(value * 1e6 / passives["segment_ohm"]))
                       for value in np.geomspace(*bounds["rs_mohm"], 9)})
    m1_lengths = [space_module.grid(value) for value in np.geomspace(*bounds["m1_l"], 6)]
    m4_widths = [space_module.grid(value) for value in np.geomspace(*bounds["m4_w"], 5)]
    onset_target, hold_target = spec.targets["onset_na"] * 1e-9, spec.targets["hold_na"] * 1e-9

    best = None
    for k_value in ks:
        for count in segments:
            for m4_w in m4_widths:
                worst_hold, peak = math.inf, math.inf
                try:
                    for point in (p for p in wanted if p.kind == "hold"):
                        device = scaled(found[point], ref, m4_w, ref["m1"]["l"], count, point.silicon)
                        hold, m4_current = hand_hold(device, k_value, leaks[point])
                        worst_hold = min(worst_hold, hold)
                        peak = min(peak, m4_current)
                except DeviceError:
                    continue
                for m1_l in m1_lengths:
                    worst_onset, detector = 0.0, 0.0
                    try:
                        for point in (p for p in wanted if p.kind == "onset"):
                            device = scaled(found[point], ref, m4_w, m1_l, count, point.silicon)
                            onset, vg_trig = hand_onset(device, k_value, leaks[point])
                            worst_onset = max(worst_onset, onset)
                            detector = max(detector, device.m5.current_at(vg_trig))
                    except DeviceError:
                        continue
                    margin = min((onset_target - worst_onset) / onset_target,
                                 (worst_hold - hold_target) / hold_target)
                    if best is None or margin > best[0]:
                        best = (margin, k_value, count, m4_w, m1_l, worst_onset, worst_hold, detector, peak)
    if best is None:
        raise DeviceError("the hand equations give no candidate inside the bounds")
    margin, k_value, count, m4_w, m1_l, onset, hold, detector, peak = best
    unit = spec.fixed["bias"]["ibias_na"] * 1e-9
    i2_units = min(max(round(math.sqrt(detector * peak) / unit), bounds["i2_units"][0]), bounds["i2_units"][1])
    params = dict(ref_params, mirror_k=k_value, rs_mohm=count * passives["segment_ohm"] / 1e6,
                  m4_w=m4_w, m1_w=bounds["m1_w"][0], m1_l=m1_l, i2_units=i2_units)
    log(f"equation seed: k {k_value}, rS {params['rs_mohm']:.2f} Mohm, M4 {m4_w}/{ref['m4']['l']}, "
        f"M1 {params['m1_w']}/{m1_l}, I2 {i2_units} units; hand worst onset {onset * 1e9:.1f} nA, "
        f"hold {hold * 1e9:.1f} nA, margin {margin:+.3f}")
    return params, {"margin": margin, "onset_na": onset * 1e9, "hold_na": hold * 1e9,
                    "detector_na": detector * 1e9, "peak_na": peak * 1e9}
