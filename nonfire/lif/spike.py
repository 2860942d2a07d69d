from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nonfire import corners as corners_module, measure, render, spice
from nonfire.lif import benches, devices, equations


def run_spike_with_hand_interval(sizes, corner, folder, cell=None):
    """The spike bench on cell (default cells/NAME.spice) and, where the neuron fires, the interval of the hand
    equation beside it."""
    figures = benches.run_spike(sizes, corner, Path(folder) / "spike", cell)
    if "interval_us" in figures and "vrest_v" in figures:
        try:
            found = devices.run(sizes, corner, Path(folder) / "devices")
        except devices.DeviceError as error:
            raise RuntimeError(f"device deck at {corner['name']}: {error}") from None
        try:
            hand, _ = equations.interval_value(found, 100e-9, figures["vth_v"], figures["vrest_v"])
            figures["interval_hand_us"] = hand * 1e6
        except devices.DeviceError:
            # no finite hand interval (below the rheobase, or a discharge or hold that never ends); "-" is printed
            pass
    return figures


def run_corners(sizes, chosen, workdir, workers=None, cell=None):
    workers = workers or max(1, min(len(chosen), spice.cores()))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner["name"]: pool.submit(run_spike_with_hand_interval, sizes, corner,
                                            Path(workdir) / corner["name"], cell)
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


def run_spike_command(sizes, names, workdir, sizes_path=None):
    """With sizes_path, the runs simulate that file's own cell, rendered into workdir/cell."""
    chosen = corners_module.select(corners_module.load(sizes["block"]), names)
    cell = render.render_cell(sizes, Path(workdir) / "cell", source=sizes_path) if sizes_path else None
    results = run_corners(sizes, chosen, workdir, cell=cell)
    print(table(results))
    return 1 if any("error" in figures for figures in results.values()) else 0
