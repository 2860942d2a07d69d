"""nonfire crossings: the spike bench at the crossings that the specification's ranges allow.

The seven sign-off corners pair the sheet and the cap with the process. The
crossings (shared plan, section 4) pair them against it, and add the silicon's
temperature factor of rS, which ngspice drops. Each case runs twice: with the
kit's rS, and with every xhigh_po length scaled as the bench spike_silicon_rs
does. Rows 1, 2, 5 and 6 are judged with the limits of signoff/lif.limits.toml.
"""
import math
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nonfire import ROOT, corners as corners_module, measure, render, spec as spec_module, spice
from nonfire.lif import benches, silicon_rs, workloads

SLOW_NFET = ("ss", "fs")            # the kit's fs loads a slow nfet and a fast pfet
FAST_NFET = ("ff", "sf")
COLD, HOT = -40, 85
ROWS = ("swing", "reset", "energy", "output")   # rows 1, 2, 5 and 6, all from the spike bench


class CrossingError(RuntimeError):
    pass


def case(process, temp, vdd, res, cap):
    return {"name": f"{process}_{temp:g}C_{vdd:g}V_r{res or 'nom'}_c{cap or 'nom'}", "process": process,
            "temp": temp, "vdd": vdd, "res": res, "cap": cap}


def opposite(sheet):
    return {"low": "high", "high": "low"}[sheet]


def supply_range(path=None):
    """(lowest, highest) supply of the spec file, specs/lif.toml unless named."""
    supplies = spec_module.load(path or ROOT / "specs" / "lif.toml").supplies
    return min(supplies), max(supplies)


def cases(signoff_corners, supplies=None):
    """[(case, [groups])], each case once, in the order the groups first name it."""
    low_vdd, high_vdd = supplies or supply_range()
    listed = []

    def add(group, one):
        for known, groups in listed:
            if all(known[key] == one[key] for key in ("process", "temp", "vdd", "res", "cap")):
                if group not in groups:
                    groups.append(group)
                return
        listed.append((one, [group]))

    for corner in signoff_corners:
        one = case(corner["process"], corner["temp"], corner["vdd"], corner.get("res"), corner.get("cap"))
        one["name"] = corner["name"]
        add("sign-off corner", one)
    for sheet in ("low", "high"):
        add("slow and cold", case("ss", COLD, low_vdd, sheet, sheet))
        add("fast and hot at low supply", case("ff", HOT, low_vdd, sheet, sheet))
    for process in ("tt",) + SLOW_NFET + FAST_NFET:
        sheets = ("low", "high") if process == "tt" else ("low",) if process in SLOW_NFET else ("high",)
        for temp in (COLD, HOT):
            for vdd in (low_vdd, high_vdd):
                for sheet in sheets:
                    add("sheet against the process", case(process, temp, vdd, sheet, sheet))
    for corner in signoff_corners:
        res = corner.get("res")
        for cap in (("low", "high") if res is None else (opposite(res),)):
            add("cap against the sheet", case(corner["process"], corner["temp"], corner["vdd"], res, cap))
    return listed


def limits(path=None):
    """{row: (figure, min, max)} of rows 1, 2, 5 and 6 from the locked limits."""
    path = Path(path or ROOT / "signoff" / "lif.limits.toml")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None
    found = {}
    for row in data.get("spec", []):
        if row.get("name") in ROWS:
            figure = row.get("figure", "")
            if not figure.startswith("spike."):
                raise CrossingError(f"{path}: row {row['name']} is not a spike bench figure ({figure!r})")
            found[row["name"]] = (figure.split(".", 1)[1], row.get("min"), row.get("max"))
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise CrossingError(f"{path}: rows {missing} are missing")
    return found


def misses(figures, rows):
    """Rows that the figures miss; a figure the run did not give is a miss."""
    missed = []
    for name, (figure, low, high) in rows.items():
        value = figures.get(figure)
        if value is None or (low is not None and value < low) or (high is not None and value > high):
            missed.append(name)
    return missed


