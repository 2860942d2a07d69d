import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nonfire import ROOT, corners as corners_module, measure, render

TIME_LIMIT = 600    # seconds for one ngspice run; reaching it is a failure


RUN_STOP = "15u"               # as the spike bench: fs_hot leaves its operating point only after about 9.5 us


def signoff_decks(sizes):
    """The decks that signoff runs, with {vdd} left for signoff to fill."""
    from nonfire import spec as spec_module
    supplies = spec_module.load(ROOT / "specs" / f"{sizes['block']}.toml").supplies
    return {"spike": render.render("benches/spike.sp.j2", standalone=False, from_zero=False, vdd="{vdd}", **sizes),
            "supply": render.render("benches/supply.sp.j2", vdd="{vdd}", low=supplies[0],
                                    high=supplies[-1], stop=RUN_STOP, **sizes)}


def signoff_environment():
    """(folder, header, netlist, vdd, temp, corner name) that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                os.environ.get("SIGNOFF_CORNER", "signoff"))
    except (KeyError, ValueError) as error:
        raise RuntimeError(f"signoff's environment is incomplete ({error})") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise RuntimeError("PDK_ROOT does not hold sky130A")
    return root


def model_header(corner, folder):
    """Write the corner's model header into a run folder; returns its file name for .include."""
    header = Path(folder) / "models.spice"
    header.write_text(corners_module.header(corner, pdk_root()))
    return header.name


def ngspice(deck, folder, limit=TIME_LIMIT):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{folder}: ngspice ran past {limit} s") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice exited {result.returncode}; see ngspice.log")
    errors = reported_errors(result.stdout + result.stderr)
    if errors:
        raise RuntimeError(f"{folder}: ngspice reported {errors[0]!r}")
    return result.stdout


def reported_errors(text):
    """Error lines of an ngspice log; progress lines end in a carriage return, so an error can follow one."""
    return [line for line in re.split(r"[\r\n]+", text)
            if line.lower().lstrip().startswith("error") or "simulation(s) aborted" in line.lower()]


def echoed(stdout, name):
    for line in stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1])
    raise RuntimeError(f"ngspice printed no {name}")


def fresh(folder):
    """An empty run folder."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def corner_deck(template, file_name, corner, folder, cell, **values):
    """A deck of one corner that includes the corner's models and the cell by path; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / file_name
    deck.write_text(render.render(template, corner=corner, header=model_header(corner, folder),
                                  cell=str(Path(cell).resolve()), **values))
    return deck


def spike_deck(sizes, corner, folder, cell, from_zero=False):
    return corner_deck("benches/spike.sp.j2", "spike.sp", corner, folder, cell, standalone=True,
                       from_zero=from_zero, vdd=corner["vdd"], **sizes)


def run_spike(sizes, corner, folder, cell=None, from_zero=True):
    """Spike bench at one corner, on the schematic unless a cell is given; returns the figures."""
    folder = fresh(folder)
    cell = cell or ROOT / "cells" / f"{sizes['block']}.spice"
    deck = spike_deck(sizes, corner, folder, cell, from_zero=from_zero)
    stdout = ngspice(deck, folder)
    figures = measure.spike_report(folder, from_zero=from_zero)
    figures["rs_mohm"] = echoed(stdout, "rs_ohm") / 1e6
    return figures


def run_spike_with_hand_interval(sizes, corner, folder):
    """The spike bench and, where the neuron fires, the interval of the hand equation beside it."""
    from nonfire import devices, equations
    figures = run_spike(sizes, corner, Path(folder) / "spike")
    if "interval_us" in figures and "vrest_v" in figures:
        try:
            found = devices.run(sizes, corner, Path(folder) / "devices")
        except devices.DeviceError as error:
            raise RuntimeError(f"device deck at {corner['name']}: {error}") from None
        try:
            hand, _ = equations.interval_value(found, 100e-9, figures["vth_v"], figures["vrest_v"])
            figures["interval_hand_us"] = hand * 1e6
        except devices.DeviceError:
            # 100 nA below the stage's rheobase has no finite hand interval; the column prints "-"
            pass
    return figures


def run_corners(sizes, chosen, workdir, workers=None):
    workers = workers or max(1, min(len(chosen), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner["name"]: pool.submit(run_spike_with_hand_interval, sizes, corner,
                                            Path(workdir) / corner["name"])
                for corner in chosen}
        results = {}
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except (RuntimeError, measure.MeasureError) as error:
                results[name] = {"error": str(error)}
    return results


COLUMNS = ("swing_v", "vth_v", "cycles", "cycles_from_zero", "first_spike_us", "interval_us", "interval_hand_us",
           "energy_pj", "out_peak_ratio", "im5_before_fold_na", "im5_discharge_peak_na", "rs_mohm")


def table(results):
    lines = ["| corner | " + " | ".join(COLUMNS) + " |", "|---" * (len(COLUMNS) + 1) + "|"]
    for name, figures in results.items():
        if "error" in figures:
            lines.append(f"| {name} | failed: {figures['error']} |")
            continue
        cells = []
        for column in COLUMNS:
            value = figures.get(column)
            cells.append("-" if value is None else (str(value) if isinstance(value, int) else f"{value:.4g}"))
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def run_spike_command(sizes, names, workdir):
    chosen = corners_module.select(corners_module.load(sizes["block"]), names)
    results = run_corners(sizes, chosen, workdir)
    print(table(results))
    return 1 if any("error" in figures for figures in results.values()) else 0


def resistance(sizes, corner, folder):
    """rS in ohm at one corner, as the kit's models give it in ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "rs.sp"
    deck.write_text(render.render("benches/rs.sp.j2", corner=corner, header=model_header(corner, folder),
                                  **sizes))
    return echoed(ngspice(deck, folder), "rs_ohm")


THRESHOLDS = {"rest": "rheobase", "op": "onset"}


def run_threshold(sizes, corner, folder, start="rest", low=20e-9, high=200e-9, steps=7, stop="20u", cell=None):
    """Bisect the smallest DC input that fires from rest or from the operating point.

    Returns the last (low, high) bracket in A and the rS of the corner in ohm.
    """
    if start not in THRESHOLDS:
        raise ValueError(f"start must be one of {sorted(THRESHOLDS)}, not {start!r}")
    name = THRESHOLDS[start]
    folder = fresh(folder)
    cell = cell or ROOT / "cells" / f"{sizes['block']}.spice"
    deck = corner_deck("benches/threshold.sp.j2", f"{name}.sp", corner, folder, cell, name=name, start=start,
                       low=f"{low:g}", high=f"{high:g}", steps=steps, stop=stop, **sizes)
    stdout = ngspice(deck, folder)
    return bracket(stdout, name, steps, low, high), echoed(stdout, "rs_ohm")


def bracket(stdout, name, steps, low, high):
    """The last (low, high) of a bisection printed by ngspice; a bracket still at an end is undecided."""
    probes = [line for line in stdout.splitlines() if line.startswith(f"probe {name} ")]
    if len(probes) != steps:
        raise RuntimeError(f"{len(probes)} of {steps} bisection runs of {name} printed")
    found = echoed(stdout, f"{name}_low"), echoed(stdout, f"{name}_high")
    if math.isclose(found[0], low, rel_tol=1e-6, abs_tol=0.0) or math.isclose(found[1], high, rel_tol=1e-6):
        raise RuntimeError(f"{name} is not inside {low:g} to {high:g} A: the bisection ended at {found}")
    return found
