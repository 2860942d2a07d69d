import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nonfire import ROOT, corners as corners_module, measure, render, spice
from nonfire.lif import devices as devices_module, equations
from nonfire.sizes import SizesError

WAVEFORMS = "crowbar.txt"
CORNERS = "ff_hot,tt"
WORKERS = 3                 # ngspice processes side by side
NODES = ("time", "v(out)", "v(vdd)", "v(xdut.ndet)")
PULL_UP = ("xmp1", "pfet")
PULL_DOWN = ("xmn1", "nfet")


def vector(device, kind, quantity):
    return f"@m.xdut.{device}.msky130_fd_pr__{kind}_01v8[{quantity}]"


def starve_devices(starve_units):
    return [(f"xmis_{i}", "pfet") for i in range(1, starve_units + 1)]


def columns(starve_units):
    """Every column the deck writes, in its order."""
    names = list(NODES)
    for device, kind in starve_devices(starve_units) + [PULL_UP, PULL_DOWN]:
        names += [vector(device, kind, "id"), vector(device, kind, "vds")]
    return tuple(names)


def forward_current(table, device, kind):
    """Channel current, positive from source to drain.

    ngspice gives [id] unsigned and [vds] in the device's own sense (positive
    where a pfet's drain is below its source), so the sign comes from [vds].
    """
    return table[vector(device, kind, "id")] * np.sign(table[vector(device, kind, "vds")])


def stage_figures(table, starve_units):
    """Stage energy, crowbar part and its share at the ndet rise, per spike, in fJ.

    The window runs between the first and the last out rise of the last 5 us,
    so it holds whole periods only.
    """
    time, out, ndet = table["time"], table["v(out)"], table["v(xdut.ndet)"]
    start = time[-1] - measure.WINDOW
    if start <= time[0]:
        raise measure.MeasureError(f"run of {time[-1] * 1e6:.2f} us is shorter than the "
                                   f"{measure.WINDOW * 1e6:.0f} us window")
    vdd = table["v(vdd)"]
    half = 0.5 * float(np.mean(vdd[time >= start]))
    if not half > 0:
        raise measure.MeasureError(f"vdd at the pin is {2 * half} V")
    rises = measure.crossings(time, out, half, rising=True)
    rises = rises[rises >= start]
    if rises.size < 2:
        raise measure.MeasureError(f"{rises.size} out rises in the last {measure.WINDOW * 1e6:.0f} us; "
                                   "the energy per spike needs at least 2")
    periods = rises.size - 1
    first, last = rises[0], rises[-1]

    supply = sum(forward_current(table, device, kind) for device, kind in starve_devices(starve_units))
    stage = measure.integrate(time, vdd * supply, first, last) / periods
    if not stage > 0:
        raise measure.MeasureError(f"the stage returns {-stage * 1e15:.3g} fJ per spike to vdd")

    # current through both devices at once
    through = np.minimum(np.maximum(forward_current(table, *PULL_UP), 0.0),
                         np.maximum(forward_current(table, *PULL_DOWN), 0.0))
    power = vdd * through
    crowbar = measure.integrate(time, power, first, last) / periods
    if not crowbar > 0:
        raise measure.MeasureError("no current passes through both devices of the stage")

    # share at the ndet rise
    # Each ndet rise is taken from halfway back to the fall before it to halfway on
    # to the fall after it, where one of the two devices is off.
    ups = measure.crossings(time, ndet, half, rising=True)
    downs = measure.crossings(time, ndet, half, rising=False)
    ups = ups[(ups > first) & (ups < last)]
    if ups.size != periods:
        raise measure.MeasureError(f"ndet rises {ups.size} times in {periods} periods")
    at_rise = 0.0
    for up in ups:
        before, after = downs[downs < up], downs[downs > up]
        if not before.size or not after.size:
            raise measure.MeasureError(f"ndet rises at {up * 1e6:.3f} us without a fall on each side")
        at_rise += measure.integrate(time, power, max(first, 0.5 * (before[-1] + up)),
                                     min(last, 0.5 * (up + after[0])))
    return {
        "spikes": int(rises.size),
        "interval_us": float((last - first) / periods * 1e6),
        "stage_fj": stage * 1e15,
        "crowbar_fj": crowbar * 1e15,
        "crowbar_rise_fj": at_rise / periods * 1e15,
    }


def read(folder, starve_units):
    return stage_figures(measure.read_table(Path(folder) / WAVEFORMS, columns(starve_units)), starve_units)


def deck(sizes, corner, folder, cell=None):
    cell = cell or ROOT / "cells" / f"{sizes['block']}.spice"
    return spice.corner_deck("benches/crowbar.sp.j2", "crowbar.sp", corner, folder, cell, **sizes)


def simulate(sizes, corner, folder, cell=None):
    folder = spice.fresh(folder)
    spice.ngspice(deck(sizes, corner, folder, cell), folder)
    return read(folder, sizes["bias"]["starve_units"])


def hand(sizes, corner, folder):
    """crowbar_fj of the equations from the corner's device deck."""
    return equations.predict(devices_module.run(sizes, corner, folder), sizes)["crowbar_fj"]


def run_corners(sizes, chosen, workdir, workers=WORKERS, cell=None):
    """Figures per corner name on cell (default cells/NAME.spice); a corner that fails holds its error instead."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner["name"]: (pool.submit(simulate, sizes, corner, Path(workdir) / corner["name"] / "crowbar",
                                             cell),
                                 pool.submit(hand, sizes, corner, Path(workdir) / corner["name"] / "devices"))
                for corner in chosen}
        results = {}
        for name, (simulated, predicted) in jobs.items():
            try:
                figures = simulated.result()
                figures["hand_fj"] = predicted.result()
            except (RuntimeError, OSError, ValueError, measure.MeasureError, devices_module.DeviceError) as error:
                results[name] = {"error": str(error)}
                continue
            figures["ratio"] = figures["hand_fj"] / figures["crowbar_fj"]
            results[name] = figures
    return results


COLUMNS = (("spikes", "spikes"), ("stage energy per spike fJ", "stage_fj"), ("crowbar part fJ", "crowbar_fj"),
           ("of which at the ndet rise fJ", "crowbar_rise_fj"), ("hand crowbar fJ", "hand_fj"),
           ("hand / crowbar part", "ratio"))


def table(results):
    lines = ["| corner | " + " | ".join(label for label, _ in COLUMNS) + " |", "|---" * (len(COLUMNS) + 1) + "|"]
    for name, figures in results.items():
        if "error" in figures:
            lines.append(f"| {name} | failed: {figures['error']} |")
            continue
        cells = [str(figures[key]) if isinstance(figures[key], int) else f"{figures[key]:.4g}" for _, key in COLUMNS]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nonfire.lif.crowbar",
                                     description="first-stage supply and crowbar energy per spike of lif")
    parser.add_argument("--corner", default=CORNERS, help="a corner name, a comma list, or all")
    parser.add_argument("--sizes", help="sizes file (default designs/lif.sizes.toml)")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "crowbar"))
    args = parser.parse_args(argv)
    try:
        sizes = render.sizes_for("lif", args.sizes)
        chosen = corners_module.select(corners_module.load("lif"), args.corner)
    except (OSError, ValueError, SizesError) as error:
        print(f"crowbar: {error}", file=sys.stderr)
        return 2
    # a sizes file given by name is simulated as its own cell, never as cells/lif.spice
    cell = render.render_cell(sizes, Path(args.workdir) / "cell", source=args.sizes) if args.sizes else None
    results = run_corners(sizes, chosen, args.workdir, cell=cell)
    print(table(results))
    return 1 if any("error" in figures for figures in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