def run_case(sizes, one, folder, cell, from_zero=True):
    """The spike bench with the kit's rS (and, with from_zero, a second run from vmem = 0) and with the silicon's."""
    corner = dict(one)
    kit = benches.run_spike(sizes, corner, Path(folder) / "kit", cell, from_zero=from_zero)
    silicon = silicon_rs.run(sizes, corner, Path(folder) / "silicon", cell)
    return {"kit": kit, "silicon": silicon}


def silicon_cell(one, folder, cell):
    """A copy of the cell with every xhigh_po length times the silicon's factor at the case; returns its path."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / spice.model_header(one, folder)
    return silicon_rs.scaled_cell(folder, header, cell, one["temp"])[0]


def run_window(sizes, one, folder, cell, kind, open_high=False):
    """The onset and the holding current of nonfire bench's DC window, with the kit's rS or the silicon's.

    open_high lets a holding current above the bisection's range read as (its top, inf).
    """
    folder = spice.fresh(folder)
    if kind == "silicon":
        cell = silicon_cell(one, folder / "cell", cell)
    found = workloads.run_onset(sizes, one, folder / "onset", cell)
    found.update(workloads.run_hold(sizes, one, folder / "hold", cell, open_high=open_high))
    return found


def window_cells(found):
    """The onset and holding current of a window as two table cells, or its error."""
    if "error" in found:
        return [f"failed: {found['error']}", ""]
    return [f"above {low * 1e9:.1f}" if math.isinf(high) else f"{low * 1e9:.1f} to {high * 1e9:.1f}"
            for low, high in (found["onset"], found["hold"])]


def window_table(listed, windows):
    lines = ["| case | rS | onset nA | hold nA |", "|---|---|---|---|"]
    for one, _ in listed:
        for kind in ("kit", "silicon"):
            found = windows.get((one["name"], kind))
            if found is not None:
                lines.append("| " + " | ".join([one["name"], kind] + window_cells(found)) + " |")
    return "\n".join(lines)


COLUMNS = (("cycles", "{}"), ("cycles_from_zero", "{}"), ("swing_v", "{:.3f}"), ("energy_pj", "{:.3f}"),
           ("out_peak_ratio", "{:.3f}"), ("interval_us", "{:.3f}"), ("first_spike_us", "{:.2f}"))


def cells_of(figures, rows):
    if "error" in figures:
        return ["failed: " + figures["error"]] + [""] * (len(COLUMNS) + 1)
    shown = []
    for column, form in COLUMNS:
        value = figures.get(column)
        shown.append("-" if value is None else form.format(value))
    missed = misses(figures, rows)
    return shown + [f"{figures['rs_mohm']:.2f}", "meets" if not missed else "misses " + ", ".join(missed)]


def table(listed, results, rows):
    head = ["case", "groups", "process", "temp C", "vdd V", "res", "cap", "rS"] + [name for name, _ in COLUMNS] \
        + ["rS Mohm", "rows 1, 2, 5, 6"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for one, groups in listed:
        for kind in ("kit", "silicon"):
            figures = dict(results[one["name"]].get(kind) or results[one["name"]])
            if kind == "silicon" and "rs_ohm" in figures:
                figures["rs_mohm"] = figures["rs_ohm"] / 1e6
                label = f"silicon x{figures['rs_factor']:.3f}"
            else:
                label = kind
            lines.append("| " + " | ".join([one["name"], "; ".join(groups), one["process"], f"{one['temp']:g}",
                                             f"{one['vdd']:g}", one["res"] or "nom", one["cap"] or "nom", label]
                                            + cells_of(figures, rows)) + " |")
    return "\n".join(lines)


def command(args):
    if args.block != "lif":
        raise CrossingError(f"unknown block {args.block!r}; known: lif")
    rows = limits()
    workers = workloads.workers_from(args.workers)
    sizes = render.sizes_for(args.block, args.sizes)
    workdir = Path(args.workdir)
    cell = workloads.cell_of(args.block, sizes, args.sizes, args.extracted, workdir / "cell")
    listed = cases(corners_module.load(args.block).values())
    workdir.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {one["name"]: pool.submit(run_case, sizes, one, workdir / one["name"], cell) for one, _ in listed}
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except (RuntimeError, measure.MeasureError) as error:
                results[name] = {"error": " ".join(str(error).split())}
        # the window of every case that missed a row, so that a slow start can be told from a stable silence
        missed = [one for one, _ in listed if "error" not in results[one["name"]]
                  and any(misses(results[one["name"]][kind], rows) for kind in ("kit", "silicon"))]
        window_jobs = {(one["name"], kind): pool.submit(run_window, sizes, one,
                                                        workdir / one["name"] / f"window_{kind}", cell, kind,
                                                        open_high=True)
                       for one in missed for kind in ("kit", "silicon")}
        windows = {}
        for key, job in window_jobs.items():
            try:
                windows[key] = job.result()
            except (RuntimeError, measure.MeasureError) as error:
                windows[key] = {"error": " ".join(str(error).split())}
    view = "extracted netlist" if args.extracted else "schematic"
    text = (f"Spike bench from the DC operating point (15 us, 100 nA, 20 fF on out) on the {view}, "
            f"{len(listed)} cases, each with the kit's rS and with the silicon's; {workers} workers, "
            f"{time.monotonic() - began:.0f} s.\n\n" + table(listed, results, rows) + "\n\n"
            f"DC window of each case that missed a row, as `nonfire bench` bisects it from the operating point with "
            f"a 2 nA kick: the onset (the smallest DC input that fires) and the holding current (the largest that "
            f"still gives 2 or more spikes after 5 us of a 10 us run), each the last bracket.\n\n"
            + window_table(listed, windows) + "\n")
    (workdir / "crossings.md").write_text(text)
    print(text, end="")
    failed = [name for name, result in results.items() if "error" in result] + \
        [key for key, found in windows.items() if "error" in found]
    return 1 if failed else 0


# SIGN-OFF
# signoff's corners pair the cap with the sheet, so a crossing case that
# failed is kept as a command bench that builds its own model header per case.
WORST = {"cycles": min, "swing_v": min, "energy_pj": max, "out_peak_ratio": min}


def worst(results):
    """The worst of each row's figure over the cases; a figure that one case lacks is left out, so its row fails."""
    figures = {}
    for figure, pick in WORST.items():
        values = [result.get(figure) for result in results]
        if values and all(value is not None for value in values):
            figures[figure] = pick(values)
    return figures


def figure_name(name, kind, figure):
    return f"{name}_{kind}_{figure}".replace(".", "p").replace("-", "m")


def signoff_main(argv=None):
    """The sign-off command bench spike_crossings: the named cases, each with the kit's rS and the silicon's."""
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        folder, netlist = Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"spike_crossings: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    known = {one["name"]: one for one, _ in cases(corners_module.load("lif").values())}
    names = [name for name in ",".join(argv).split(",") if name]
    unknown = [name for name in names if name not in known]
    if not names or unknown:
        print(f"spike_crossings: name the cases to run ({', '.join(unknown) or 'none named'} not known)",
              file=sys.stderr)
        return 1
    sizes = render.sizes_for("lif")
    results, lines = [], []
    try:
        for name in names:
            found = run_case(sizes, known[name], folder / name, netlist, from_zero=False)
            for kind in ("kit", "silicon"):
                results.append(found[kind])
                lines += measure.format_figures({figure_name(name, kind, figure): found[kind][figure]
                                                 for figure in WORST if figure in found[kind]})
        lines += measure.format_figures(worst(results))
    except (RuntimeError, measure.MeasureError) as error:
        print(f"spike_crossings: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(signoff_main())
