"""nonfire candidate: the checks of a firing stage beyond the full grid.

At the binding cells, with the kit's rS and with the silicon's: the spike
bench (with the reset's timing where the stage has one), the DC window, and
quiet runs at 0 nA and at half the onset, each from the operating point and
after one forced spike. At ff_hot and ss_cold: the spike bench over the
kit's mismatch, one sample per seed.
"""
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from nonfire import corners as corners_module, render, spice
from nonfire.lif import benches, crossings, fullgrid, stage, workloads

MISMATCH_CORNERS = ("ff_hot", "ss_cold")
PORTS = ("vmem", "out", "ibias", "vdd", "vss")
SIGNOFF_CELLS = ("tt", "ss_cold", "ff_hot", "fs_hot")
CROSSING_CELLS = (("sf", 85, 1.62, "high", "high"), ("sf", 85, 1.98, "high", "high"), ("ss", 85, 1.62, "high", "high"),
                  ("fs", 85, 1.62, "low", "high"))
QUIET = (("zero", 0.0, False), ("zero_forced", 0.0, True), ("half", 0.5, False), ("half_forced", 0.5, True))


class CandidateError(ValueError):
    pass


def binding_cells():
    signoff = corners_module.load("lif")
    listed = []
    for name in SIGNOFF_CELLS:
        one = crossings.case(signoff[name]["process"], signoff[name]["temp"], signoff[name]["vdd"],
                             signoff[name].get("res"), signoff[name].get("cap"))
        one["name"] = name
        listed.append(one)
    return listed + [crossings.case(*key) for key in CROSSING_CELLS]


def spike_with_timing(sizes, one, folder, cell, kind):
    """The spike bench with the reset's timing, and VS's margin to its critical value where the stage has VS."""
    figures = fullgrid.run_spike(sizes, one, folder, cell, kind)
    if fullgrid.stage_kind(sizes) == "reset_vs":
        figures.update(stage.vs_margin(sizes, one, Path(folder) / "devices", figures["vs_op_v"]))
    return figures


def run_cell(sizes, one, folder, cell, kind):
    """Every check at one cell and rS; the quiet runs at half the onset take the top of its bracket."""
    folder = spice.fresh(folder)
    found = {"spike": fullgrid.attempt(spike_with_timing, sizes, one, folder / "spike", cell, kind),
             "window": fullgrid.attempt(crossings.run_window, sizes, one, folder / "window", cell, kind,
                                        open_high=True)}
    run_cell_of = fullgrid.cell_for(kind, one, folder, cell)
    for name, share, kick in QUIET:
        if share and "error" in found["window"]:
            found[name] = {"error": "no onset, so no half of it"}
            continue
        input_a = share * found["window"]["onset"][1] if share else 0.0
        found[name] = fullgrid.attempt(fullgrid.run_quiet, sizes, one, folder / name, run_cell_of, input_a, kick)
    return found


def run_sample(sizes, corner, seed, folder, cell):
    return benches.run_spike(sizes, dict(corner, mismatch_seed=seed), folder, cell, from_zero=False)


# REPORT
def cell_row(one, kind, found):
    spike_figures, window = found["spike"], found["window"]
    shown = [one["name"], kind]
    if "error" in spike_figures:
        shown += ["failed: " + spike_figures["error"]] + [""] * 6
    else:
        shown += ["-" if spike_figures.get(name) is None else form.format(spike_figures[name])
                  for name, form in fullgrid.COLUMNS]
    shown.append(window["error"] if "error" in window else " / ".join(crossings.window_cells(window)))
    for name, _, kick in QUIET:
        result = found[name]
        shown.append("failed: " + result["error"] if "error" in result else
                     str(result["spikes"]) + (f" (forced {result['forced']})" if kick else ""))
    if "reset_timing" in spike_figures:
        shown += ["no reset timed: " + spike_figures["reset_timing"], "-", f"{spike_figures['rail_excess_v']:.3f}"]
    elif "reset_delay_max_ns" in spike_figures:
        shown += [f"{spike_figures['reset_delay_min_ns']:.0f} to {spike_figures['reset_delay_max_ns']:.0f}",
                  f"{spike_figures['m3_at_latest_rest_na']:.0f}", f"{spike_figures['rail_excess_v']:.3f}"]
    else:
        shown += ["-", "-", "-"]
    shown.append(f"{spike_figures['vs_margin_v']:.3f}" if "vs_margin_v" in spike_figures else "-")
    return shown


