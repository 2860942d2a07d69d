"""The reset gate's dip below vss as a spike starts, and the length of the charge switch, as run for
runs/2026-12-27-lif-stage-k3s.

python3 runs/2026-12-27-lif-stage-k3s.py netlist OUT [WORKERS]   reset-k3t with one part of its reset edited in the
                                                                 netlist, at the two cells of the dip and the energy
python3 runs/2026-12-27-lif-stage-k3s.py switch OUT [WORKERS]    reset-k3t with the charge switch MCS at 0.5, 1.0 and
                                                                 1.5 um long, at the six cells of sf and fs, 85 C

Each line gives the variant, the cell, the cycles, the least of nreset and of ng (V), the furthest excursion beyond a
rail of nreset, ng and vmem, the energy (pJ), the interval (us), the first spike (us) and the swing (V), all from
nonfire's spike bench with the reset's timing (fullgrid.run_spike). The netlist edits are diagnostic: they show which
part of the reset draws nreset down, and none of them is a candidate.
"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nonfire import ROOT, render
from nonfire.lif import crossings, fullgrid, stage

SIZES = ROOT / "designs" / "candidates" / "lif-reset-k3t.sizes.toml"

# (process, temperature, supply, sheet, cap) and rS: the deepest dip of reset-k3t's partial full grid (0.3046 V),
# and ff_hot, where the energy is largest
DIP = (("sf", 85, 1.8, "high", "low"), "silicon")
HOT = (("ff", 85, 1.98, "high", "high"), "kit")

# one substitution each in the rendered cell of reset-k3t
EDITS = {
    "as drawn": (r"^$", ""),
    "charge units' source at vdd": (r"^(XMC_\d+ nreset ibias) ncharge vdd", r"\1 vdd vdd"),
    "MCS gated by ndet": (r"^XMCS ncharge n2 ", "XMCS ncharge ndet "),
    "MCL at 0.42/0.15": (r"^(XMCL nreset n2 vss vss \S+ w=0.42) l=0.5", r"\1 l=0.15"),
    "MR at 0.84/0.5": (r"^(XMR ng nreset vss vss \S+) w=0.42", r"\1 w=0.84"),
    "MCS at 2.0/0.5": (r"^(XMCS ncharge n2 vdd vdd \S+) w=0.42", r"\1 w=2.0"),
    "MCS at 0.42/1.5": (r"^(XMCS ncharge n2 vdd vdd \S+ w=0.42) l=0.5", r"\1 l=1.5"),
}

SWITCH_LENGTHS = (0.5, 1.0, 1.5)
SWITCH_CELLS = (
    (("sf", 85, 1.62, "high", "high"), "kit"),
    (("sf", 85, 1.62, None, "low"), "kit"),
    (("sf", 85, 1.62, "low", "low"), "silicon"),
    (("sf", 85, 1.8, None, "low"), "kit"),
    (("fs", 85, 1.62, "low", None), "kit"),
    (("fs", 85, 1.62, "low", "high"), "kit"),
)


def edited_cell(sizes, folder, pattern, replacement):
    cell = render.render_cell(sizes, folder)
    text = cell.read_text()
    if pattern != r"^$":
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count == 0:
            raise RuntimeError(f"{pattern!r} matches no line of the cell")
    cell.write_text(text)
    return cell


def one_run(sizes, cell, case, kind, folder):
    one = crossings.case(*case)
    figures = fullgrid.run_spike(sizes, one, folder, cell, kind)
    table = stage.read(folder)
    figures["nreset_least_v"] = float(table["v(xdut.nreset)"].min())
    figures["ng_least_v"] = float(table["v(xdut.ng)"].min())
    return one["name"], kind, figures


def line(variant, name, kind, figures):
    if "cycles" not in figures:
        return f"{variant} | {name} {kind} | {figures}"
    return (f"{variant} | {name} {kind} | {figures['cycles']} cycles | nreset {figures['nreset_least_v']:.4f} | "
            f"ng {figures['ng_least_v']:.4f} | beyond {figures['rail_excess_v']:.4f} | "
            f"{figures['energy_pj']:.4f} pJ | {figures['interval_us']:.3f} us | first {figures['first_spike_us']:.3f} us"
            f" | swing {figures['swing_v']:.3f} V")


def netlist(out, workers):
    sizes = render.sizes_for("lif", SIZES)
    jobs = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for index, (variant, (pattern, replacement)) in enumerate(EDITS.items()):
            cell = edited_cell(sizes, out / f"edit{index}" / "cell", pattern, replacement)
            for case, kind in (DIP, HOT):
                folder = out / f"edit{index}" / f"{case[0]}_{case[2]}_{kind}"
                jobs.append((variant, pool.submit(one_run, sizes, cell, case, kind, folder)))
        for variant, job in jobs:
            print(line(variant, *job.result()), flush=True)


def switch(out, workers):
    base = render.sizes_for("lif", SIZES)
    jobs = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for length in SWITCH_LENGTHS:
            sizes = dict(base, stage=dict(base["stage"], switch_l=length))
            cell = render.render_cell(sizes, out / f"l{length}" / "cell")
            for index, (case, kind) in enumerate(SWITCH_CELLS):
                folder = out / f"l{length}" / f"cell{index}_{kind}"
                jobs.append((f"MCS 0.42/{length}", pool.submit(one_run, sizes, cell, case, kind, folder)))
        for variant, job in jobs:
            print(line(variant, *job.result()), flush=True)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4) or sys.argv[1] not in ("netlist", "switch"):
        sys.exit(__doc__)
    steps = {"netlist": netlist, "switch": switch}
    steps[sys.argv[1]](Path(sys.argv[2]), int(sys.argv[3]) if len(sys.argv) == 4 else 2)
