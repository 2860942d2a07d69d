"""nonfire crossings --full: the spike bench at every cell that the specification's ranges allow.

Five processes, three temperatures, three supplies, three resistor sheets and
three cap sheets, each cell with the kit's rS and with the silicon's. Every
cell also runs at 0 nA from its operating point. The onset and the holding
current are bisected at the cells that bound them: per rS, the cells whose
first spike comes last (silent ones first) and those with the longest
interval.
"""
import itertools
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from nonfire import ROOT, measure, render, spec as spec_module, spice
from nonfire.lif import benches, crossings, silicon_rs, stage, workloads

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 85)
SHEETS = ("low", None, "high")      # None is the kit's nominal file
KINDS = ("kit", "silicon")
FIRST_SPIKE_US = 4.0                # the plan's budget for leaving the operating point, no kick
BOUNDING = 3                        # cells per rS and per end of the window that are bisected

# QUIET RUNS
QUIET_STOP = 10e-6
KICK_A, KICK_START, KICK_WIDTH = 2e-6, 1e-6, 400e-9
KICK_SETTLE = 300e-9                # a spike that the kick started may rise after it ends
QUIET_COLUMNS = ("time", "v(vmem)", "v(out)", "v(vdd)", "v(xdut.ng)")


class FullGridError(ValueError):
    pass


# CELLS
def processes_from(text):
    names = [name for name in (text or "").split(",") if name]
    unknown = [name for name in names if name not in PROCESSES]
    if not names or unknown:
        raise FullGridError(f"unknown process {', '.join(unknown) or '(none named)'}; known: {', '.join(PROCESSES)}")
    return names


def cells(processes, supplies):
    """Every combination of process, temperature, supply, resistor sheet and cap sheet."""
    return [crossings.case(process, temp, vdd, res, cap)
            for process, temp, vdd, res, cap in itertools.product(processes, TEMPS, supplies, SHEETS, SHEETS)]


# QUIET BENCH
def spikes_after(table, after):
    """Output rises at or after a time; the level is half of vdd at the pin."""
    vdd_pin = float(np.mean(table["v(vdd)"]))
    if vdd_pin <= 0:
        raise measure.MeasureError(f"vdd at the pin is {vdd_pin} V")
    rises = measure.crossings(table["time"], table["v(out)"], 0.5 * vdd_pin, rising=True)
    return int(np.sum(rises >= after))


def quiet_report(folder, kick):
    """{"spikes": output rises after the kick (or in the whole run), "forced": rises during the kick}."""
    table = measure.read_table(Path(folder) / "quiet.txt", QUIET_COLUMNS)
    if table["time"][-1] < QUIET_STOP * 0.999:
        raise measure.MeasureError(f"{folder}: the run ends at {table['time'][-1] * 1e6:.2f} us")
    # a run that starts from or steps to a point beyond the rails shows no spike and decides nothing
    excess = stage.rail_excess(table, nodes=measure.START_NODES)
    if excess > stage.RAIL_LIMIT:
        raise measure.MeasureError(f"{folder}: vmem or ng goes {excess:.3f} V beyond a rail, over "
                                   f"{stage.RAIL_LIMIT} V, so the run decides nothing")
    if not kick:
        return {"spikes": spikes_after(table, table["time"][0])}
    after = KICK_START + KICK_WIDTH + KICK_SETTLE
    forced = spikes_after(table, KICK_START) - spikes_after(table, after)
    if forced < 1:
        raise measure.MeasureError(f"{folder}: the kick forced no spike, so the run after it decides nothing")
    return {"spikes": spikes_after(table, after), "forced": forced}


def run_quiet(sizes, one, folder, cell, input_a=0.0, kick=False):
    folder = spice.fresh(folder)
    deck = spice.corner_deck("benches/quiet.sp.j2", "quiet.sp", one, folder, cell, input=f"{input_a:g}",
                             input_na=f"{input_a * 1e9:g}", kick=f"{KICK_A:g}" if kick else "",
                             kick_start=f"{KICK_START:g}", kick_width=f"{KICK_WIDTH:g}", stop=f"{QUIET_STOP:g}",
                             **sizes)
    spice.ngspice(deck, folder)
    return quiet_report(folder, kick)


# ONE RUN
def cell_for(kind, one, folder, cell):
    return cell if kind == "kit" else crossings.silicon_cell(one, Path(folder) / "cell", cell)


def stage_kind(sizes):
    return sizes.get("stage", {}).get("kind", "thyristor")


