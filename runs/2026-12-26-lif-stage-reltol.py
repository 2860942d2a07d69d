"""The spike bench over a candidate's mismatch samples at one corner with a tighter reltol, as run for runs/2026-12-26-lif-stage.

python3 runs/2026-12-26-lif-stage-reltol.py SIZES CORNER SAMPLES RELTOL FOLDER WORKERS
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nonfire import corners, measure, render, spice
from nonfire.lif import benches, crossings

OPTION = ".option method=gear"


def sample(sizes, corner, seed, reltol, folder, cell, rows):
    folder = spice.fresh(folder)
    deck = benches.spike_deck(sizes, dict(corner, mismatch_seed=seed), folder, cell)
    text = deck.read_text()
    if text.count(OPTION + "\n") != 1:
        raise RuntimeError(f"{deck}: expected one line '{OPTION}'")
    deck.write_text(text.replace(OPTION + "\n", f"{OPTION} reltol={reltol}\n"))
    spice.ngspice(deck, folder)
    figures = measure.spike_report(folder, from_zero=False)
    return figures, crossings.misses(figures, rows)


def main(sizes_path, corner_name, samples, reltol, folder, workers):
    sizes = render.sizes_for("lif", sizes_path)
    corner = corners.load("lif")[corner_name]
    folder = Path(folder)
    cell = render.render_cell(sizes, folder / "cell", source=sizes_path)
    rows = crossings.limits()
    seeds = range(1, int(samples) + 1)
    with ThreadPoolExecutor(max_workers=int(workers)) as pool:
        found = list(pool.map(lambda seed: sample(sizes, corner, seed, float(reltol), folder / f"{corner_name}_{seed:02d}",
                                                  cell, rows), seeds))
    for seed, (figures, missed) in zip(seeds, found):
        print(f"{corner_name} sample {seed}: {figures['cycles']} cycles, swing {figures['swing_v']:.3f} V, "
              f"output {figures['out_peak_ratio']:.3f}, misses {', '.join(missed) or 'none'}")
    print(f"{corner_name}, reltol {reltol}: {sum(figures['cycles'] >= 3 for figures, _ in found)} of {len(found)} "
          f"with at least 3 cycles, {sum(bool(missed) for _, missed in found)} miss rows 1, 2, 5 or 6")


if __name__ == "__main__":
    main(*sys.argv[1:])
