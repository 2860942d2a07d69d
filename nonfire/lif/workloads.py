import math
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nonfire import ROOT, corners as corners_module, measure, render, spice, units
from nonfire.lif import benches, ripple

BLOCKS = ("lif",)

# REFERENCE DESIGN
# Figures of the reference neuron (A spiking neuron implemented in VLSI,
# section 4.2) from another process node, printed for comparison only.
REFERENCE = "reference design, another node (comparison only)"
REFERENCE_RATE_KHZ = {65e-9: 140.0, 95e-9: 260.0, 130e-9: 330.0}
REFERENCE_PULSES = {750e-9: 8, 1e-6: 4, 1.25e-6: 3}
REFERENCE_TRAIN_HZ = 500e3

# RUN SETTINGS
DC_STEP, DC_STOP = "2n", "15u"          # as the spike bench
PULSE_WIDTH = 20e-9
PULSE_EDGE = 1e-9
PULSE_DELAY = 1e-6
PULSE_COUNT = 100
PULSE_STEP = "5n"
ONSET_RANGE, ONSET_STEPS = (20e-9, 200e-9), 7       # 1.4 nA
HOLD_RANGE, HOLD_STEPS = (50e-9, 562e-9), 8         # 2.0 nA
HOLD_STEP, HOLD_STOP, HOLD_AFTER, HOLD_RISES = "2n", 10e-6, 5e-6, 2
RESOLUTION = 2e-9
SWEEP_POINTS = 6

TRAIN_COLUMNS = ("time", "v(vmem)", "v(out)", "v(vdd)", "i(vin)")
RIPPLE_KEYS = ("interval_quiet_us", "interval_ripple_us", "interval_shift_pct", "applied_mv")


class WorkloadError(RuntimeError):
    pass


# INPUTS
@dataclass(frozen=True)
class Workloads:
    dc: tuple
    pulses: tuple
    pulse_rate: float
    ripple_v: float
    ripple_hz: float


def parse(dc, pulses, ripple):
    """The three workload options; a garbled one raises units.UnitError."""
    dc_values = units.values(dc, "--dc")
    amplitudes, rate = units.values(pulses, "--pulses", rate=True)
    if 1 / rate < 2 * (PULSE_WIDTH + PULSE_EDGE):
        raise units.UnitError(f"--pulses {pulses!r}: at {units.label(rate, 'Hz')} a 20 ns pulse fills more than "
                              "half the period")
    amplitudes_v, frequency = units.values(ripple, "--ripple", rate=True)
    if len(amplitudes_v) != 1:
        raise units.UnitError(f"--ripple {ripple!r}: give one amplitude, as in 100m@10meg")
    return Workloads(tuple(dc_values), tuple(amplitudes), rate, amplitudes_v[0], frequency)


def reference(table, key):
    for value, figure in table.items():
        if math.isclose(value, key, rel_tol=1e-6):
            return figure
    return None


# MEASUREMENT
def run_rate(table):
    """Spikes of a whole run and, with two or more, the mean interval and rate."""
    time_axis, out = table["time"], table["v(out)"]
    vdd_pin = float(np.mean(table["v(vdd)"]))
    if vdd_pin <= 0:
        raise measure.MeasureError(f"vdd at the pin is {vdd_pin} V")
    rises = [rise for rise, _ in measure.pulses(time_axis, out, vdd_pin, time_axis[0])]
    figures = {"spikes": len(rises)}
    if len(rises) >= 2:
        interval = float(np.mean(np.diff(rises)))
        figures["interval_run_us"] = interval * 1e6
        figures["rate_khz"] = 1e-3 / interval
    return figures


def dc_figures(folder, index, amps, c1_f, from_zero=True):
    """Figures of one DC input from its run from the operating point, and its cycles from vmem = 0."""
    folder = Path(folder)
    table = measure.started_table(folder / f"dc{index}_op.txt")
    figures = measure.spike_figures(table)
    figures.update(run_rate(table))
    if "vrest_v" in figures:
        figures["interval_hand_us"] = c1_f * figures["swing_v"] / amps * 1e6
    if from_zero:
        figures["cycles_from_zero"] = measure.started_figures(folder / f"dc{index}_zero.txt")["cycles"]
    return figures


def train_starts(rate, count):
    return PULSE_DELAY + np.arange(count) / rate


def train_stop(rate, count):
    return PULSE_DELAY + (count - 1) / rate + 0.5 / rate