def run_spike(sizes, one, folder, cell, kind):
    """The spike bench from the operating point, with the reset's timing where the stage has a reset."""
    probe = stage_kind(sizes) != "thyristor"
    if kind == "kit":
        figures = benches.run_spike(sizes, one, folder, cell, from_zero=False, reset_probe=probe)
    else:
        figures = silicon_rs.run(sizes, one, folder, cell, reset_probe=probe)
    if probe:
        with_vs = stage_kind(sizes) == "reset_vs"
        try:
            figures.update(stage.reset_timing(folder, sizes["mirror"]["k"], with_vs=with_vs))
        except stage.StageError as error:
            # a silent or latched run has no reset to time; the cell misses, its other figures stand
            figures["reset_timing"] = " ".join(str(error).split())
            figures["rail_excess_v"] = stage.rail_excess(stage.read(folder, with_vs))
    return figures


def run_zero(sizes, one, folder, cell, kind):
    folder = spice.fresh(folder)
    return run_quiet(sizes, one, folder / "run", cell_for(kind, one, folder, cell))


JOBS = {"spike": run_spike, "zero": run_zero}


def attempt(function, *args, **keywords):
    try:
        return function(*args, **keywords)
    except (RuntimeError, measure.MeasureError, OSError) as error:
        return {"error": " ".join(str(error).split())}


# BOUNDING CELLS
def bounding(listed, results, kind, count=BOUNDING):
    """(cells whose first spike comes last, silent first; cells with the longest interval), count of each."""
    firing = [(one, results[(one["name"], kind, "spike")]) for one in listed]
    firing = [(one, figures) for one, figures in firing if "error" not in figures]
    late = sorted(firing, key=lambda pair: (pair[1].get("first_spike_us") is not None,
                                            -(pair[1].get("first_spike_us") or 0.0), pair[0]["name"]))
    slow = sorted([pair for pair in firing if pair[1].get("interval_us") is not None],
                  key=lambda pair: (-pair[1]["interval_us"], pair[0]["name"]))
    return [one for one, _ in late[:count]], [one for one, _ in slow[:count]]


# REPORT
def verdict(figures, zero, rows):
    if "error" in figures:
        return "failed"
    missed = crossings.misses(figures, rows)
    first = figures.get("first_spike_us")
    if first is None or first > FIRST_SPIKE_US:
        missed.append("first spike")
    if "error" in zero or zero["spikes"] != 0:
        missed.append("zero input")
    if figures.get("rail_excess_v", 0.0) > stage.RAIL_LIMIT:
        missed.append("beyond a rail")
    if "reset_timing" in figures:
        missed.append("reset timing")
    return "meets" if not missed else "misses " + ", ".join(missed)


COLUMNS = (("cycles", "{}"), ("swing_v", "{:.3f}"), ("energy_pj", "{:.3f}"), ("out_peak_ratio", "{:.3f}"),
           ("interval_us", "{:.3f}"), ("first_spike_us", "{:.2f}"))
RESET_COLUMNS = (("reset_delay_max_ns", "{:.0f}"), ("rail_excess_v", "{:.3f}"))


def row(one, kind, figures, zero, rows):
    sheet = lambda value: value or "nom"
    head = [one["name"], one["process"], f"{one['temp']:g}", f"{one['vdd']:g}", sheet(one["res"]), sheet(one["cap"])]
    if "error" in figures:
        return head + [kind, "failed: " + figures["error"]] + [""] * (len(COLUMNS + RESET_COLUMNS) + 2)
    if kind == "silicon":
        label, rs = f"silicon x{figures['rs_factor']:.3f}", figures["rs_ohm"] / 1e6
    else:
        label, rs = "kit", figures["rs_mohm"]
    shown = ["-" if figures.get(name) is None else form.format(figures[name]) for name, form in COLUMNS + RESET_COLUMNS]
    zero_shown = zero["error"] if "error" in zero else str(zero["spikes"])
    return head + [label] + shown + [zero_shown, f"{rs:.2f}", verdict(figures, zero, rows)]


