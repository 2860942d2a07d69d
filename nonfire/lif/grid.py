import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nonfire import render, spec as spec_module
from nonfire.lif import search

# finer than the search: the spike bench at the sign-off step, bisections one step longer
GRID = search.Settings(spike_step="2n", onset_steps=6, hold_steps=6)


def cells(processes, temps, supplies, sheets):
    """(process, temp, vdd, sheet) of every cell: every sheet at the extreme temperatures, nominal between."""
    temps = sorted(temps)
    found = []
    for process in processes:
        for temp in temps:
            chosen = sheets if temp in (temps[0], temps[-1]) else ["nominal"]
            for sheet in chosen:
                for vdd in supplies:
                    found.append((process, temp, vdd, sheet))
    return found


def decks(grid_cells):
    """The points of every (process, sheet, temperature) deck, three per cell."""
    found = {}
    for process, temp, vdd, sheet in grid_cells:
        group = found.setdefault((process, sheet, temp), [])
        for kind in ("spike", "onset", "hold"):
            group.append(search.Point(kind, process, temp, vdd, sheet, 1.0, 1.0, 1.0))
    return found


def run(sizes, grid_cells, workdir, input_amps, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {key: pool.submit(search.run_process, sizes, key[0], group,
                                 Path(workdir) / f"{key[0]}_{key[1]}_{key[2]:g}", input_amps, GRID,
                                 search.SHEET_FILES[key[1]])
                for key, group in decks(grid_cells).items()}
        results = {}
        for job in jobs.values():
            results.update(job.result())
    return results


def marked(text, missed):
    return f"**{text} miss**" if missed else text


def table(grid_cells, results, targets):
    """One row per cell; a figure that misses its target is bold and says so."""
    lines = ["| process | temp C | vdd V | sheet | rS Mohm | onset nA | hold nA | swing V | cycles | energy pJ "
             "| interval us | out peak | I2 window |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    misses = {}
    settings = GRID
    for process, temp, vdd, sheet in grid_cells:
        spike = results[search.Point("spike", process, temp, vdd, sheet, 1.0, 1.0, 1.0)]
        onset = results[search.Point("onset", process, temp, vdd, sheet, 1.0, 1.0, 1.0)]["onset_na"]
        hold = results[search.Point("hold", process, temp, vdd, sheet, 1.0, 1.0, 1.0)]["hold_na"]
        point = search.Point("spike", process, temp, vdd, sheet, 1.0, 1.0, 1.0)
        found = search.margins(point, spike, targets)
        row = [process, f"{temp:g}", f"{vdd:g}", sheet, f"{spike['rs_mohm']:.3g}"]

        if onset[1] >= settings.onset_range[1] * 1e9 * 0.999:
            text = f"above {onset[0]:.1f}"
        elif onset[0] <= settings.onset_range[0] * 1e9 * 1.001:
            text = f"below {onset[1]:.1f}"
        else:
            text = f"{(onset[0] + onset[1]) / 2:.1f}"
        row.append(marked(text, onset[1] > targets["onset_na"]))
        if hold[0] <= settings.hold_range[0] * 1e9 * 1.001:
            text = f"below {hold[1]:.0f}"
        elif hold[1] >= settings.hold_range[1] * 1e9 * 0.999:
            text = f"above {hold[0]:.0f}"
        else:
            text = f"{(hold[0] + hold[1]) / 2:.0f}"
        row.append(marked(text, hold[0] < targets["hold_na"]))
        row.append(marked(f"{spike['swing_v']:.3f}", found["swing"] < 0))
        row.append(marked(str(spike["cycles"]), found["cycles"] < 0))
        row.append(marked(f"{spike['energy_pj']:.3f}" if "energy_pj" in spike else "-", found["energy"] < 0))
        row.append(marked(f"{spike['interval_us']:.2f}" if "interval_us" in spike else "-", found["interval"] < 0))
        row.append(marked(f"{spike['out_peak_ratio']:.3f}", found["out_peak"] < 0))
        window = (found["i2_window"] + 1) * targets["i2_window"]
        row.append(marked(f"{window:.2f}" if found["i2_window"] > -1 else "-", found["i2_window"] < 0))
        for name, missed in (("onset", onset[1] > targets["onset_na"]), ("hold", hold[0] < targets["hold_na"]),
                             ("swing", found["swing"] < 0), ("cycles", found["cycles"] < 0),
                             ("energy", found["energy"] < 0), ("interval", found["interval"] < 0),
                             ("out peak", found["out_peak"] < 0),
                             ("I2 window", found["i2_window"] < 0)):
            if missed:
                misses.setdefault(name, []).append(f"{process} {temp:g} C {vdd:g} V {sheet}")
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines), misses


def command(args):
    spec = spec_module.load(args.spec)
    sizes = render.sizes_for("lif", args.sizes)
    processes = search.parse_list(args.corners, "corner")
    unknown = [name for name in processes if name not in search.PROCESSES]
    if unknown:
        raise search.SearchError(f"unknown process corner {unknown[0]!r}; known: {', '.join(search.PROCESSES)}")
    temps = search.parse_list(args.temps, "temperature", float)
    grid_cells = cells(processes, temps, spec.supplies, spec.sheets)
    began = time.monotonic()
    results = run(sizes, grid_cells, args.workdir, spec.targets["input_na"] * 1e-9, args.workers)
    text, misses = table(grid_cells, results, spec.targets)
    lines = [text, "", f"{len(grid_cells)} cells, {time.monotonic() - began:.0f} s"]
    if misses:
        for name, where in misses.items():
            lines.append(f"- {name} misses its target in {len(where)} cells: {', '.join(where)}")
    else:
        lines.append("- every cell meets every target")
    output = "\n".join(lines)
    print(output)
    Path(args.workdir).mkdir(parents=True, exist_ok=True)
    (Path(args.workdir) / "grid.md").write_text(output + "\n")
    return 0
