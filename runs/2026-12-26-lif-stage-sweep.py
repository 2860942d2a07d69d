"""The quiet bench of a candidate stage over a list of DC inputs at one cell, as run for runs/2026-12-26-lif-stage.

python3 runs/2026-12-26-lif-stage-sweep.py SIZES PROCESS:TEMP:VDD:RES:CAP kit|silicon FOLDER NA[,NA...]
"""
import sys
from pathlib import Path

from nonfire import render
from nonfire.lif import crossings, fullgrid


def main(sizes_path, cell_name, kind, folder, inputs):
    sizes = render.sizes_for("lif", sizes_path)
    process, temp, vdd, res, cap = cell_name.split(":")
    one = crossings.case(process, float(temp), float(vdd), None if res == "nom" else res, None if cap == "nom" else cap)
    folder = Path(folder)
    cell = render.render_cell(sizes, folder / "cell", source=sizes_path)
    if kind == "silicon":
        cell = crossings.silicon_cell(one, folder / "silicon", cell)
    for na in [float(text) for text in inputs.split(",")]:
        found = fullgrid.attempt(fullgrid.run_quiet, sizes, one, folder / f"in_{na:g}", cell, na * 1e-9, False)
        print(f"{na:g} nA: {found}", flush=True)


if __name__ == "__main__":
    main(*sys.argv[1:])