def train_figures(path, amplitude, rate, count):
    """Pulses to the first spike and spikes per 100 pulses of one train.

    The input current must show every pulse of the schedule, so a deck that
    did not apply the train fails here.
    """
    table = measure.read_table(path, TRAIN_COLUMNS)
    time_axis, out = table["time"], table["v(out)"]
    if time_axis[-1] < train_stop(rate, count) * (1 - 1e-6):
        raise measure.MeasureError(f"{path}: the run ends at {time_axis[-1] * 1e6:.3f} us, before the train")
    arrived = measure.crossings(time_axis, table["i(vin)"], 0.5 * amplitude, rising=True)
    if arrived.size != count:
        raise measure.MeasureError(f"{path}: {arrived.size} input pulses reached vmem, expected {count}")
    if float(np.max(table["i(vin)"])) > 1.05 * amplitude:
        raise measure.MeasureError(f"{path}: input peaks above {amplitude:g} A")
    half = 0.5 * float(np.mean(table["v(vdd)"]))
    if out[0] >= half:
        raise measure.MeasureError(f"{path}: out is high at the start of the train")
    rises = measure.crossings(time_axis, out, half, rising=True)
    figures = {"spikes": int(rises.size), "spikes_per_100": rises.size * 100.0 / count,
               "vmem_peak_v": float(np.max(table["v(vmem)"]))}
    if rises.size:
        if rises[0] < PULSE_DELAY:
            raise measure.MeasureError(f"{path}: out rose at {rises[0] * 1e6:.3f} us, before the first pulse")
        figures["pulses_to_fire"] = int(np.sum(train_starts(rate, count) < rises[0]))
    return figures


# RUNS
def run_dc(sizes, corner, folder, cell, inputs, from_zero=True, kick=False):
    """Every DC input at one corner in one deck; returns C1, rS and the figures per input."""
    folder = spice.fresh(folder)
    deck = spice.corner_deck("benches/dc.sp.j2", "dc.sp", corner, folder, cell,
                               inputs=[f"{value:g}" for value in inputs], from_zero=from_zero, kick=kick,
                               step=DC_STEP, stop=DC_STOP, **sizes)
    stdout = spice.ngspice(deck, folder)
    c1_f = spice.echoed(stdout, "c1_f")
    if not 0 < c1_f < 1e-11:
        raise WorkloadError(f"{folder}: C1 copy measured {c1_f:g} F")
    return {"c1_ff": c1_f * 1e15, "rs_mohm": spice.echoed(stdout, "rs_ohm") / 1e6,
            "inputs": [dc_figures(folder, index, amps, c1_f, from_zero)
                       for index, amps in enumerate(inputs, start=1)]}


def run_pulses(sizes, corner, folder, cell, amplitudes, rate, count=PULSE_COUNT):
    folder = spice.fresh(folder)
    deck = spice.corner_deck("benches/pulses.sp.j2", "pulses.sp", corner, folder, cell,
                               amplitudes=[f"{value:g}" for value in amplitudes], width=f"{PULSE_WIDTH:g}",
                               flat=f"{PULSE_WIDTH - PULSE_EDGE:g}", delay=f"{PULSE_DELAY:g}", period=f"{1 / rate:g}",
                               step=PULSE_STEP, stop=f"{train_stop(rate, count):g}", **sizes)
    spice.ngspice(deck, folder)
    return [train_figures(folder / f"train{index}.txt", amplitude, rate, count)
            for index, amplitude in enumerate(amplitudes, start=1)]


def run_onset(sizes, corner, folder, cell):
    found, rs_ohm = benches.run_threshold(sizes, corner, folder, start="op", low=ONSET_RANGE[0],
                                          high=ONSET_RANGE[1], steps=ONSET_STEPS, cell=cell)
    return {"onset": found, "rs_mohm": rs_ohm / 1e6}


def run_hold(sizes, corner, folder, cell, open_high=False):
    folder = spice.fresh(folder)
    deck = spice.corner_deck("benches/hold.sp.j2", "hold.sp", corner, folder, cell, low=f"{HOLD_RANGE[0]:g}",
                               high=f"{HOLD_RANGE[1]:g}", steps=HOLD_STEPS, step=HOLD_STEP, stop=f"{HOLD_STOP:g}",
                               after=f"{HOLD_AFTER:g}", rises=HOLD_RISES, **sizes)
    stdout = spice.ngspice(deck, folder)
    return {"hold": spice.bracket(stdout, "hold", HOLD_STEPS, *HOLD_RANGE, open_high=open_high)}


def run_ripple(sizes, corner, folder, cell, amplitude_v, frequency_hz):
    found = ripple.run(sizes, corner, folder, cell, amplitude_v, frequency_hz)
    return {key: found[key] for key in RIPPLE_KEYS}


