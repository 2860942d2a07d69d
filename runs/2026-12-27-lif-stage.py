"""A step of run runs/2026-12-27-lif-stage.

    read FOLDER K
        the spike runs that a full grid (nonfire crossings lif --full) finished before it was
        stopped, read from its folder as the command reads them: one line per run that misses
        3 cycles, a swing of 0.18 V, the first spike within 4 us or the 0.3 V rail limit, with
        vmem at the operating point, then the count of runs read and the worst of each figure.
        K is the candidate's mirror ratio. A run whose waveforms cannot be read is counted apart.

It was a scratch script while the run was made and is kept here with the same working.
"""
import sys
from pathlib import Path

from nonfire import measure
from nonfire.lif import fullgrid, stage

LOWEST = ("cycles", "swing_v")
FIGURES = ("cycles", "swing_v", "first_spike_us", "rail_excess_v", "energy_pj", "interval_us")


def misses(figures):
    found = []
    if figures.get("cycles", 0) < 3:
        found.append("cycles")
    if figures.get("swing_v", 0) < 0.18:
        found.append("swing")
    if figures.get("first_spike_us") is None or figures["first_spike_us"] > fullgrid.FIRST_SPIKE_US:
        found.append("first spike")
    if figures.get("rail_excess_v") is None or figures["rail_excess_v"] > stage.RAIL_LIMIT:
        found.append("rail")
    return found


def operating_vmem(folder):
    with open(folder / "spike_op.txt") as handle:
        handle.readline()
        return float(handle.readline().split()[1])


def read(root, k):
    worst, unread, count, missed = {}, [], 0, 0
    for cell in sorted(path for path in Path(root).iterdir() if path.is_dir() and path.name != "cell"):
        for kind in ("kit", "silicon"):
            folder = cell / f"spike_{kind}"
            if not (folder / "spike_reset.txt").exists():
                continue
            try:
                figures = measure.spike_report(folder, from_zero=False)
            except (measure.MeasureError, OSError, ValueError, IndexError) as error:
                unread.append(f"{cell.name} {kind}: {' '.join(str(error).split())[:80]}")
                continue
            try:
                figures.update(stage.reset_timing(folder, k))
            except stage.StageError:
                figures["rail_excess_v"] = stage.rail_excess(stage.read(folder))
            count += 1
            for name in FIGURES:
                value = figures.get(name)
                if value is None:
                    continue
                if name not in worst or (value < worst[name][0] if name in LOWEST else value > worst[name][0]):
                    worst[name] = (value, f"{cell.name} {kind}")
            found = misses(figures)
            if found:
                missed += 1
                shown = ", ".join(f"{name} {figures.get(name)}" for name in FIGURES)
                print(f"{cell.name} {kind}: misses {', '.join(found)}; vmem at the operating point "
                      f"{operating_vmem(folder):.4g} V; {shown}")
    print(f"{count} runs read, {missed} miss, {len(unread)} not readable")
    for line in unread:
        print(f"not readable: {line}")
    for name in FIGURES:
        if name in worst:
            print(f"worst {name}: {worst[name][0]:.4g} at {worst[name][1]}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] != "read":
        sys.exit(__doc__)
    read(sys.argv[2], int(sys.argv[3]))
