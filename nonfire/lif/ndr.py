import math
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nonfire import corners as corners_module, measure, render, spice
from nonfire.lif import devices as devices_module, equations

# A jump is one sweep step over which IA grows by at least JUMP_RATIO, measured
# from FLOOR where IA is smaller, so picoampere noise never counts.
JUMP_RATIO = 4.0
FLOOR = 1e-9
MOST_POINTS = 101
# VA is ramped from 0 to vdd and back in a transient run, so that the stage
# follows the branch it is on; in the kit's compatibility mode a DC sweep
# solves every point from its own operating point, and its down sweep repeats
# the up sweep. At 1.8 V in 20 ms the current into the stage's own
# capacitance (tens of fF) is some pA, far below FLOOR; the ramp is sampled
# twice per grid step and read on the grid of `step`.
RAMP_S = 20e-3
RAMP_COLUMNS = ("time", "v(vmem)", "i(va)")


class NdrError(Exception):
    pass


def parse_range(text):
    """VS values from START:STOP:STEP (volts), or a single value."""
    parts = text.split(":") if text else []
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        raise NdrError(f"--vs {text!r}: expected START:STOP:STEP in volts") from None
    if len(numbers) == 1:
        numbers = [numbers[0], numbers[0], 1.0]
    if len(numbers) != 3 or not all(math.isfinite(n) for n in numbers):
        raise NdrError(f"--vs {text!r}: expected START:STOP:STEP in volts")
    start, stop, step = numbers
    if start < 0 or stop < start or step <= 0:
        raise NdrError(f"--vs {text!r}: needs 0 <= START <= STOP and STEP > 0")
    count = math.floor((stop - start) / step + 1e-6) + 1
    if count > MOST_POINTS:
        raise NdrError(f"--vs {text!r}: {count} points, at most {MOST_POINTS}")
    return [round(start + i * step, 6) for i in range(count)]


@dataclass
class Sweep:
    volts: np.ndarray
    amps: np.ndarray

    def __post_init__(self):
        self.volts = np.asarray(self.volts, dtype=float)
        self.amps = np.asarray(self.amps, dtype=float)
        if self.volts.size < 3 or self.volts.size != self.amps.size:
            raise NdrError("a sweep needs at least three points of vmem and IA")
        if not (np.all(np.isfinite(self.volts)) and np.all(np.isfinite(self.amps))):
            raise NdrError("a sweep holds non-finite values")
        steps = np.diff(self.volts)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise NdrError("vmem must move one way through a sweep")

    @property
    def rising(self):
        return self.volts[-1] > self.volts[0]


def jump_index(sweep):
    """First step of the up sweep where IA jumps; None when there is none."""
    before, after = sweep.amps[:-1], sweep.amps[1:]
    found = np.where(after >= JUMP_RATIO * np.maximum(before, FLOOR))[0]
    return int(found[0]) if found.size else None


def drop_index(sweep):
    """First step of the down sweep where IA drops back; the index is the last high point."""
    before, after = sweep.amps[:-1], sweep.amps[1:]
    found = np.where(before >= JUMP_RATIO * np.maximum(after, FLOOR))[0]
    return int(found[0]) if found.size else None


def classify(one, two, vs, critical=None):
    """One table row from an up and a down sweep, given in either order."""
    if one.rising == two.rising:
        raise NdrError("needs one up sweep and one down sweep")
    up, down = (one, two) if one.rising else (two, one)
    row = {"vs": vs, "switch_v": None, "return_v": None, "ia_before": None, "ia_after": None}
    jump = jump_index(up)
    if jump is not None:
        row.update(switch_v=float(up.volts[jump]), ia_before=float(up.amps[jump]),
                   ia_after=float(up.amps[jump + 1]))
    drop = drop_index(down)
    if drop is not None:
        row["return_v"] = float(down.volts[drop])
    if jump is not None and drop is not None and row["return_v"] < row["switch_v"]:
        row["verdict"] = "switches"
    elif critical is not None and vs > critical:
        row["verdict"] = "no off state"
    else:
        row["verdict"] = "no switching"
    return row