def table(listed, results, rows, only_misses=False):
    head = ["cell", "process", "temp C", "vdd V", "res", "cap", "rS"] + [name for name, _ in COLUMNS + RESET_COLUMNS] \
        + ["spikes at 0 nA", "rS Mohm", "rows 1, 2, 5, 6, first spike, zero input, rails"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for one in listed:
        for kind in KINDS:
            cells_shown = row(one, kind, results[(one["name"], kind, "spike")], results[(one["name"], kind, "zero")],
                              rows)
            if only_misses and cells_shown[-1] == "meets":
                continue
            lines.append("| " + " | ".join(cells_shown) + " |")
    return "\n".join(lines)


WORST = (("cycles", min), ("swing_v", min), ("energy_pj", max), ("out_peak_ratio", min), ("interval_us", max),
         ("first_spike_us", max))


def summary(listed, results, rows):
    """Per rS: cells that miss each check and the worst figure of each column with its cell."""
    lines = ["| rS | cells | meet all | " + " | ".join(f"worst {name}" for name, _ in WORST) + " | spikes at 0 nA |",
             "|---" * (len(WORST) + 4) + "|"]
    for kind in KINDS:
        runs = [(one, results[(one["name"], kind, "spike")], results[(one["name"], kind, "zero")]) for one in listed]
        meeting = sum(verdict(figures, zero, rows) == "meets" for _, figures, zero in runs)
        shown = []
        for name, pick in WORST:
            values = [(figures[name], one["name"]) for one, figures, _ in runs if figures.get(name) is not None]
            if not values:
                shown.append("-")
                continue
            value, where = pick(values, key=lambda pair: pair[0])
            shown.append(f"{value:.3g} ({where})")
        firing = [one["name"] for one, _, zero in runs if "error" in zero or zero["spikes"]]
        lines.append(f"| {kind} | {len(runs)} | {meeting} | " + " | ".join(shown)
                     + f" | {len(firing)} cells fire or failed |")
    counts = {}
    for one in listed:
        for kind in KINDS:
            result = verdict(results[(one["name"], kind, "spike")], results[(one["name"], kind, "zero")], rows)
            for missed in result.replace("misses ", "").split(", ") if result != "meets" else []:
                counts[(kind, missed)] = counts.get((kind, missed), 0) + 1
    lines += ["", "| rS | check | cells that miss it |", "|---|---|---|"]
    lines += [f"| {kind} | {check} | {count} |" for (kind, check), count in sorted(counts.items())]
    return "\n".join(lines)


# COMMAND
def checked(args):
    """(block, processes, workers, sizes, cell source) or a one-line error, before anything is written."""
    if args.block != "lif":
        raise FullGridError(f"unknown block {args.block!r}; known: lif")
    processes = processes_from(args.processes)
    workers = workloads.workers_from(args.workers)
    if getattr(args, "options", None) is not None:
        spice.study_options(args.options)
    sizes = render.sizes_for(args.block, args.sizes)
    rows = crossings.limits()
    return processes, workers, sizes, rows


def command(args):
    processes, workers, sizes, rows = checked(args)
    workdir = Path(args.workdir)
    if args.extracted:
        cell = workloads.cell_for(args.block, True)
        if stage_kind(sizes) != "thyristor":
            cell = stage.probed_netlist(cell, workdir / "cell")
    elif args.sizes:
        cell = render.render_cell(sizes, workdir / "cell", source=args.sizes)
    else:
        cell = workloads.cell_for(args.block, False)
    listed = cells(processes, spec_module.load(ROOT / "specs" / "lif.toml").supplies)
    workdir.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    keys = [(one["name"], kind, job) for one in listed for kind in KINDS for job in JOBS]
    known = {one["name"]: one for one in listed}
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(attempt, JOBS[job], sizes, known[name], workdir / name / f"{job}_{kind}", cell,
                               kind): (name, kind, job) for name, kind, job in keys}
        for done, future in enumerate(as_completed(futures), start=1):
            key = futures[future]
            results[key] = future.result()
            state = "failed" if "error" in results[key] else "done"
            print(f"run {done}/{len(keys)} {key[0]} {key[1]} {key[2]} {state}, "
                  f"{time.monotonic() - began:.0f} s", flush=True)
        windows, reasons = {}, {}
        for kind in KINDS:
            late, slow = bounding(listed, results, kind)
            for one, why in [(one, "last first spike") for one in late] + [(one, "longest interval") for one in slow]:
                reasons.setdefault((one["name"], kind), []).append(why)
        # a holding current above the bisection's range is open above, not undecided
        window_jobs = {pool.submit(attempt, crossings.run_window, sizes, known[name], workdir / name / f"window_{kind}",
                                   cell, kind, open_high=True): (name, kind, " and ".join(why))
                       for (name, kind), why in reasons.items()}
        for future in as_completed(window_jobs):
            windows[window_jobs[future]] = future.result()
    view = "extracted netlist" if args.extracted else "schematic"
    text = (f"Full grid on the {view}: {len(listed)} cells, each with the kit's rS and with the silicon's, "
            f"{len(keys)} runs (the spike bench from the operating point, 15 us at 100 nA, and a 10 us run at "
            f"0 nA); {workers} workers, {time.monotonic() - began:.0f} s. {spice.startup_note()}\n\n"
            "## Summary\n\n" + summary(listed, results, rows) + "\n\n"
            "## DC window at the bounding cells\n\n" + window_table(windows) + "\n\n"
            "## Cells that miss a check\n\n" + table(listed, results, rows, only_misses=True) + "\n\n"
            "## Every cell\n\n" + table(listed, results, rows) + "\n")
    (workdir / "fullgrid.md").write_text(text)
    print(f"wrote {workdir / 'fullgrid.md'}")
    failed = [key for key, found in list(results.items()) + list(windows.items()) if "error" in found]
    return 1 if failed else 0


def window_table(windows):
    lines = ["| cell | rS | why | onset nA | hold nA |", "|---|---|---|---|---|"]
    for (name, kind, why), found in sorted(windows.items()):
        lines.append("| " + " | ".join([name, kind, why] + crossings.window_cells(found)) + " |")
    return "\n".join(lines)
