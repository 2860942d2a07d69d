"""The steps of run runs/2026-12-27-lif-stage-i2, one subcommand each.

    samples SIZES NETLIST CORNER SEEDS WORKERS OUT [OPTIONS]
        the spike bench over mismatch samples (SEEDS as 1-40 or 7,8) on a netlist,
        as `nonfire candidate` runs them; one JSON line per sample
    spike SIZES CORNERS OUT NAME=NETLIST... [--options OPTIONS]
        the spike bench at sign-off corners (comma-separated) on each netlist, no mismatch
    split FOLDER I2DEVICE
        the supply energy of one cycle of a finished spike run of a schematic, device by device
    variants SIZES OUT NAME:SECTION.KEY=VALUE[,SECTION.KEY=VALUE]...
        schematic netlists of a sizes file with some sizes changed
    cell SIZES NETLIST PROCESS TEMP VDD SHEET CAP OUT
        the full grid's spike bench at one cell on a netlist such as an extraction, with both rS

The samples, spike, split and variants steps were scratch scripts while the run was
made; they are gathered here with the same working. The cell step was written here.
"""
import copy
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nonfire import corners, render, sizes as sizes_module, spice
from nonfire.lif import benches, candidate, crossings, fullgrid, stage


def rounded(figures):
    return {key: (round(value, 4) if isinstance(value, float) else value)
            for key, value in figures.items() if isinstance(value, (int, float, str))}


def samples(sizes_path, netlist, corner, seeds, workers, out, options=None):
    if options:
        spice.study_options(options)
    sizes = render.sizes_for("lif", Path(sizes_path))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cell = Path(netlist).resolve()
    if "-" in seeds:
        first, last = seeds.split("-")
        seeds = range(int(first), int(last) + 1)
    else:
        seeds = [int(seed) for seed in seeds.split(",")]
    chosen = corners.load("lif")[corner]

    def one(seed):
        started = time.time()
        try:
            figures = candidate.run_sample(sizes, chosen, seed, out / f"{corner}_{seed}", cell)
        except Exception as error:
            figures = {"error": str(error)[-300:]}
        figures["seconds"] = round(time.time() - started, 1)
        figures["seed"] = seed
        print(json.dumps(rounded(figures)), flush=True)

    with ThreadPoolExecutor(int(workers)) as pool:
        list(pool.map(one, seeds))


def spike(args):
    if "--options" in args:
        at = args.index("--options")
        spice.study_options(args[at + 1])
        del args[at:at + 2]
    sizes = render.sizes_for("lif", Path(args[0]))
    names, out = args[1].split(","), Path(args[2])
    netlists = dict(arg.split("=", 1) for arg in args[3:])
    known = corners.load("lif")
    for name in names:
        for net, path in netlists.items():
            started = time.time()
            try:
                figures = benches.run_spike(sizes, known[name], out / net / name, Path(path).resolve(),
                                            from_zero=False)
            except Exception as error:
                figures = {"error": str(error)[-200:]}
            print(json.dumps({"net": net, "corner": name, **rounded(figures), "s": round(time.time() - started)}),
                  flush=True)


def split(folder, i2_device, vdd=1.98):
    """Energy of the second-last whole cycle from vdd, total and through each pfet that vdd feeds."""
    folder = Path(folder)
    devices = ["xmb", i2_device, "xmis_1", "xmis_2", "xmis_3", "xmis_4", "xmp2", "xmp3", "xmcs"]
    vectors = " ".join(f"@m.xdut.{name}.msky130_fd_pr__pfet_01v8[id]" for name in devices)
    text = (folder / "spike.sp").read_text()
    text = re.sub(r"^save .*$", f"save v(vmem) v(out) v(vdd) i(vdd) {vectors}", text, flags=re.M)
    text = re.sub(r"^wrdata spike_op.txt .*$", f"wrdata split.txt v(vmem) v(out) i(vdd) {vectors}", text,
                  flags=re.M)
    (folder / "split.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "split.sp"], cwd=folder, capture_output=True, check=True)
    table = np.loadtxt(folder / "split.txt", skiprows=1)
    times, out, supply = table[:, 0], table[:, 2], table[:, 3]
    high = out > vdd / 2
    edges = np.flatnonzero(np.diff(high.astype(int)))
    rises = times[edges[::2]]
    start, stop = rises[-3], rises[-2]
    inside = (times >= start) & (times < stop)
    step = np.gradient(times)
    print(f"{folder} cycle {round((stop - start) * 1e9)} ns; total "
          f"{float((-supply[inside] * vdd * step[inside]).sum() * 1e12):.4f} pJ")
    for column, name in enumerate(devices):
        energy = float((np.abs(table[inside, 4 + column]) * vdd * step[inside]).sum() * 1e12)
        print(f"  {name:8s} {energy:.4f} pJ")


def variants(sizes_path, out, specs):
    base = sizes_module.load(Path(sizes_path))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for spec in specs:
        name, edits = spec.split(":", 1)
        sizes = copy.deepcopy(base)
        for edit in filter(None, edits.split(",")):
            key, value = edit.split("=")
            section, field = key.split(".")
            old = sizes[section][field]
            sizes[section][field] = float(value) if isinstance(old, float) else int(value)
        (out / f"{name}.spice").write_text(render.cell_netlist(sizes))
        print(name, out / f"{name}.spice")


def cell(sizes_path, netlist, process, temp, vdd, sheet, cap, out):
    sizes = render.sizes_for("lif", Path(sizes_path))
    out = Path(out)
    probed = stage.probed_netlist(Path(netlist).resolve(), out / "cell")
    one = crossings.case(process, float(temp), float(vdd), sheet, None if cap == "nom" else cap)
    for kind in fullgrid.KINDS:
        figures = fullgrid.attempt(fullgrid.run_spike, sizes, one, out / one["name"] / kind, probed, kind)
        print(json.dumps({"cell": one["name"], "rs": kind, **rounded(figures)}), flush=True)


if __name__ == "__main__":
    command, rest = (sys.argv[1], sys.argv[2:]) if len(sys.argv) > 1 else ("", [])
    if command == "samples":
        samples(*rest)
    elif command == "spike":
        spike(rest)
    elif command == "split":
        split(*rest)
    elif command == "variants":
        variants(rest[0], rest[1], rest[2:])
    elif command == "cell":
        cell(*rest)
    else:
        sys.exit(__doc__)