def attempt(function, *args):
    """A job's figures, or its error for a failed row.

    Any other exception is a crash of that job; it fails its row with the
    exception's type, so the other corners' results are still printed.
    """
    try:
        return function(*args)
    except (RuntimeError, measure.MeasureError, OSError) as error:
        return {"error": " ".join(str(error).split())}
    except Exception as error:
        return {"error": f"{type(error).__name__}: " + " ".join(str(error).split())}


# WINDOW
def window(onset, hold):
    """The window of one corner from its onset and hold results; an error in either fails it."""
    for found in (onset, hold):
        if "error" in found:
            return {"error": found["error"]}
    for name, (low, high) in (("onset", onset["onset"]), ("hold", hold["hold"])):
        if high - low > RESOLUTION * (1 + 1e-6):
            return {"error": f"{name} bracket {low * 1e9:.2f} to {high * 1e9:.2f} nA is wider than 2 nA"}
    return {"onset": onset["onset"], "hold": hold["hold"], "rs_mohm": onset["rs_mohm"]}


def bounds(windows):
    """(corner of the highest onset, corner of the lowest holding current) over the decided windows.

    The onset counts at the top of its bracket, where the neuron fired, and the
    hold at the bottom of its, where it still reset.
    """
    decided = {name: found for name, found in windows.items() if "error" not in found}
    if not decided:
        raise WorkloadError("no corner has a decided window")
    highest = max(decided, key=lambda name: decided[name]["onset"][1])
    lowest = min(decided, key=lambda name: decided[name]["hold"][0])
    return highest, lowest


def sweep_points(found, count=SWEEP_POINTS):
    """DC inputs from the onset's top to the hold's bottom, both ends included; none if the window is shut."""
    start, stop = found["onset"][1], found["hold"][0]
    if stop <= start:
        return []
    return [float(value) for value in np.linspace(start, stop, count)]


def run_sweep(sizes, corner, folder, cell, inputs):
    found = run_dc(sizes, corner, folder, cell, inputs, from_zero=False, kick=True)
    return [dict(figures, input_a=amps) for amps, figures in zip(inputs, found["inputs"])]


