import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


WINDOW = 5e-6               # figures come from the last 5 us
SPIKE_FILES = ("spike_op.txt", "spike_zero.txt")
SPIKE_COLUMNS = ("time", "v(vmem)", "v(out)", "v(vdd)", "i(vdd)", "i(vm5)")


def read_table(path, columns, axis="time", direction=1):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The axis column must move in the given direction (1 up, -1 down) at every row.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: waveform file not found")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}") from None
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} fields, expected {len(names)}")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    table = {name: data[:, names.index(name)] for name in columns}
    if np.any(direction * np.diff(table[axis]) <= 0):
        raise MeasureError(f"{path}: {axis} does not {'increase' if direction > 0 else 'decrease'}")
    return table


def crossings(time, value, level, rising):
    """Times where value crosses level, linearly interpolated."""
    above = value >= level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def integrate(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)))


def pulses(time, out, vdd_level, start):
    """Complete output pulses (rise, fall) that begin at or after start."""
    half = 0.5 * vdd_level
    rises = crossings(time, out, half, rising=True)
    falls = crossings(time, out, half, rising=False)
    found = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if later.size:
            found.append((float(rise), float(later[0])))
    return found


def spike_figures(table):
    time = table["time"]
    vmem, out = table["v(vmem)"], table["v(out)"]
    stop = time[-1]
    start = stop - WINDOW
    if start <= time[0]:
        raise MeasureError(f"run of {stop * 1e6:.2f} us is shorter than the {WINDOW * 1e6:.0f} us window")
    window = time >= start
    vdd_pin = float(np.mean(table["v(vdd)"][window]))
    if vdd_pin <= 0:
        raise MeasureError(f"vdd at the pin is {vdd_pin} V")
    every = pulses(time, out, vdd_pin, time[0])
    found = [(rise, fall) for rise, fall in every if rise >= start]
    rises = np.array([rise for rise, _ in found])
    figures = {"cycles": len(found), "vdd_pin_v": vdd_pin}
    if every:
        figures["first_spike_us"] = float((every[0][0] - time[0]) * 1e6)

    # THRESHOLD AND REST
    # VTH is the vmem peak between two resets, VREST the vmem low between two firings.
    all_falls = crossings(time, out, 0.5 * vdd_pin, rising=False)
    all_rises = crossings(time, out, 0.5 * vdd_pin, rising=True)
    peaks = [vmem[(time > a) & (time <= b)].max()
             for a, b in zip(all_falls[:-1], all_falls[1:]) if a >= start]
    lows = [vmem[(time > a) & (time <= b)].min()
            for a, b in zip(all_rises[:-1], all_rises[1:]) if a >= start]
    if peaks and lows:
        figures["vth_v"] = float(np.mean(peaks))
        figures["vrest_v"] = float(np.mean(lows))
        figures["swing_v"] = figures["vth_v"] - figures["vrest_v"]
    else:
        # no whole cycle in the window: the swing is what vmem moved
        figures["swing_v"] = float(vmem[window].max() - vmem[window].min())
        figures["vth_v"] = float(vmem[window].max())

    # OUTPUT
    # every pulse of the run counts here, each against vdd at its own peak
    ratios = []
    for rise, fall in every:
        inside = np.where((time >= rise) & (time <= fall))[0]
        top = inside[np.argmax(out[inside])]
        ratios.append(out[top] / table["v(vdd)"][top])
    figures["out_peak_ratio"] = float(min(ratios)) if ratios else 0.0

    # INTERVAL AND ENERGY
    if len(rises) >= 2:
        figures["interval_us"] = float(np.mean(np.diff(rises)) * 1e6)
        power = -table["i(vdd)"] * table["v(vdd)"]
        energy = integrate(time, power, rises[0], rises[-1])
        figures["energy_pj"] = abs(energy) / (len(rises) - 1) * 1e12

    # DETECTOR CURRENT
    im5 = table["i(vm5)"]
    before, during = [], []
    for fall in all_falls[all_falls >= start]:
        next_rises = all_rises[all_rises > fall]
        if not next_rises.size:
            continue
        rise = next_rises[0]
        next_falls = all_falls[all_falls > rise]
        if not next_falls.size:
            continue
        end = next_falls[0]
        segment = (time > fall) & (time <= rise)
        fold = fold_time(time[segment], vmem[segment], im5[segment])
        if fold is None:
            continue
        low = time[segment][np.argmin(im5[segment])]
        before.append(im5[(time >= low) & (time <= fold)].max())
        during.append(im5[(time > fold) & (time <= end)].max())
    if before:
        figures["im5_before_fold_na"] = float(max(before) * 1e9)
        figures["im5_discharge_peak_na"] = float(min(during) * 1e9)
    return figures


def fold_time(time, vmem, im5):
    """First time on the way up to the vmem peak where vmem rises at under half its median slope.

    The search starts at the detector current's low, which ends the tail of
    the previous discharge.
    """
    if time.size < 5:
        return None
    low = int(np.argmin(im5))
    slope = np.gradient(vmem, time)
    rising = slope[low:][slope[low:] > 0]
    if rising.size == 0:
        return None
    median = float(np.median(rising))
    peak = low + int(np.argmax(vmem[low:]))
    for index in range(low + 3, peak + 1):
        if slope[index] < 0.5 * median:
            return float(time[index])
    return None


def format_figures(figures, prefix=""):
    lines = []
    for name, value in figures.items():
        if isinstance(value, int):
            lines.append(f"{prefix}{name} = {value}")
        else:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
            lines.append(f"{prefix}{name} = {value:.6g}")
    return lines


def spike_report(folder):
    folder = Path(folder)
    main_run = spike_figures(read_table(folder / SPIKE_FILES[0], SPIKE_COLUMNS))
    zero_run = spike_figures(read_table(folder / SPIKE_FILES[1], SPIKE_COLUMNS))
    main_run["cycles_from_zero"] = zero_run["cycles"]
    return main_run


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] != "spike":
        print("usage: python3 -m nonfire.measure spike [FOLDER]", file=sys.stderr)
        return 2
    import os
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = spike_report(folder)
        for line in format_figures(figures):
            print(line)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
