"""The NDR check at tt on VA ramped up and back (run runs/2026-12-27-lif-ndr-ramp).

Prints the three tables the tests read (VS 0.15 to 0.35 V every 10 mV with and
without M1, and 0.30 to 0.50 V every 50 mV with M1), then one row at VS = 0.25 V
on ramps of 2, 20 and 200 ms each way, and the time each run took.
Usage: python3 runs/2026-12-27-lif-ndr-ramp.py WORKDIR
"""
import sys
import time
from pathlib import Path

from nonfire import corners, render
from nonfire.lif import devices, ndr

SIZES = render.sizes_for("lif")
TT = corners.load("lif")["tt"]
work = Path(sys.argv[1])

started = time.time()
found = devices.run(SIZES, TT, work / "devices")
print(f"device deck at tt: {time.time() - started:.1f} s\n")
for name, text, with_m1 in (("with_m1", "0.15:0.35:0.01", True), ("without_m1", "0.15:0.35:0.01", False),
                            ("above", "0.30:0.50:0.05", True)):
    started = time.time()
    result = ndr.characterise(SIZES, TT, ndr.parse_range(text), work / name, with_m1, devices=found)
    print(ndr.table(result, "tt", with_m1))
    switching = [row for row in result["rows"] if row["verdict"] == "switches"]
    print(f"\n{len(switching)} of {len(result['rows'])} rows switch; switching vmem falls with VS: "
          f"{ndr.falls_with_vs(result['rows'])}; {time.time() - started:.1f} s")
    if with_m1 and switching:
        worst = max(abs(row["switch_v"] - row["predicted_v"]) for row in switching)
        print(f"largest distance of the switching vmem from the prediction: {worst * 1e3:.1f} mV")
    print()

for ramp in (2e-3, 20e-3, 200e-3):
    ndr.RAMP_S = ramp
    started = time.time()
    _, ((up, down),) = ndr.run_sweeps(SIZES, TT, [0.25], work / f"ramp_{ramp:g}")
    row = ndr.classify(up, down, 0.25)
    print(f"ramp {ramp * 1e3:g} ms each way, VS 0.25 V: switching {row['switch_v']:.3f} V, "
          f"return {row['return_v']:.3f} V, {row['verdict']}, {time.time() - started:.1f} s")