def plot(sweeps, windows, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for name, points in sweeps.items():
        if "error" in points or not points:
            continue
        inputs = [point["input_a"] * 1e9 for point in points]
        rates = [point.get("rate_khz", math.nan) for point in points]
        onset, hold = windows[name]["onset"][1] * 1e9, windows[name]["hold"][0] * 1e9
        line, = axes.plot(inputs, rates, marker="o", label=f"{name} (onset {onset:.1f} nA, hold {hold:.1f} nA)")
        for edge in (onset, hold):
            axes.axvline(edge, color=line.get_color(), linestyle=":", linewidth=1)
    axes.set_xlabel("DC input (nA)")
    axes.set_ylabel("rate (kHz)")
    axes.set_title("lif rate inside the DC window, from the operating point with a 2 nA kick", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


# TABLES
def number(value, digits=4):
    if value is None:
        return "-"
    if isinstance(value, int):
        return str(value)
    return f"{value:.{digits}g}"


def failed(name, error, columns):
    return f"| {name} | failed: {error.replace('|', '/')} |" + " |" * (columns - 1)


def corner_table(heading, columns, results, cells):
    """A heading, then one row per corner; a failed corner shows its error across the row."""
    lines = heading + ["| corner | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for name, found in results.items():
        if "error" in found:
            lines.append(failed(name, found["error"], len(columns)))
        else:
            lines.append(f"| {name} | " + " | ".join(cells(found)) + " |")
    return lines


def dc_tables(results, workloads):
    tables = []
    columns = ("rate kHz", "interval us", "hand interval us", "C1 fF", "VTH V", "VREST V", "cycles in last 5 us",
               "cycles from vmem = 0")
    for index, amps in enumerate(workloads.dc):
        def cells(found):
            figures = found["inputs"][index]
            return [number(figures.get("rate_khz")), number(figures.get("interval_run_us")),
                    number(figures.get("interval_hand_us")), number(found["c1_ff"]),
                    number(figures.get("vth_v")), number(figures.get("vrest_v")), number(figures["cycles"]),
                    number(figures["cycles_from_zero"])]
        heading = [f"### DC input {units.label(amps, 'A')}", "",
                   "Runs of 15 us from the operating point with no kick, as the spike bench, and from vmem = 0. "
                   "Rate and interval over the whole run from the operating point; VTH, VREST and cycles in the "
                   "last 5 us; hand interval C1 (VTH - VREST) / I_in with C1 measured on a copy of the capacitor "
                   "at the corner.", ""]
        lines = corner_table(heading, columns, results, cells)
        rate = reference(REFERENCE_RATE_KHZ, amps)
        if rate is not None:
            lines.append(f"| {REFERENCE} | {rate:g} |" + " - |" * (len(columns) - 1))
        tables.append("\n".join(lines))
    return tables


def pulse_table(results, workloads):
    columns = []
    for amps in workloads.pulses:
        name = units.label(amps, "A")
        columns += [f"{name} pulses to fire", f"{name} spikes per 100 pulses", f"{name} highest vmem V"]

    def cells(found):
        row = []
        for figures in found:
            row.append(number(figures["pulses_to_fire"]) if "pulses_to_fire" in figures
                       else f"none in {PULSE_COUNT}")
            row.append(number(figures["spikes_per_100"]))
            row.append(number(figures["vmem_peak_v"]))
        return row

    heading = [f"### Pulse trains, 20 ns at {units.label(workloads.pulse_rate, 'Hz')}, {PULSE_COUNT} pulses "
               "from the operating point with no DC input", ""]
    lines = corner_table(heading, columns, results, cells)
    if math.isclose(workloads.pulse_rate, REFERENCE_TRAIN_HZ, rel_tol=1e-6):
        shown = [reference(REFERENCE_PULSES, amps) for amps in workloads.pulses]
        if any(value is not None for value in shown):
            row = []
            for value in shown:
                row += [number(value), "-", "-"]
            lines.append(f"| {REFERENCE} | " + " | ".join(row) + " |")
    return "\n".join(lines)


def ripple_table(results, workloads):
    columns = ("quiet interval us", "ripple interval us", "interval shift %", "applied mV")
    heading = [f"### Supply ripple, {units.label(workloads.ripple_v, 'V')} at "
               f"{units.label(workloads.ripple_hz, 'Hz')}", ""]
    return "\n".join(corner_table(heading, columns, results,
                                  lambda found: [number(found[key]) for key in RIPPLE_KEYS]))


def window_table(windows):
    columns = ("onset nA", "hold nA", "window nA", "rS Mohm")

    def cells(found):
        (onset_low, onset_high), (hold_low, hold_high) = found["onset"], found["hold"]
        return [f"{onset_low * 1e9:.1f} to {onset_high * 1e9:.1f}", f"{hold_low * 1e9:.1f} to {hold_high * 1e9:.1f}",
                f"{(hold_low - onset_high) * 1e9:.1f}", f"{found['rs_mohm']:.3g}"]

    heading = ["### DC window from the operating point", "",
               "Onset: smallest DC input that fires. Hold: largest DC input that still gives "
               f"{HOLD_RISES} or more spikes after {HOLD_AFTER * 1e6:g} us of a {HOLD_STOP * 1e6:g} us run. "
               "Both start from the operating point with a 2 nA kick at 1 us. Each is the last bisection "
               "bracket; the window runs from the onset's top to the hold's bottom.", ""]
    return "\n".join(corner_table(heading, columns, windows, cells))


def sweep_table(sweeps, notes):
    lines = ["### Rate across the window", "",
             "Runs of 15 us from the operating point with the 2 nA kick of the window bisections, at evenly "
             "spaced DC inputs from the onset's top to the hold's bottom.", ""] + [f"- {note}" for note in notes] + [
        "", "| corner | DC input nA | rate kHz | spikes in 15 us |", "|---|---|---|---|"]
    for name, points in sweeps.items():
        if "error" in points:
            lines.append(failed(name, points["error"], 3))
            continue
        for point in points:
            lines.append(f"| {name} | {point['input_a'] * 1e9:.1f} | {number(point.get('rate_khz'))} | "
                         f"{point['spikes']} |")
    return "\n".join(lines)


# COMMAND
def cell_for(block, extracted):
    if not extracted:
        cell = ROOT / "cells" / f"{block}.spice"
        if not cell.is_file():
            raise WorkloadError(f"{cell} is missing; run `nonfire render {block}`")
        return cell
    cell = ROOT / "build" / "extracted" / f"{block}.spice"
    if not cell.is_file():
        command = ["signoff", "extract", f"signoff/{block}.toml"]
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
            said = (result.stdout + result.stderr).strip().splitlines()
            outcome = f"exit {result.returncode}" + (f", last line {said[-1].strip()!r}" if said else "")
        except (OSError, subprocess.TimeoutExpired) as error:
            outcome = " ".join(str(error).split())
        if not cell.is_file():
            raise WorkloadError(f"{cell.relative_to(ROOT)} is missing and `{' '.join(command)}` did not write it "
                                f"({outcome})")
    return cell


def cell_of(block, sizes, sizes_path, extracted, folder):
    """The netlist a run simulates: the extraction with --extracted, else the given sizes file's own cell rendered
    into folder, else cells/NAME.spice of the design's sizes."""
    if extracted or sizes_path is None:
        return cell_for(block, extracted)
    return render.render_cell(sizes, folder, source=sizes_path)


def workers_from(text):
    try:
        count = int(text)
    except (TypeError, ValueError):
        raise units.UnitError(f"--workers {text!r} is not a whole number") from None
    if count < 1:
        raise units.UnitError(f"--workers {text!r} must be at least 1")
    return count


def command(args):
    if args.block not in BLOCKS:
        raise WorkloadError(f"unknown block {args.block!r}; known: {', '.join(BLOCKS)}")
    workloads = parse(args.dc, args.pulses, args.ripple)
    chosen = corners_module.select(corners_module.load(args.block), args.corner)
    workers = workers_from(args.workers)
    sizes = render.sizes_for(args.block, args.sizes)
    workdir = Path(args.workdir)
    cell = cell_of(args.block, sizes, args.sizes, args.extracted, workdir / "cell")
    workdir.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()

    kinds = ("onset", "pulses", "hold", "dc", "ripple")
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for kind in kinds:
            for corner in chosen:
                folder = workdir / corner["name"] / kind
                if kind == "onset":
                    job = (run_onset, sizes, corner, folder, cell)
                elif kind == "pulses":
                    job = (run_pulses, sizes, corner, folder, cell, workloads.pulses, workloads.pulse_rate)
                elif kind == "hold":
                    job = (run_hold, sizes, corner, folder, cell)
                elif kind == "dc":
                    job = (run_dc, sizes, corner, folder, cell, workloads.dc)
                else:
                    job = (run_ripple, sizes, corner, folder, cell, workloads.ripple_v, workloads.ripple_hz)
                jobs[(kind, corner["name"])] = pool.submit(attempt, *job)
        results = {kind: {corner["name"]: jobs[(kind, corner["name"])].result() for corner in chosen}
                   for kind in kinds}

        windows = {name: window(results["onset"][name], results["hold"][name]) for name in results["onset"]}
        notes, sweeps, plotted = [], {}, []
        try:
            highest, lowest = bounds(windows)
        except WorkloadError as error:
            notes.append(f"no plot: {error}")
        else:
            notes.append(f"highest onset at {highest} ({windows[highest]['onset'][1] * 1e9:.1f} nA), lowest "
                         f"holding current at {lowest} ({windows[lowest]['hold'][0] * 1e9:.1f} nA)")
            for name in dict.fromkeys(["tt", highest, lowest]):
                if name not in windows:
                    notes.append(f"{name} is not among the chosen corners")
                elif "error" in windows[name]:
                    sweeps[name] = {"error": f"no window: {windows[name]['error']}"}
                elif not sweep_points(windows[name]):
                    notes.append(f"the window is shut at {name}; nothing to sweep")
                else:
                    plotted.append(name)
            by_name = {corner["name"]: corner for corner in chosen}
            sweep_jobs = {name: pool.submit(attempt, run_sweep, sizes, by_name[name], workdir / name / "sweep",
                                            cell, sweep_points(windows[name]))
                          for name in plotted}
            sweeps.update({name: job.result() for name, job in sweep_jobs.items()})
    drawn = [name for name in plotted if "error" not in sweeps[name]]
    if drawn:
        path = workdir / f"{args.block}-rate.png"
        plot({name: sweeps[name] for name in drawn}, windows, path)
        notes.append(f"plot: {path}")

    view = "extracted netlist" if args.extracted else "schematic"
    sections = [f"## nonfire bench {args.block} on the {view} ({cell})\n\n"
                f"Corners {', '.join(corner['name'] for corner in chosen)}; {workers} workers."]
    sections += dc_tables(results["dc"], workloads)
    sections.append(pulse_table(results["pulses"], workloads))
    sections.append(ripple_table(results["ripple"], workloads))
    sections.append(window_table(windows))
    sections.append(sweep_table(sweeps, notes))
    sections.append(f"wall time {time.monotonic() - began:.0f} s")
    text = "\n\n".join(sections)
    print(text)
    render.write(workdir / "bench.md", text + "\n")

    failures = [found for kind in kinds for found in results[kind].values() if "error" in found]
    failures += [found for found in sweeps.values() if "error" in found]
    failures += [note for note in notes if note.startswith("no plot")]
    return 1 if failures else 0
