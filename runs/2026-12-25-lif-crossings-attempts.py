"""Scratch script that made the attempt table of runs/2026-12-25-lif-crossings.md.

Each attempt edits a copy of the extracted netlist (build/extracted/lif.spice)
in place of a new layout: rS through the length of every xhigh_po strip, M1,
M4 and M5 through their W and L (drain and source areas left as extracted),
and k by dropping M3 instances. It then runs the spike bench at the cases that
bound the window. Run from the project root:

    python3 runs/2026-12-25-lif-crossings-attempts.py [--workers 8] > table.md
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nonfire import ROOT, corners, render
from nonfire.lif import benches, crossings, silicon_rs

ATTEMPTS = {                       # name: edits of the extracted netlist
    "as drawn": {},
    "rS +10 %": {"scale": 1.1},
    "M1 L 6.38 -> 12 um": {"m1_l": "12"},
    "M1 W 0.76 -> 0.42 um": {"m1_w": "0.42"},
    "k 4 -> 3": {"k": 3},
    "k 4 -> 3, rS -10 %": {"k": 3, "scale": 0.9},
    "M4, M5 L 0.41 -> 0.6 um, rS +10 %": {"m4_l": "0.6", "scale": 1.1},
    "M4, M5 L 0.41 -> 0.8 um, rS +20 %": {"m4_l": "0.8", "scale": 1.2},
}
EXTRA = {"fs_85C_1.62V_rlow_chigh": crossings.case("fs", 85, 1.62, "low", "high"),
         "sf_85C_1.62V_rhigh_chigh": crossings.case("sf", 85, 1.62, "high", "high")}
CASES = [("fs_hot", "silicon"), ("fs_85C_1.62V_rlow_chigh", "silicon"), ("fs_85C_1.62V_rlow_chigh", "kit"),
         ("sf_85C_1.62V_rhigh_chigh", "kit"), ("sf_85C_1.62V_rhigh_chigh", "silicon"), ("sf_cold", "silicon"),
         ("ff_cold", "silicon"), ("ff_hot", "kit"), ("ff_hot", "silicon"), ("ss_cold", "kit"), ("tt", "kit")]


def edited(text, edits):
    text, _ = silicon_rs.scale_netlist(text, edits.get("scale", 1.0))
    drop = 4 - edits.get("k", 4)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sky130_fd_pr__pfet_01v8" and drop and \
                (words[1:4] == ["nd", "nd", "vmem"] or words[1:4] == ["vmem", "nd", "nd"]):
            drop -= 1                                   # one M3 of the mirror input
            continue
        if len(words) > 5 and words[5] == "sky130_fd_pr__nfet_01v8" and words[2] == "ng" and "m4_l" in edits:
            line = re.sub(r" l=\S+", " l=" + edits["m4_l"], line)      # M4 and M5
        if len(words) > 5 and words[5] == "sky130_fd_pr__pfet_01v8" and words[1:4] == ["vmem", "vss", "ng"]:
            if "m1_w" in edits:
                line = re.sub(r" w=\S+", " w=" + edits["m1_w"], line)  # M1
            if "m1_l" in edits:
                line = re.sub(r" l=\S+", " l=" + edits["m1_l"], line)
        lines.append(line)
    if drop:
        raise SystemExit("the netlist holds fewer M3 instances than the attempt drops")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "attempts"))
    args = parser.parse_args()
    sizes = render.sizes_for("lif")
    known = dict(corners.load("lif"), **EXTRA)
    source = (ROOT / "build" / "extracted" / "lif.spice").read_text()
    jobs = []
    for number, (name, edits) in enumerate(ATTEMPTS.items()):
        cell = Path(args.workdir) / f"attempt{number}.spice"
        cell.parent.mkdir(parents=True, exist_ok=True)
        cell.write_text(edited(source, edits))
        jobs += [(number, case, kind, cell) for case, kind in CASES]

    def one(job):
        number, case, kind, cell = job
        folder = Path(args.workdir) / f"attempt{number}" / f"{case}-{kind}"
        try:
            if kind == "silicon":
                return job, silicon_rs.run(sizes, known[case], folder, cell)
            return job, benches.run_spike(sizes, known[case], folder, cell, from_zero=False)
        except RuntimeError as error:
            return job, {"error": str(error)}

    with ThreadPoolExecutor(args.workers) as pool:
        found = dict(((job[0], job[1], job[2]), figures) for job, figures in pool.map(one, jobs))
    print("| attempt | " + " | ".join(f"{case} {kind}" for case, kind in CASES) + " |")
    print("|---" * (len(CASES) + 1) + "|")
    for number, name in enumerate(ATTEMPTS):
        cells = []
        for case, kind in CASES:
            figures = found[(number, case, kind)]
            if "error" in figures:
                cells.append("failed")
            else:
                interval = figures.get("interval_us")
                cells.append(f"{figures['cycles']}" + (f" ({interval:.2f} us)" if interval else ""))
        print(f"| {name} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
