"""The spike bench of a reset stage at the decks whose operating point or time step left the rails, under several
sets of simulator options, as run for runs/2026-12-27-lif-options.

python3 runs/2026-12-27-lif-options.py STEP SIZES EXTRACTED FOLDER [WORKERS]

STEP is `first` (the five decks of the fifth review and the stopped full grids under five sets) or `second` (those
decks, the mismatch sample that the first sets' sign-off lost to an overflow and the runs whose operating point came
from ngspice's transient fallback there, under the sets that were tried next) or `third` (the same decks with smaller
steps of dynamic gmin stepping). SIZES is the candidate's sizes file and EXTRACTED the netlist that signoff extracted from its layout
(build/signoff/lif/netlists/lif.spice of a clone whose designs/lif.sizes.toml is the candidate). Each set of
options stands in place of signoff/lif.toml's for its runs. Every run prints where vmem and ng start, how far they
go beyond a rail over the run, the figures of the spike bench (or why it decided nothing) and its wall time.
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nonfire import corners, measure, render, spice
from nonfire.lif import benches, crossings, silicon_rs

FIRST_SETS = ("method=gear", "method=gear gminsteps=0", "method=gear trtol=1", "method=gear gminsteps=0 trtol=1",
              "method=gear gminsteps=0 reltol=1e-4")
SECOND_SETS = ("method=gear gminsteps=0 trtol=1", "method=gear gminsteps=0 trtol=1 itl1=1000",
               "method=gear gminsteps=20 trtol=1", "method=gear gminsteps=0 srcsteps=20 trtol=1",
               "method=gear trtol=1 itl1=1000")
SIGNOFF_CORNERS = corners.load("lif")

# (name, corner, rS, netlist): the decks of the fifth review and of the stopped full grids
CASES = (
    ("ff_cold, silicon rS, extracted", SIGNOFF_CORNERS["ff_cold"], "silicon", "extracted"),
    ("tt sample 26, extracted", dict(SIGNOFF_CORNERS["tt"], mismatch_seed=26), "kit", "extracted"),
    ("ss_cold sample 9106, schematic", dict(SIGNOFF_CORNERS["ss_cold"], mismatch_seed=9106), "kit", "schematic"),
    ("ff 85 C 1.8 V high sheet, silicon rS, schematic", crossings.case("ff", 85, 1.8, "high", None), "silicon",
     "schematic"),
    ("sf -40 C 1.98 V low sheet, low cap, kit rS, schematic", crossings.case("sf", -40, 1.98, "low", "low"), "kit",
     "schematic"),
)
# the sign-off of reset-k3t under gminsteps=0 trtol=1: an overflow in source stepping, and transient fallbacks
SECOND_CASES = CASES + (
    ("ss_cold sample 9, extracted", dict(SIGNOFF_CORNERS["ss_cold"], mismatch_seed=9), "kit", "extracted"),
    ("sf_cold, extracted", SIGNOFF_CORNERS["sf_cold"], "kit", "extracted"),
    ("ss_cold sample 1, extracted", dict(SIGNOFF_CORNERS["ss_cold"], mismatch_seed=1), "kit", "extracted"),
    ("tt sample 22, extracted", dict(SIGNOFF_CORNERS["tt"], mismatch_seed=22), "kit", "extracted"),
)
# ngspice's dynamic gmin stepping with smaller steps than its factor of 10
THIRD_SETS = ("method=gear trtol=1 gminfactor=2", "method=gear trtol=1 gminfactor=3",
              "method=gear trtol=1 gminfactor=5")
STEPS = {"first": (FIRST_SETS, CASES), "second": (SECOND_SETS, SECOND_CASES), "third": (THIRD_SETS, SECOND_CASES)}


def run_one(sizes, case, cells, folder):
    name, corner, kind, netlist = case
    started = time.monotonic()
    found = {"case": name}
    try:
        if kind == "kit":
            found.update(benches.run_spike(sizes, corner, folder, cells[netlist], from_zero=False))
        else:
            found.update(silicon_rs.run(sizes, corner, folder, cells[netlist]))
    except measure.MeasureError as error:
        found["undecided"] = str(error)
    except RuntimeError as error:
        return {"case": name, "error": " ".join(str(error).split())[:120], "seconds": time.monotonic() - started}
    found["seconds"] = time.monotonic() - started
    found["point"] = point_route((Path(folder) / "ngspice.log").read_text())
    table = measure.read_table(Path(folder) / "spike_op.txt", measure.SPIKE_FILE_COLUMNS)
    vdd = table["v(vdd)"]
    found.update({"vmem_start": float(table["v(vmem)"][0]), "ng_start": float(table["v(xdut.ng)"][0]),
                  "beyond": max(float(np.max(np.maximum(table[node] - vdd, -table[node])))
                                for node in measure.START_NODES)})
    return found


def point_route(log):
    """How ngspice reached the operating point, from the notes of its log."""
    said = log.lower()
    for note, route in (("transient op finished", "transient fallback"), ("source stepping completed", "source stepping"),
                        ("gmin stepping completed", "gmin stepping")):
        if note in said:
            return route
    return "Newton"


def shown(figures, name, form):
    value = figures.get(name)
    return "-" if value is None else form.format(value)


def main(step, sizes_path, extracted, folder, workers=2):
    option_sets, cases = STEPS[step]
    sizes = render.sizes_for("lif", sizes_path)
    folder = Path(folder)
    cells = {"schematic": render.render_cell(sizes, folder / "cell", source=sizes_path),
             "extracted": Path(extracted).resolve()}
    print("| options | case | operating point | vmem start V | ng start V | beyond a rail V | cycles | first spike us "
          "| energy pJ | wall s |")
    print("|---" * 10 + "|")
    original = spice.simulator_options
    try:
        for number, options in enumerate(option_sets):
            spice.simulator_options = lambda path=None, options=options: options
            with ThreadPoolExecutor(max_workers=int(workers)) as pool:
                jobs = [pool.submit(run_one, sizes, case, cells, folder / f"set{number}" / f"case{index}")
                        for index, case in enumerate(cases)]
                for job in jobs:
                    found = job.result()
                    if "error" in found:
                        print(f"| {options} | {found['case']} | failed: {found['error']} | | | | | | | "
                              f"{found['seconds']:.1f} |", flush=True)
                        continue
                    cycles = "undecided" if "undecided" in found else str(found["cycles"])
                    print(f"| {options} | {found['case']} | {found['point']} | {found['vmem_start']:.3f} "
                          f"| {found['ng_start']:.3f} "
                          f"| {found['beyond']:.3f} | {cycles} | {shown(found, 'first_spike_us', '{:.2f}')} "
                          f"| {shown(found, 'energy_pj', '{:.3f}')} | {found['seconds']:.1f} |", flush=True)
    finally:
        spice.simulator_options = original


if __name__ == "__main__":
    if len(sys.argv) not in (5, 6) or sys.argv[1] not in STEPS:
        sys.exit(__doc__)
    main(*sys.argv[1:])