def cell_table(listed, results):
    head = ["cell", "rS"] + [name for name, _ in fullgrid.COLUMNS] + \
        ["onset / hold nA", "spikes at 0 nA", "at 0 nA after a forced spike", "at half the onset",
         "at half the onset after a forced spike", "reset after VREST ns", "M3 at VREST nA",
         "beyond a rail V", "VS margin V"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for one in listed:
        for kind in fullgrid.KINDS:
            lines.append("| " + " | ".join(cell_row(one, kind, results[(one["name"], kind)])) + " |")
    return "\n".join(lines)


def mismatch_table(samples, results, rows):
    lines = ["| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | "
             "samples that miss rows 1, 2, 5 or 6 | failed |", "|---|---|---|---|---|---|---|---|"]
    for name in MISMATCH_CORNERS:
        runs = [results[(name, seed)] for seed in range(1, samples + 1)]
        done = [figures for figures in runs if "error" not in figures]
        pick = lambda figure, how: (f"{how(figures[figure] for figures in done if figure in figures):.3g}"
                                    if any(figure in figures for figures in done) else "-")
        lines.append(f"| {name} | {samples} | {sum(figures['cycles'] >= 3 for figures in done)} | "
                     f"{pick('cycles', min)} | {pick('swing_v', min)} | {pick('energy_pj', max)} | "
                     f"{sum(bool(crossings.misses(figures, rows)) for figures in done)} | {len(runs) - len(done)} |")
    return "\n".join(lines)


# COMMAND
def given_netlist(path):
    """A netlist to run in place of the rendered cell, such as an extraction; it must hold the lif subcircuit."""
    path = Path(path).resolve()
    if not path.is_file():
        raise CandidateError(f"netlist {path} not found")
    lines = path.read_text(errors="replace").lower().splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if fields[:2] == [".subckt", "lif"]:
            # a port list may go on over '+' lines, with comment lines between them as ngspice allows
            for more in lines[number + 1:]:
                if more.startswith("*") or not more.strip():
                    continue
                if not more.startswith("+"):
                    break
                fields += more[1:].split()
            if fields[2:] != list(PORTS):
                raise CandidateError(f"netlist {path}: lif has the ports {' '.join(fields[2:])}, not {' '.join(PORTS)}")
            return path
    raise CandidateError(f"netlist {path} holds no .subckt lif")


def command(args):
    if args.block != "lif":
        raise CandidateError(f"unknown block {args.block!r}; known: lif")
    if args.samples < 1:
        raise CandidateError(f"--samples {args.samples} must be at least 1")
    workers = workloads.workers_from(args.workers)
    if getattr(args, "options", None) is not None:
        spice.study_options(args.options)
    sizes = render.sizes_for(args.block, args.sizes)
    rows = crossings.limits()
    workdir = Path(args.workdir)
    if args.netlist:
        cell = given_netlist(args.netlist)
        if fullgrid.stage_kind(sizes) != "thyristor":
            cell = stage.probed_netlist(cell, workdir / "cell")
    else:
        cell = render.render_cell(sizes, workdir / "cell", source=args.sizes)
    listed = binding_cells()
    signoff = corners_module.load("lif")
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(fullgrid.attempt, run_cell, sizes, one, workdir / one["name"] / kind, cell, kind):
                ("cell", one["name"], kind) for one in listed for kind in fullgrid.KINDS}
        jobs.update({pool.submit(fullgrid.attempt, run_sample, sizes, signoff[name], seed,
                                 workdir / "mismatch" / f"{name}_{seed:02d}", cell): ("sample", name, seed)
                     for name in MISMATCH_CORNERS for seed in range(1, args.samples + 1)})
        cells, samples = {}, {}
        for done, future in enumerate(as_completed(jobs), start=1):
            what, name, which = jobs[future]
            (cells if what == "cell" else samples)[(name, which)] = future.result()
            print(f"job {done}/{len(jobs)} {what} {name} {which}, {time.monotonic() - began:.0f} s", flush=True)
    failed = [key for key, found in cells.items() if "error" in found]
    for key in failed:
        cells[key] = {part: cells[key] for part in ("spike", "window") + tuple(name for name, _, _ in QUIET)}
    view = f"the netlist {args.netlist}" if args.netlist else "the schematic"
    text = (f"Candidate checks of {args.sizes or 'designs/lif.sizes.toml'} (stage "
            f"{sizes.get('stage', {}).get('kind', 'thyristor')}, k = {sizes['mirror']['k']}) on {view}; "
            f"{workers} workers, {time.monotonic() - began:.0f} s. {spice.startup_note()}\n\n"
            "## Binding cells\n\n" + cell_table(listed, cells) + "\n\n"
            f"## Mismatch, {args.samples} samples per corner, kit's rS\n\n"
            + mismatch_table(args.samples, samples, rows) + "\n")
    (workdir / "candidate.md").write_text(text)
    print(text, end="")
    broken = [key for key, found in cells.items() if any("error" in part for part in found.values())] + \
        [key for key, found in samples.items() if "error" in found]
    return 1 if broken else 0
