"""Binding cells of `nonfire candidate` run again, as run for runs/2026-12-27-lif-stage-k3s.

python3 runs/2026-12-27-lif-stage-k3s-cells.py SIZES OUT CELL:RS [CELL:RS ...]

Runs candidate.run_cell (the spike bench, the DC window, and the quiet runs at 0 nA and at half the onset, each from
the operating point and after a forced spike) at the named binding cells of the sizes' schematic, one worker per
cell, and prints each cell's row as `nonfire candidate` prints it. It was written for the cells whose DC window
passed ngspice's time limit of 600 s when 14 ngspice processes shared 8 cores.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nonfire import render
from nonfire.lif import candidate


def main(sizes_path, out, *wanted):
    sizes = render.sizes_for("lif", sizes_path)
    out = Path(out)
    cell = render.render_cell(sizes, out / "cell", source=sizes_path)
    known = {one["name"]: one for one in candidate.binding_cells()}
    jobs = []
    for item in wanted:
        name, kind = item.split(":")
        if name not in known or kind not in ("kit", "silicon"):
            sys.exit(f"unknown cell or rS {item!r}; cells: {', '.join(known)}; rS: kit, silicon")
        jobs.append((known[name], kind))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        found = [pool.submit(candidate.run_cell, sizes, one, out / one["name"] / kind, cell, kind) for one, kind in jobs]
        for (one, kind), job in zip(jobs, found):
            print("| " + " | ".join(candidate.cell_row(one, kind, job.result())) + " |", flush=True)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
