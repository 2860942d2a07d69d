import math
import shutil
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nonfire import corners as corners_module, measure, render, spec as spec_module, spice
from nonfire.lif import seed as seed_module
from nonfire.lif.space import c1_side, sizes_from, space

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Settings:
    """Transient steps and bisection ranges of a search or grid deck."""
    spike_step: str = "10n"
    spike_stop: str = "15u"
    bisect_step: str = "10n"
    bisect_stop: str = "15u"
    onset_range: tuple = (30e-9, 110e-9)
    onset_steps: int = 5
    hold_range: tuple = (100e-9, 420e-9)
    hold_steps: int = 5
    hold_stop: str = "10u"
    hold_after: float = 5e-6


SEARCH = Settings()
POINT_LIMIT = 300           # seconds per point of a deck; a deck that runs past its sum fails


class SearchError(Exception):
    pass


# POINTS
@dataclass(frozen=True)
class Point:
    """One operating condition inside a process deck."""
    kind: str               # spike, onset or hold
    process: str
    temp: float
    vdd: float
    sheet: str
    rs_scale: float         # rS over the nominal sheet's, silicon temperature factor included
    c1_scale: float         # side of C1 over the drawn side
    silicon: float          # the temperature factor of rS that the models drop, 1 where not applied

    @property
    def label(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        silicon = f"_x{self.silicon * 1000:.0f}" if self.silicon != 1.0 else ""
        return f"{self.kind}_{self.process}_{temp}_{self.vdd * 100:.0f}_{self.sheet}{silicon}"

    def describe(self):
        text = f"{self.process} {self.temp:g} C {self.vdd:g} V {self.sheet}"
        return text + (f" rS x{self.silicon:.3f}" if self.silicon != 1.0 else "")


def sheet_order(sheets):
    order = {"low": 0, "nominal": 1, "high": 2}
    ordered = sorted(sheets, key=order.__getitem__)
    return ordered[0], ordered[-1]


def points(processes, temps, supplies, sheets, passives):
    """Every point the search measures.

    The spike bench runs at the lowest supply on the lowest sheet and at the
    highest supply on the highest sheet at each extreme temperature, and at the
    lowest supply on the nominal sheet in between. The onset binds on the smallest rS (lowest sheet,
    with the silicon factor where it lowers rS), the holding current on the
    largest (highest sheet, with the factor where it raises rS).
    """
    temps = sorted(temps)
    low_sheet, high_sheet = sheet_order(sheets)
    vlow, vhigh = min(supplies), max(supplies)
    found = []

    def point(kind, process, temp, vdd, sheet, silicon=1.0):
        rs_factor, cap_factor = passives["factors"][sheet]
        return Point(kind, process, temp, vdd, sheet, rs_factor * silicon, math.sqrt(cap_factor), silicon)

    for process in processes:
        for temp in temps:
            if temp in (temps[0], temps[-1]):
                found.append(point("spike", process, temp, vlow, low_sheet))
                found.append(point("spike", process, temp, vhigh, high_sheet))
            else:
                found.append(point("spike", process, temp, vlow, "nominal" if "nominal" in sheets else low_sheet))
        for temp in sorted({temps[0], temps[-1]}):
            factor = corners_module.silicon_factor(passives["sheet_ohms"][low_sheet], temp)
            found.append(point("onset", process, temp, vlow, low_sheet, min(1.0, factor)))
            factor = corners_module.silicon_factor(passives["sheet_ohms"][high_sheet], temp)
            found.append(point("hold", process, temp, vhigh, high_sheet, max(1.0, factor)))
    return found


# PASSIVES
SHEET_FILES = {"low": "low", "nominal": None, "high": "high"}


def passives(spec, folder):
    """rS of one segment and C1 at each sheet, over the nominal sheet, from the kit's models at tt.

    Returns the factors per sheet, the sheet resistance that the kit's
    parameter files give and the ohms of one segment on the nominal sheet.
    """
    folder = Path(folder)
    factors, ohms, segment = {}, {}, None
    results = {}
    for sheet in ("nominal", "low", "high"):
        corner = {"name": f"tt_{sheet}", "process": "tt", "temp": 27, "vdd": 1.8,
                  "res": SHEET_FILES[sheet], "cap": SHEET_FILES[sheet]}
        where = folder / sheet
        if where.exists():
            shutil.rmtree(where)
        where.mkdir(parents=True)
        deck = where / "passives.sp"
        side = c1_side(spec)
        deck.write_text(render.render("benches/passives.sp.j2", corner=corner,
                                      header=spice.model_header(corner, where),
                                      segment_l=spec.fixed["rs_segment_l"], c1_side=side))
        stdout = spice.ngspice(deck, where)
        results[sheet] = (spice.echoed(stdout, "segment_ohm"), spice.echoed(stdout, "c1_f"))
        ohms[sheet] = corners_module.sheet_ohms(SHEET_FILES[sheet] or "nom")
    segment, c1 = results["nominal"]
    for sheet, (r_value, c_value) in results.items():
        factors[sheet] = (r_value / segment, c_value / c1)
    return {"factors": factors, "sheet_ohms": ohms, "segment_ohm": segment, "c1_f": c1}


# CANDIDATES
def scaled_cell(sizes):
    """The candidate's netlist with rS segments and C1 under the deck's scale parameters."""
    scaled = dict(sizes)
    scaled["rs"] = dict(sizes["rs"], l=f"{{{sizes['rs']['l']}*rs_scale}}")
    scaled["c1"] = {"w": f"{{{sizes['c1']['w']}*c1_scale}}", "l": f"{{{sizes['c1']['l']}*c1_scale}}"}
    return render.cell_netlist(scaled), scaled


# EVALUATION
def process_deck(sizes, process, chosen, folder, input_amps, settings=SEARCH, sheet=None):
    """One deck for every point of a process; sheet names the kit's resistor and capacitor files."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = {"name": f"{process}_{sheet or 'nominal'}", "process": process, "res": sheet, "cap": sheet}
    cell_text, scaled = scaled_cell(sizes)
    (folder / "lif.spice").write_text(cell_text)
    text = render.render("benches/search.sp.j2", process=process, points=chosen,
                         header=spice.model_header(corner, folder), cell="lif.spice",
                         input=f"{input_amps:g}", spike_step=settings.spike_step, spike_stop=settings.spike_stop,
                         bisect_step=settings.bisect_step, bisect_stop=settings.bisect_stop,
                         hold_stop=settings.hold_stop, hold_after=f"{settings.hold_after:g}",
                         onset_range=[f"{value:g}" for value in settings.onset_range],
                         onset_steps=settings.onset_steps,
                         hold_range=[f"{value:g}" for value in settings.hold_range],
                         hold_steps=settings.hold_steps, **scaled)
    deck = folder / "search.sp"
    deck.write_text(text)
    return deck


def bisected(stdout, name, steps, low, high):
    """(lowest, highest) bracket of a bisection; a bracket at an end of the range stays open there."""
    probes = [line for line in stdout.splitlines() if line.startswith(f"probe {name} ")]
    if len(probes) != steps:
        raise SearchError(f"{len(probes)} of {steps} bisection runs of {name} printed")
    return spice.echoed(stdout, f"{name}_low"), spice.echoed(stdout, f"{name}_high")


def read_point(point, stdout, folder, sizes, settings=SEARCH):
    figures = {"rs_mohm": spice.echoed(stdout, f"{point.label}_rs_ohm") / 1e6,
               "i2_na": spice.echoed(stdout, f"{point.label}_i2_unit") * sizes["bias"]["i2_units"] * 1e9}
    if point.kind == "spike":
        figures.update(measure.started_figures(Path(folder) / f"{point.label}.txt"))
    elif point.kind == "onset":
        low, high = bisected(stdout, point.label, settings.onset_steps, *settings.onset_range)
        figures["onset_na"] = (low * 1e9, high * 1e9)
    else:
        low, high = bisected(stdout, point.label, settings.hold_steps, *settings.hold_range)
        figures["hold_na"] = (low * 1e9, high * 1e9)
    return figures


def run_process(sizes, process, chosen, folder, input_amps, settings=SEARCH, sheet=None):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    deck = process_deck(sizes, process, chosen, folder, input_amps, settings, sheet)
    stdout = spice.ngspice(deck, folder, limit=POINT_LIMIT * len(chosen))
    return {point: read_point(point, stdout, folder, sizes, settings) for point in chosen}


def evaluate(sizes, chosen, folder, input_amps, workers=None):
    """Every point of a candidate, one deck per process run side by side.

    A deck that fails raises SearchError, so the candidate counts as failed.
    """
    by_process = {}
    for point in chosen:
        by_process.setdefault(point.process, []).append(point)
    workers = workers or len(by_process)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {process: pool.submit(run_process, sizes, process, group, Path(folder) / process, input_amps)
                for process, group in by_process.items()}
        results = {}
        for process, job in jobs.items():
            try:
                results.update(job.result())
            except (RuntimeError, measure.MeasureError, SearchError) as error:
                raise SearchError(f"{process}: {error}") from None
    return results


# SCORING
def margins(point, figures, targets):
    """Relative margin of every target this point measures; a missing figure is a margin of -1."""
    found = {}
    if point.kind == "onset":
        found["onset"] = (targets["onset_na"] - figures["onset_na"][1]) / targets["onset_na"]
    elif point.kind == "hold":
        found["hold"] = (figures["hold_na"][0] - targets["hold_na"]) / targets["hold_na"]
    else:
        found["cycles"] = (figures["cycles"] - targets["cycles"]) / targets["cycles"]
        found["interval"] = ((targets["interval_us"] - figures["interval_us"]) / targets["interval_us"]
                             if "interval_us" in figures else -1.0)
        found["swing"] = ((figures["swing_v"] - targets["swing_v"]) / targets["swing_v"]
                          if "vrest_v" in figures else -1.0)
        found["energy"] = ((targets["energy_pj"] - figures["energy_pj"]) / targets["energy_pj"]
                           if "energy_pj" in figures else -1.0)
        found["out_peak"] = (figures["out_peak_ratio"] - targets["out_peak"]) / targets["out_peak"]
        if "im5_before_fold_na" in figures and figures["im5_before_fold_na"] > 0:
            low = figures["i2_na"] / figures["im5_before_fold_na"]
            high = figures["im5_discharge_peak_na"] / figures["i2_na"]
            found["i2_window"] = min(low, high) / targets["i2_window"] - 1.0
        else:
            found["i2_window"] = -1.0
    return found


TIE_WEIGHT = 0.01           # weight of the mean margin, which only orders candidates of equal worst margin


def score(results, targets):
    """(score, worst margin, where it lies) over every point and target.

    The score is the worst margin plus a small share of the mean margin, each
    margin clipped to [-1, 1], so that among candidates that fail alike the
    sampler still sees which is nearer.
    """
    worst, every = None, []
    for point, figures in results.items():
        for name, margin in margins(point, figures, targets).items():
            if not math.isfinite(margin):
                raise SearchError(f"{name} at {point.describe()} is not finite")
            every.append(min(1.0, max(-1.0, margin)))
            if worst is None or margin < worst[0]:
                worst = (margin, f"{name} at {point.describe()}")
    if worst is None:
        raise SearchError("no point was measured")
    return worst[0] + TIE_WEIGHT * sum(every) / len(every), worst[0], worst[1]


# SEARCH
@dataclass
class Trial:
    number: int
    params: dict
    score: float | None     # None for a failed candidate
    margin: float | None    # worst margin; every target is met when it is not negative
    worst: str
    seconds: float


def suggest(trial, spec, searched=None):
    params = {}
    for name, low, high, whole, logarithmic in space(spec) if searched is None else searched:
        if whole:
            params[name] = trial.suggest_int(name, low, high)
        else:
            params[name] = trial.suggest_float(name, low, high, log=logarithmic)
    return params


POPULATION = 6             # candidates per CMA-ES generation


def random_start(spec, seed, searched=None):
    """A start drawn inside the bounds, log-uniform where the bound spans a factor of 4 or more."""
    import numpy as np
    generator = np.random.default_rng(seed)
    params = {}
    for name, low, high, whole, logarithmic in space(spec) if searched is None else searched:
        if whole:
            params[name] = int(generator.integers(low, high + 1))
        elif logarithmic:
            params[name] = float(math.exp(generator.uniform(math.log(low), math.log(high))))
        else:
            params[name] = float(generator.uniform(low, high))
    return params


def run(spec, evaluator, budget, seed, start=None, stop_when_met=False, progress=None, label="search",
        searched=None):
    """Ask-and-tell CMA-ES search that maximises the score.

    evaluator(params, number) returns (score, worst margin, where) or raises
    SearchError for a failed candidate, which is told to the sampler as
    failed. The first candidate is start (the equation seed) or, without it,
    a point drawn inside the bounds; the search is centred on it. searched
    is a list of (name, lowest, highest, whole, logarithmic) in place of the
    spec's space.
    """
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    start = dict(start) if start is not None else random_start(spec, seed, searched)
    with warnings.catch_warnings():
        # x0 still works in optuna 5 and is pinned there; with_margin handles k and I2 units
        warnings.simplefilter("ignore")
        sampler = optuna.samplers.CmaEsSampler(x0=start, seed=seed, with_margin=True, popsize=POPULATION,
                                               warn_independent_sampling=False)
    study = optuna.create_study(direction="maximize", sampler=sampler)
    study.enqueue_trial(start)
    trials, began, best = [], time.monotonic(), None
    for number in range(budget):
        trial = study.ask()
        params = suggest(trial, spec, searched)
        clock = time.monotonic()
        try:
            value, margin, worst = evaluator(params, number)
        except SearchError as error:
            study.tell(trial, state=optuna.trial.TrialState.FAIL)
            trials.append(Trial(number, params, None, None, f"failed: {error}", time.monotonic() - clock))
        else:
            study.tell(trial, value)
            trials.append(Trial(number, params, value, margin, worst, time.monotonic() - clock))
            if best is None or value > best.score:
                best = trials[-1]
        if progress:
            shown = "none" if best is None else f"{best.margin:+.3f}"
            progress(f"{label}: {number + 1}/{budget} evaluations, best worst-corner margin {shown}, "
                     f"{time.monotonic() - began:.0f} s")
        if stop_when_met and best is not None and best.margin >= 0:
            break
    return trials, best


def first_met(trials):
    """Evaluations and seconds up to the first candidate that meets every target, or None."""
    seconds = 0.0
    for trial in trials:
        seconds += trial.seconds
        if trial.margin is not None and trial.margin >= 0:
            return trial.number + 1, seconds
    return None


# COMMAND
def parse_list(text, what, kind=str):
    items = [item.strip() for item in text.split(",")]
    if not text.strip() or any(not item for item in items):
        raise SearchError(f"garbled {what} list {text!r}")
    try:
        return [kind(item) for item in items]
    except ValueError:
        raise SearchError(f"garbled {what} list {text!r}") from None


def sizes_text(sizes, record):
    lines = ["# generated by `nonfire size` from " + record["spec"] + "; widths and lengths in um",
             'block = "lif"', ""]
    for section in ("c1", "mirror", "m1", "m4", "rs", "bias", "buffer"):
        lines.append(f"[{section}]")
        for key, value in sizes[section].items():
            lines.append(f"{key} = {value}")
        lines.append("")
    lines.append("[search]")
    for key, value in record.items():
        lines.append(f"{key} = {value!r}".replace("'", '"') if isinstance(value, str) else f"{key} = {value}")
    return "\n".join(lines) + "\n"


def trial_table(trials, spec, segment_ohm):
    lines = ["| evaluation | score | worst margin | worst | k | M3 unit W/L | M1 W/L | M4 W/L | rS segments | I2 units | s |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for trial in trials:
        sizes = sizes_from(trial.params, spec, segment_ohm)
        shown = "failed | -" if trial.score is None else f"{trial.score:+.4f} | {trial.margin:+.3f}"
        lines.append(f"| {trial.number + 1} | {shown} | {trial.worst} | {sizes['mirror']['k']} | "
                     f"{sizes['mirror']['w']}/{sizes['mirror']['l']} | {sizes['m1']['w']}/{sizes['m1']['l']} | "
                     f"{sizes['m4']['w']}/{sizes['m4']['l']} | {sizes['rs']['segments']} | "
                     f"{sizes['bias']['i2_units']} | {trial.seconds:.0f} |")
    return "\n".join(lines)


def point_table(results, targets):
    lines = ["| point | rS Mohm | onset nA | hold nA | swing V | cycles | interval us | energy pJ | out peak | I2 window "
             "| worst margin |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for point, figures in results.items():
        found = margins(point, figures, targets)
        onset = figures.get("onset_na")
        hold = figures.get("hold_na")
        window = "-"
        if point.kind == "spike" and found["i2_window"] > -1.0:
            window = f"{(found['i2_window'] + 1) * targets['i2_window']:.2f}"

        def shown(name, digits=3):
            return f"{figures[name]:.{digits}g}" if name in figures else "-"
        lines.append(f"| {point.describe()} | {figures['rs_mohm']:.3g} | "
                     f"{'-' if onset is None else f'{onset[0]:.1f} to {onset[1]:.1f}'} | "
                     f"{'-' if hold is None else f'{hold[0]:.0f} to {hold[1]:.0f}'} | "
                     f"{shown('swing_v')} | {figures.get('cycles', '-')} | {shown('interval_us')} | "
                     f"{shown('energy_pj')} | "
                     f"{shown('out_peak_ratio')} | {window} | {min(found.values()):+.3f} |")
    return "\n".join(lines)


def command(args):
    spec = spec_module.load(args.spec)
    processes = parse_list(args.corners, "corner")
    unknown = [name for name in processes if name not in PROCESSES]
    if unknown:
        raise SearchError(f"unknown process corner {unknown[0]!r}; known: {', '.join(PROCESSES)}")
    temps = parse_list(args.temps, "temperature", float)
    if args.budget < 1:
        raise SearchError("the budget must be at least one evaluation")
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()

    found_passives = passives(spec, workdir / "passives")
    chosen = points(processes, temps, spec.supplies, spec.sheets, found_passives)
    start, hand = seed_module.equation_seed(spec, chosen, found_passives, workdir / "seed")
    segment_ohm = found_passives["segment_ohm"]
    input_amps = spec.targets["input_na"] * 1e-9
    kept = {}

    def evaluator_for(label):
        def evaluator(params, number):
            sizes = sizes_from(params, spec, segment_ohm)
            folder = workdir / label / f"{number + 1:03d}"
            results = evaluate(sizes, chosen, folder, input_amps)
            kept[(label, number)] = results
            (folder / "points.md").write_text(point_table(results, spec.targets) + "\n")
            return score(results, spec.targets)
        return evaluator

    def progress(line):
        print(line, flush=True)

    runs = {"seeded": dict(start=start, stop_when_met=False)}
    if args.compare_unseeded:
        runs["unseeded"] = dict(start=None, stop_when_met=True)
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {label: pool.submit(run, spec, evaluator_for(label), args.budget, args.seed,
                                   progress=progress, label=label, **options)
                for label, options in runs.items()}
        outcome = {label: job.result() for label, job in jobs.items()}

    trials, best = outcome["seeded"]
    report = [f"# nonfire size: {len(chosen)} points over {', '.join(processes)} at "
              f"{', '.join(f'{t:g}' for t in temps)} C, budget {args.budget}, seed {args.seed}", ""]
    report.append(f"equation seed (hand worst onset {hand['onset_na']:.1f} nA, hold {hand['hold_na']:.1f} nA)")
    for label, (found_trials, _) in outcome.items():
        report += ["", f"## {label}", "", trial_table(found_trials, spec, segment_ohm)]
    if args.compare_unseeded:
        seeded, unseeded = first_met(outcome["seeded"][0]), first_met(outcome["unseeded"][0])
        report += ["", "## first candidate that meets every target", ""]
        for label, met in (("seeded", seeded), ("unseeded", unseeded)):
            report.append(f"- {label}: " + ("none within the budget" if met is None
                                            else f"evaluation {met[0]}, {met[1]:.0f} s"))
        if seeded and unseeded:
            report.append(f"- unseeded over seeded: {unseeded[0] / seeded[0]:.2f} in evaluations, "
                          f"{unseeded[1] / seeded[1]:.2f} in time")
        elif seeded:
            report.append(f"- unseeded over seeded: more than {args.budget / seeded[0]:.2f} in evaluations")
    if best is None:
        report.append("\nevery candidate failed; no sizes written")
        print("\n".join(report))
        return 1
    report += ["", f"## best candidate, evaluation {best.number + 1}, worst margin {best.margin:+.3f} ({best.worst})",
               "", point_table(kept[("seeded", best.number)], spec.targets)]
    report.append(f"\nsearch time {time.monotonic() - began:.0f} s")
    text = "\n".join(report)
    print(text)
    (workdir / "report.md").write_text(text + "\n")
    sizes = sizes_from(best.params, spec, segment_ohm)
    record = {"spec": str(args.spec), "corners": args.corners, "temps": args.temps, "seed": args.seed,
              "budget": args.budget, "evaluation": best.number + 1, "score": round(best.score, 4), "margin": round(best.margin, 4),
              "worst": best.worst}
    # the signed-off sizes change only when --out names them
    out = Path(args.out) if args.out else workdir / "lif.sizes.toml"
    render.write(out, sizes_text(sizes, record))
    print(f"sizes written to {out}")
    return 0 if best.margin >= 0 else 1
