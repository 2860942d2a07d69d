"""One mismatch sample of nonfire's spike bench beside signoff's, for the same seed, corner and netlist, as run for
runs/2026-12-26-lif-startup.

python3 runs/2026-12-26-lif-startup-sample.py SIGNOFF_SAMPLE_FOLDER SIZES CORNER SEED FOLDER

SIGNOFF_SAMPLE_FOLDER is the folder of one sample of signoff's spike bench (it holds the netlist that signoff ran,
cells.spice, and the figures that nonfire.measure printed there, post.log). The script runs nonfire's own spike bench
of that seed and corner on the same netlist, once as nonfire runs it (with the kit's start-up file) and once more
from the same deck with no start-up file (as nonfire ran before), and prints the three side by side.
"""
import shutil
import subprocess
import sys
from pathlib import Path

from nonfire import corners, measure, render, spice
from nonfire.lif import benches

FIGURES = ("cycles", "vth_v", "vrest_v", "swing_v", "energy_pj", "first_spike_us", "interval_us", "out_peak_ratio")


def signoff_figures(folder):
    """The figures that signoff's run of the sample printed; a silent run prints fewer, but always its cycles."""
    found = {}
    for line in (Path(folder) / "post.log").read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() in FIGURES:
            found[name.strip()] = float(value)
    if "cycles" not in found:
        raise RuntimeError(f"{folder}/post.log has no cycles")
    return found


def bare_run(folder, deck):
    """The same deck in a copy of its folder, with no start-up file: ngspice's own defaults."""
    copy = spice.fresh(folder)
    shutil.copy(deck, copy / deck.name)
    shutil.copy(deck.parent / "models.spice", copy / "models.spice")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=copy, capture_output=True, text=True,
                            timeout=spice.TIME_LIMIT)
    log = result.stdout + result.stderr
    (copy / "ngspice.log").write_text(log)
    if result.returncode != 0 or spice.reported_errors(log):
        raise RuntimeError(f"{copy}: the run without a start-up file failed")
    mode = [line.strip() for line in log.splitlines() if "compatibility mode" in line.lower()]
    return measure.spike_report(copy), mode[0] if mode else "no note"


def main(signoff_folder, sizes_path, corner_name, seed, folder):
    signoff_folder, folder = Path(signoff_folder), Path(folder)
    netlist = (signoff_folder / "cells.spice").resolve()
    sizes = render.sizes_for("lif", sizes_path)
    corner = dict(corners.load("lif")[corner_name], mismatch_seed=int(seed))
    ours = benches.run_spike(sizes, corner, folder / "nonfire", netlist, from_zero=False)
    bare, mode = bare_run(folder / "bare", folder / "nonfire" / "spike.sp")
    theirs = signoff_figures(signoff_folder)
    print(f"{corner_name} sample {seed}, netlist {netlist}")
    print(f"| figure | signoff | nonfire, kit's start-up | nonfire's deck, no start-up ({mode}) |")
    print("|---|---|---|---|")
    for name in (name for name in FIGURES if name in theirs):
        print(f"| {name} | {theirs[name]:.6g} | {ours.get(name, float('nan')):.6g} | {bare.get(name, float('nan')):.6g} |")


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    main(*sys.argv[1:])
