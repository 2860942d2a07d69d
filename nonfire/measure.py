import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


WINDOW = 5e-6               # figures come from the last 5 us
SPIKE_FILES = ("spike_op.txt", "spike_zero.txt")
SPIKE_COLUMNS = ("time", "v(vmem)", "v(out)", "v(vdd)", "i(vdd)", "i(vm5)")
SPIKE_FILE_COLUMNS = SPIKE_COLUMNS + ("v(xdut.ng)",)   # the spike bench's own files carry ng for the start
START_NODES = ("v(vmem)", "v(xdut.ng)")
RAIL_LIMIT = 0.3            # V beyond either rail before a junction conducts


def read_table(path, columns, axis="time", direction=1):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The axis column must move in the given direction (1 up, -1 down) at every row.
    ngspice can write the axis's last point twice, as its last two rows; the
    later of those two is kept. A repeated value anywhere else fails.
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
    if data[-1, names.index(axis)] == data[-2, names.index(axis)]:
        data = np.delete(data, -2, axis=0)   # the check below still fails a step back before the pair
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
        if "i(vdd)" in table:
            power = -table["i(vdd)"] * table["v(vdd)"]
            energy = integrate(time, power, rises[0], rises[-1])
            figures["energy_pj"] = abs(energy) / (len(rises) - 1) * 1e12

    # DETECTOR CURRENT
    if "i(vm5)" not in table:
        return figures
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


# RAILS
def start_excess(table, nodes=START_NODES):
    """(node, start value, V beyond the nearer rail) of the node whose first sample lies furthest outside.

    The excess is negative while every node starts inside the rails.
    """
    vdd = float(table["v(vdd)"][0])
    found = []
    for node in nodes:
        value = float(table[node][0])
        found.append((max(value - vdd, -value), node, value))
    excess, node, value = max(found)
    return node, value, excess


def run_excess(table, nodes=START_NODES):
    """(node, time, value, V beyond the nearer rail) where a node lies furthest outside the rails over the run."""
    vdd = table["v(vdd)"]
    found = []
    for node in nodes:
        beyond = np.maximum(table[node] - vdd, -table[node])
        index = int(np.argmax(beyond))
        found.append((float(beyond[index]), node, index))
    excess, node, index = max(found)
    return node, float(table["time"][index]), float(table[node][index]), excess


def check_inside_rails(table, nodes=START_NODES, limit=RAIL_LIMIT):
    """A run with vmem or ng beyond a rail decides nothing: ngspice's solver reported a point, at the start or
    after one time step, that no circuit on the rail holds, so no cycle count or silence read from it stands."""
    node, value, excess = start_excess(table, nodes)
    where = f"the run starts with {node} at {value:.3f} V"
    if excess <= limit:
        node, at, value, excess = run_excess(table, nodes)
        where = f"{node} steps to {value:.3f} V at {at * 1e6:.3f} us"
    if excess > limit:
        raise MeasureError(f"undecided: {where}, {excess:.3f} V beyond {'vss' if value < 0 else 'vdd'}, "
                           f"over the {limit} V limit")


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


def spike_report(folder, from_zero=False):
    """Figures of the run from the operating point; with from_zero, the cycles of the vmem = 0 run beside them."""
    folder = Path(folder)
    main_run = started_figures(folder / SPIKE_FILES[0])
    if from_zero:
        main_run["cycles_from_zero"] = started_figures(folder / SPIKE_FILES[1])["cycles"]
    return main_run


def started_table(path):
    """One waveform file of a bench under a DC input, once vmem and ng are seen to stay inside the rails."""
    table = read_table(path, SPIKE_FILE_COLUMNS)
    try:
        check_inside_rails(table)
    except MeasureError as error:
        raise MeasureError(f"{Path(path).name}: {error}") from None
    return table


def started_figures(path):
    return spike_figures(started_table(path))


# SUPPLY
SUPPLY_FILES = ("supply_low.txt", "supply_high.txt")
SUPPLY_COLUMNS = ("time", "v(vmem)", "v(out)", "v(vdd)", "i(vdd)")


def firing_vth(table, path):
    """VTH of a run that resets at least twice in the window; anything else has no VTH."""
    figures = spike_figures(table)
    if figures["cycles"] < 2 or "vrest_v" not in figures:
        raise MeasureError(f"{path}: {figures['cycles']} cycles in the window, so VTH is not defined")
    return figures["vth_v"], figures["vdd_pin_v"]


def supply_report(folder):
    folder = Path(folder)
    low_vth, low_vdd = firing_vth(read_table(folder / SUPPLY_FILES[0], SUPPLY_COLUMNS), SUPPLY_FILES[0])
    high_vth, high_vdd = firing_vth(read_table(folder / SUPPLY_FILES[1], SUPPLY_COLUMNS), SUPPLY_FILES[1])
    if high_vdd - low_vdd < 0.1:
        raise MeasureError(f"the two runs are {low_vdd:.3f} V and {high_vdd:.3f} V apart by less than 0.1 V")
    return {"vth_low_v": low_vth, "vth_high_v": high_vth, "vdd_low_v": low_vdd, "vdd_high_v": high_vdd,
            "dvth_dvdd_mv_per_v": abs(high_vth - low_vth) / (high_vdd - low_vdd) * 1e3}


# RIPPLE
RIPPLE_FILES = ("ripple_quiet.txt", "ripple_active.txt")
RIPPLE_COLUMNS = ("time", "v(vmem)", "v(out)", "v(vdd)")


def mean_interval(table, path):
    figures = spike_figures(table)
    if "interval_us" not in figures:
        raise MeasureError(f"{path}: {figures['cycles']} spikes in the window, so no interval")
    return figures["interval_us"]


def square_levels(time, value, start, step=0.5e-9):
    """(upper, lower) level of a square wave: the quartiles of the waveform on an even time grid."""
    grid = np.arange(start, time[-1], step)
    samples = np.interp(grid, time, value)
    return float(np.percentile(samples, 75)), float(np.percentile(samples, 25))


def ripple_report(folder):
    folder = Path(folder)
    quiet = read_table(folder / RIPPLE_FILES[0], RIPPLE_COLUMNS)
    active = read_table(folder / RIPPLE_FILES[1], RIPPLE_COLUMNS)
    quiet_interval = mean_interval(quiet, RIPPLE_FILES[0])
    active_interval = mean_interval(active, RIPPLE_FILES[1])
    time, vdd = active["time"], active["v(vdd)"]
    start = time[-1] - WINDOW
    window = time >= start
    upper, lower = square_levels(time, vdd, start)
    return {"interval_quiet_us": quiet_interval, "interval_ripple_us": active_interval,
            "interval_shift_pct": abs(active_interval - quiet_interval) / quiet_interval * 100,
            "applied_mv": float(vdd[window].max() - vdd[window].min()) * 1e3,
            "square_mv": (upper - lower) * 1e3}


REPORTS = {"spike": spike_report, "supply": supply_report, "ripple": ripple_report}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in REPORTS:
        print(f"usage: python3 -m nonfire.measure {{{'|'.join(REPORTS)}}} [FOLDER]", file=sys.stderr)
        return 2
    import os
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = REPORTS[argv[0]](folder)
        for line in format_figures(figures):
            print(line)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