def grid(vdd, step):
    """The vmem points of a sweep, 0 to vdd by step."""
    count = math.floor(vdd / step + 1e-6)
    return np.round(np.arange(count + 1) * step, 9)


def split_ramp(volts, amps, vdd, step):
    """An up and a down Sweep on the grid from one ramp of VA up to vdd and back to 0."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    top = int(np.argmax(volts))
    tolerance = step / 100
    if abs(volts[0]) > tolerance or abs(volts[-1]) > tolerance or abs(volts[top] - vdd) > tolerance:
        raise NdrError(f"the ramp runs {volts[0]:.4g} V to {volts[top]:.4g} V to {volts[-1]:.4g} V, "
                       f"not 0 to {vdd:g} V and back")
    up_volts, up_amps = volts[:top + 1], amps[:top + 1]
    down_volts, down_amps = volts[top:][::-1], amps[top:][::-1]
    if np.any(np.diff(up_volts) <= 0) or np.any(np.diff(down_volts) <= 0):
        raise NdrError("vmem does not rise to vdd and then fall to 0 without turning")
    points = grid(vdd, step)
    return (Sweep(points, np.interp(points, up_volts, up_amps)),
            Sweep(points[::-1], np.interp(points, down_volts, down_amps)[::-1]))


def read_sweeps(folder, count, vdd, step):
    pairs = []
    for index in range(1, count + 1):
        try:
            ramp = measure.read_table(folder / f"ramp_{index}.txt", RAMP_COLUMNS)
        except measure.MeasureError as error:
            raise NdrError(str(error)) from None
        # IA flows out of the sweep source into vmem
        pairs.append(split_ramp(ramp["v(vmem)"], -ramp["i(va)"], vdd, step))
    return pairs


def sweep_deck(sizes, corner, points, folder, with_m1=True, step=0.005):
    deck = folder / "ndr.sp"
    deck.write_text(render.render("benches/ndr.sp.j2", corner=corner, header=spice.model_header(corner, folder),
                                  points=points, with_m1=with_m1, ramp=f"{RAMP_S:g}", double=f"{2 * RAMP_S:g}",
                                  sample=f"{RAMP_S * step / corner['vdd'] / 2:.6g}", **sizes))
    return deck


def run_sweeps(sizes, corner, points, folder, with_m1=True, step=0.005):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = sweep_deck(sizes, corner, points, folder, with_m1, step)
    stdout = spice.ngspice(deck, folder)
    return spice.echoed(stdout, "rs_ohm"), read_sweeps(folder, len(points), corner["vdd"], step)


def characterise(sizes, corner, points, workdir, with_m1=True, step=0.005, devices=None):
    """Sweeps and hand figures at one corner; returns rows, sweeps and the prediction.

    devices is the device deck of the same sizes at the same corner when the caller has run it already."""
    workdir = Path(workdir)
    if devices is None:
        with ThreadPoolExecutor(max_workers=2) as pool:
            sweeps = pool.submit(run_sweeps, sizes, corner, points, workdir / "sweeps", with_m1, step)
            found = pool.submit(devices_module.run, sizes, corner, workdir / "devices")
            rs_ohm, pairs = sweeps.result()
            devices = found.result()
    else:
        rs_ohm, pairs = run_sweeps(sizes, corner, points, workdir / "sweeps", with_m1, step)
        # both decks read the same sheet probe, so a deck of another corner or rS shows here
        if not math.isclose(devices.rs_ohm, rs_ohm, rel_tol=1e-6):
            raise NdrError(f"the device deck given has rS {devices.rs_ohm:.6g} ohm, the sweeps {rs_ohm:.6g} ohm")
    prediction = equations.predict(devices, sizes)
    critical = prediction["critical_vs_v"]
    rows = []
    for vs, (up, down) in zip(points, pairs):
        row = classify(up, down, vs, critical)
        # the switching condition needs M1; without it no vmem switches below the critical VS
        row["predicted_v"] = (equations.fold_vmem(devices, prediction["vg_trig_v"], prediction["nut_mv"] / 1e3, vs)
                              if with_m1 else None)
        rows.append(row)
    return {"rows": rows, "pairs": pairs, "prediction": prediction, "rs_ohm": rs_ohm}


def falls_with_vs(rows):
    """True when the switching vmem of the switching rows never rises with VS and falls overall."""
    switching = [row["switch_v"] for row in sorted(rows, key=lambda r: r["vs"]) if row["verdict"] == "switches"]
    if len(switching) < 2:
        return False
    return all(b <= a for a, b in zip(switching, switching[1:])) and switching[-1] < switching[0]


def table(result, corner_name, with_m1=True):
    prediction = result["prediction"]
    lines = [
        f"corner {corner_name}, rS {result['rs_ohm'] / 1e6:.4g} Mohm, M1 {'in' if with_m1 else 'removed'}, "
        f"predicted critical VS {prediction['critical_vs_v']:.3f} V",
        "",
        "| VS (V) | switching vmem (V) | predicted (V) | return vmem (V) | IA before (nA) | IA after (nA) | verdict |",
        "|---|---|---|---|---|---|---|",
    ]

    def volts(number):
        return "-" if number is None else f"{number:.3f}"

    def nanoamps(number):
        return "-" if number is None else f"{number * 1e9:.4g}"

    for row in result["rows"]:
        lines.append(f"| {row['vs']:.3f} | {volts(row['switch_v'])} | {volts(row['predicted_v'])} | "
                     f"{volts(row['return_v'])} | {nanoamps(row['ia_before'])} | {nanoamps(row['ia_after'])} | "
                     f"{row['verdict']} |")
    return "\n".join(lines)


def plot(result, corner_name, path, with_m1=True):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import cm, colors, pyplot

    values = [row["vs"] for row in result["rows"]]
    scale = colors.Normalize(vmin=min(values), vmax=max(values) if max(values) > min(values) else min(values) + 1)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.4), dpi=100)
    for vs, (up, down) in zip(values, result["pairs"]):
        colour = cm.viridis(scale(vs))
        axes.semilogy(up.volts, np.maximum(np.abs(up.amps), 1e-13), color=colour, linewidth=1.0)
        axes.semilogy(down.volts, np.maximum(np.abs(down.amps), 1e-13), color=colour, linewidth=1.0, linestyle="--")
    axes.set_xlabel("vmem = VA (V)")
    axes.set_ylabel("|IA| (A)")
    axes.set_ylim(1e-12, None)
    axes.set_title(f"lif firing stage, rS to VS, {corner_name}, M1 {'in' if with_m1 else 'removed'}"
                   " (solid up, dashed down)", fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)
    bar = figure.colorbar(cm.ScalarMappable(norm=scale, cmap=cm.viridis), ax=axes)
    bar.set_label("VS (V)")
    figure.tight_layout()
    temporary = Path(path).with_suffix(".part.png")
    figure.savefig(temporary)
    pyplot.close(figure)
    temporary.replace(path)


def command(block, vs_text, corner_name, out, with_m1=True, sizes_path=None):
    if block != "lif":
        raise NdrError(f"unknown block {block!r}; ndr knows lif")
    points = parse_range(vs_text)
    known = corners_module.load(block)
    if corner_name not in known:
        raise NdrError(f"unknown corner {corner_name!r}; known: {', '.join(known)}")
    sizes = render.sizes_for(block, sizes_path)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    suffix = "" if with_m1 else "-without-m1"
    picture = out / f"{block}-ndr-{corner_name}{suffix}.png"
    work = Path(tempfile.mkdtemp(prefix="ndr-", dir=out))
    try:
        result = characterise(sizes, known[corner_name], points, work, with_m1)
        text = table(result, corner_name, with_m1)
        plot(result, corner_name, picture, with_m1)
    except (NdrError, RuntimeError, devices_module.DeviceError, measure.MeasureError) as error:
        picture.unlink(missing_ok=True)
        raise NdrError(f"ndr at {corner_name} failed: {error}") from None
    finally:
        shutil.rmtree(work, ignore_errors=True)
    print(text)
    print(f"\nIA-VA curves: {picture}")
    return 0
