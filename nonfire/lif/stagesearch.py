"""nonfire size --candidate: the search of a firing stage with a reset.

The candidate's own sizes are the start. Each evaluation runs, with the kit's
rS and with the silicon's, the spike bench from the operating point and 10 us
at 0 nA at the hardest cells of the candidate's full grid, the DC window at
the cells that bound the onset and the holding current, and the spike bench
over the kit's mismatch at ff_hot and ss_cold. The CMA-ES search of
nonfire size maximises the worst relative margin over all of them.
"""
import copy
import dataclasses
import functools
import json
import math
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from nonfire import ROOT, corners as corners_module, render, sizes as sizes_module, spec as spec_module, spice
from nonfire.lif import candidate, crossings, fullgrid, search, stage as stage_module, workloads
from nonfire.lif.space import grid

STAGE_SPEC = ROOT / "specs" / "lif-stage.toml"
STAGE_KIND = "reset"
SAMPLES = 2                 # mismatch samples per corner unless --samples names more


class StageSearchError(ValueError):
    pass


# STAGE SPEC
STAGE_TARGETS = ("first_spike_us", "onset_floor_na")
# name: (type, lowest the kit or the circuit allows, highest), as the spec's bounds
STAGE_BOUNDS = {
    "mirror_k": spec_module.BOUNDS["mirror_k"],
    "mirror_w": spec_module.BOUNDS["mirror_w"],
    "mirror_l": spec_module.BOUNDS["mirror_l"],
    "rs_mohm": spec_module.BOUNDS["rs_mohm"],
    "m1_w": spec_module.BOUNDS["m1_w"],
    "m1_l": spec_module.BOUNDS["m1_l"],
    "m4_w": spec_module.BOUNDS["m4_w"],
    "m4_l": spec_module.BOUNDS["m4_l"],
    "sense_l": (float, sizes_module.RESET_FIELDS["sense_l"][1], 20.0),
    "charge_units": (int, sizes_module.RESET_FIELDS["charge_units"][1], 64),
}


@dataclass
class StageSpec:
    path: Path
    targets: dict
    bounds: dict            # name -> (lowest, highest)


def number(where, value, kind):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StageSearchError(f"{where}: expected a number, got {value!r}")
    if kind is int and not isinstance(value, int):
        raise StageSearchError(f"{where}: expected a whole number, got {value!r}")
    if not math.isfinite(value):
        raise StageSearchError(f"{where}: {value!r} is not finite")
    return kind(value)


def table_of(path, data, name, known):
    table = data.get(name)
    if not isinstance(table, dict):
        raise StageSearchError(f"{path}: missing section [{name}]")
    extra = set(table) - set(known)
    if extra:
        raise StageSearchError(f"{path}: [{name}] has unknown keys {sorted(extra)}")
    missing = [key for key in known if key not in table]
    if missing:
        raise StageSearchError(f"{path}: [{name}] is missing {missing[0]}")
    return table


def load_stage_spec(path):
    """The bounds and extra targets of a stage search; anything unknown, missing or garbled raises."""
    path, data = sizes_module.read_toml(path, "stage spec", StageSearchError)
    extra = set(data) - {"block", "targets", "bounds"}
    if extra:
        raise StageSearchError(f"{path}: unknown sections {sorted(extra)}")
    if data.get("block") != "lif":
        raise StageSearchError(f"{path}: unknown or missing block {data.get('block')!r}")
    table = table_of(path, data, "targets", STAGE_TARGETS)
    targets = {}
    for name in STAGE_TARGETS:
        targets[name] = number(f"{path}: targets.{name}", table[name], float)
        if targets[name] <= 0:
            raise StageSearchError(f"{path}: targets.{name} must be positive")
    table = table_of(path, data, "bounds", STAGE_BOUNDS)
    bounds = {}
    for name, (kind, lowest, highest) in STAGE_BOUNDS.items():
        pair, where = table[name], f"{path}: bounds.{name}"
        if not isinstance(pair, list) or len(pair) != 2:
            raise StageSearchError(f"{where}: expected [lowest, highest], got {pair!r}")
        low, high = (number(where, value, kind) for value in pair)
        if low > high:
            raise StageSearchError(f"{where}: lowest {low} is above highest {high}")
        if low < lowest:
            raise StageSearchError(f"{where}: {low} is below {lowest}, the least the kit or the circuit allows")
        if high > highest:
            raise StageSearchError(f"{where}: {high} is above {highest}, the most the kit or the circuit allows")
        bounds[name] = (low, high)
    return StageSpec(path=path, targets=targets, bounds=bounds)


# SPACE
WHOLE = ("mirror_k", "charge_units")


def space(stage):
    """(name, lowest, highest, whole, logarithmic) of every searched value, as space.space gives them."""
    return [(name, low, high, name in WHOLE, name not in WHOLE and high / low >= 4)
            for name, (low, high) in stage.bounds.items()]


def params_from(sizes, segment_ohm):
    """The searched values of a sizes table; rS is its strips times the ohms of one."""
    return {"mirror_k": sizes["mirror"]["k"], "mirror_w": sizes["mirror"]["w"], "mirror_l": sizes["mirror"]["l"],
            "rs_mohm": sizes["rs"]["segments"] * segment_ohm / 1e6,
            "m1_w": sizes["m1"]["w"], "m1_l": sizes["m1"]["l"], "m4_w": sizes["m4"]["w"], "m4_l": sizes["m4"]["l"],
            "sense_l": sizes["stage"]["sense_l"], "charge_units": sizes["stage"]["charge_units"]}


def sizes_from(params, sizes, segment_ohm):
    """The candidate's sizes with the searched values in place, widths and lengths on the drawn grid."""
    found = copy.deepcopy(sizes)
    found.pop("search", None)
    found["mirror"].update(k=int(params["mirror_k"]), w=grid(params["mirror_w"]), l=grid(params["mirror_l"]))
    found["m1"].update(w=grid(params["m1_w"]), l=grid(params["m1_l"]))
    found["m4"].update(w=grid(params["m4_w"]), l=grid(params["m4_l"]))
    found["rs"]["segments"] = max(1, round(params["rs_mohm"] * 1e6 / segment_ohm))
    found["stage"].update(sense_l=grid(params["sense_l"]), charge_units=int(params["charge_units"]))
    return found


def outside(params, stage):
    """The first of the values given that lies outside its bounds, as one line, or None."""
    for name, value in params.items():
        low, high = stage.bounds[name]
        if not low <= value <= high:
            return f"{name} = {value:g} lies outside {low:g} to {high:g}"
    return None


# RUNS
# The hardest cells of the full grid of reset-i2 (run runs/2026-12-26-lif-stage),
# as (process, temp, vdd, res, cap) and what each bounds there.
HARD_CELLS = (
    (("sf", -40, 1.98, "high", "high"), "smallest swing"),
    (("fs", 85, 1.62, "low", "high"), "last first spike, longest interval, highest onset"),
    (("sf", 85, 1.62, "high", "high"), "lowest onset and holding current"),
    (("sf", 85, 1.98, "high", "high"), "narrowest I2 window"),
    (("ff", 85, 1.98, "low", "high"), "largest energy"),
)
# The DC window: the onset's floor and the holding current at the low end with the kit's rS, the onset's
# ceiling at the high end with the silicon's
WINDOWS = (
    (("sf", 85, 1.62, "high", "high"), "kit", ("onset_floor", "hold")),
    (("fs", 85, 1.62, "low", "high"), "silicon", ("onset",)),
)
SPIKE_TARGETS = ("cycles", "swing", "energy", "out_peak", "interval", "first_spike", "reset")
SAMPLE_TARGETS = ("cycles", "swing")


@dataclass(frozen=True)
class Job:
    """One ngspice run of an evaluation and the targets it is judged on."""
    kind: str               # spike, zero, window or sample
    name: str               # the cell's or the sign-off corner's name
    rs: str                 # kit or silicon
    measures: tuple
    cell: tuple = None      # (process, temp, vdd, res, cap)
    seed: int = 0           # the mismatch sample

    @property
    def place(self):
        return f"{self.name} sample {self.seed}" if self.kind == "sample" else f"{self.name} {self.rs}"

    @property
    def folder(self):
        return f"sample_{self.name}_{self.seed:02d}" if self.kind == "sample" else f"{self.kind}_{self.name}_{self.rs}"


def jobs(samples):
    """Every run of one evaluation, the longest first."""
    name = lambda key: crossings.case(*key)["name"]
    listed = [Job("window", name(key), rs, measures, key) for key, rs, measures in WINDOWS]
    listed += [Job("spike", name(key), rs, SPIKE_TARGETS, key) for key, _ in HARD_CELLS for rs in fullgrid.KINDS]
    listed += [Job("sample", corner, "kit", SAMPLE_TARGETS, seed=seed)
               for corner in candidate.MISMATCH_CORNERS for seed in range(1, samples + 1)]
    listed += [Job("zero", name(key), rs, ("zero_input",), key) for key, _ in HARD_CELLS for rs in fullgrid.KINDS]
    return listed


# a holding current above the bisection's range meets a least target, so the window keeps its top open
RUNS = {"spike": fullgrid.run_spike, "zero": fullgrid.run_zero,
        "window": functools.partial(crossings.run_window, open_high=True)}


def run_job(job, sizes, folder, cell):
    if job.kind == "sample":
        return candidate.run_sample(sizes, corners_module.load("lif")[job.name], job.seed, folder, cell)
    return RUNS[job.kind](sizes, crossings.case(*job.cell), folder, cell, job.rs)


def evaluate(sizes, listed, folder, workers, source, progress=None):
    """{job: figures} of one evaluation, its runs side by side; a run that fails gives {"error": ...}."""
    try:
        folder = spice.fresh(folder)
        cell = render.render_cell(sizes, folder / "cell", source=source)
    except OSError as error:
        raise search.SearchError(f"{folder}: {error}") from None
    began, results = time.monotonic(), {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(workloads.attempt, run_job, job, sizes, folder / job.folder, cell): job
                   for job in listed}
        for done, future in enumerate(as_completed(futures), start=1):
            job = futures[future]
            results[job] = future.result()
            if progress:
                state = "failed" if "error" in results[job] else "done"
                progress(f"  run {done}/{len(listed)} {job.kind} at {job.place} {state}, "
                         f"{time.monotonic() - began:.0f} s")
    return {job: results[job] for job in listed}


# SCORING
def relative(value, target, least):
    """Margin of a value over a least (or under a greatest) target; a missing or garbled value is -1."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return -1.0
    return (value - target) / target if least else (target - value) / target


def bracket_na(figures, name, end):
    """One end of a bisected bracket in nA, or None."""
    pair = figures.get(name)
    if not isinstance(pair, (tuple, list)) or len(pair) != 2:
        return None
    value = pair[end]
    return value * 1e9 if isinstance(value, (int, float)) and not isinstance(value, bool) else None


def reset_margin(figures):
    """-1 when no reset could be timed, else the reset's nodes' margin inside the rail limit."""
    if "reset_timing" in figures:
        return -1.0
    return relative(figures.get("rail_excess_v"), stage_module.RAIL_LIMIT, False)


def quiet(spikes):
    """1 when nothing fired, -1 with any spike or a count that is not a whole number.

    The check has no graded margin, so a quiet run takes the top of the range
    that score clips every margin to, and leaves the worst margin to the others.
    """
    return 1.0 if isinstance(spikes, int) and not isinstance(spikes, bool) and spikes == 0 else -1.0


MARGINS = {
    "cycles": lambda figures, targets: relative(figures.get("cycles"), targets["cycles"], True),
    # with no whole cycle in the window the bench's swing is only how far vmem moved
    "swing": lambda figures, targets: relative(figures.get("swing_v") if "vrest_v" in figures else None,
                                               targets["swing_v"], True),
    "energy": lambda figures, targets: relative(figures.get("energy_pj"), targets["energy_pj"], False),
    "out_peak": lambda figures, targets: relative(figures.get("out_peak_ratio"), targets["out_peak"], True),
    "interval": lambda figures, targets: relative(figures.get("interval_us"), targets["interval_us"], False),
    "first_spike": lambda figures, targets: relative(figures.get("first_spike_us"), targets["first_spike_us"],
                                                     False),
    "reset": lambda figures, targets: reset_margin(figures),
    "zero_input": lambda figures, targets: quiet(figures.get("spikes")),
    "onset": lambda figures, targets: relative(bracket_na(figures, "onset", 1), targets["onset_na"], False),
    "onset_floor": lambda figures, targets: relative(bracket_na(figures, "onset", 0), targets["onset_floor_na"],
                                                     True),
    "hold": lambda figures, targets: relative(bracket_na(figures, "hold", 0), targets["hold_na"], True),
}


def margins(job, figures, targets):
    """Relative margin of every target the job measures; a failed run is -1 for each."""
    if "error" in figures:
        return {name: -1.0 for name in job.measures}
    return {name: MARGINS[name](figures, targets) for name in job.measures}


def score(results, targets):
    """(score, worst margin, where it lies) as search.score gives them, over every run and target."""
    worst, every = None, []
    for job, figures in results.items():
        for name, margin in margins(job, figures, targets).items():
            every.append(min(1.0, max(-1.0, margin)))
            if worst is None or margin < worst[0]:
                what = f"failed {job.kind} run" if "error" in figures else name
                worst = (margin, f"{what} at {job.place}")
    if worst is None:
        raise search.SearchError("no run was measured")
    return worst[0] + search.TIE_WEIGHT * sum(every) / len(every), worst[0], worst[1]


# REPORT
def shown(figures, name, form="{:.3g}"):
    value = figures.get(name)
    return "-" if value is None else form.format(value)


def worst_of(pairs, targets):
    found = [margin for job, figures in pairs for margin in margins(job, figures, targets).values()]
    return f"{min(found):+.3f}"


def spike_table(results, targets):
    by = {(job.kind, job.place): (job, figures) for job, figures in results.items()}
    lines = ["| cell | why | rS | rS Mohm | cycles | swing V | energy pJ | out peak | interval us | first spike us "
             "| latest reset ns | beyond a rail V | spikes at 0 nA | worst margin |", "|---" * 14 + "|"]
    for key, why in HARD_CELLS:
        name = crossings.case(*key)["name"]
        for kind in fullgrid.KINDS:
            spike, zero = by.get(("spike", f"{name} {kind}")), by.get(("zero", f"{name} {kind}"))
            pairs = [pair for pair in (spike, zero) if pair is not None]
            if not pairs:
                continue
            figures = spike[1] if spike else {"error": "not run"}
            zero = zero[1] if zero else {"error": "not run"}
            label, rs = kind, figures.get("rs_mohm")
            if kind == "silicon" and "rs_factor" in figures:
                label, rs = f"silicon x{figures['rs_factor']:.3f}", figures["rs_ohm"] / 1e6
            if "error" in figures:
                cells = ["failed: " + figures["error"]] + ["-"] * 8
            else:
                cells = [shown(figures, "cycles", "{}"), shown(figures, "swing_v", "{:.3f}"),
                         shown(figures, "energy_pj", "{:.3f}"), shown(figures, "out_peak_ratio", "{:.3f}"),
                         shown(figures, "interval_us", "{:.3f}"), shown(figures, "first_spike_us", "{:.2f}"),
                         shown(figures, "reset_delay_max_ns", "{:.0f}") if "reset_timing" not in figures
                         else "no reset timed", shown(figures, "rail_excess_v", "{:.3f}")]
            zero_shown = "failed: " + zero["error"] if "error" in zero else str(zero.get("spikes", "-"))
            lines.append("| " + " | ".join([name, why, label, "-" if rs is None else f"{rs:.2f}"] + cells
                                           + [zero_shown, worst_of(pairs, targets)]) + " |")
    return "\n".join(lines)


def window_table(results, targets):
    lines = ["| cell | rS | onset nA | hold nA | judged on | worst margin |", "|---|---|---|---|---|---|"]
    for job, figures in results.items():
        if job.kind != "window":
            continue
        if "error" in figures:
            cells = ["failed: " + figures["error"], "-"]
        else:
            cells = []
            for name in ("onset", "hold"):
                low, high = bracket_na(figures, name, 0), bracket_na(figures, name, 1)
                cells.append("-" if low is None or high is None else f"{low:.1f} to {high:.1f}")
        lines.append("| " + " | ".join([job.name, job.rs] + cells + [", ".join(job.measures),
                                                                       worst_of([(job, figures)], targets)]) + " |")
    return "\n".join(lines)


def sample_table(results, targets):
    lines = ["| corner | sample | cycles | swing V | energy pJ | out peak | worst margin |",
             "|---|---|---|---|---|---|---|"]
    for job, figures in results.items():
        if job.kind != "sample":
            continue
        if "error" in figures:
            cells = ["failed: " + figures["error"], "-", "-", "-"]
        else:
            cells = [shown(figures, "cycles", "{}"), shown(figures, "swing_v", "{:.3f}"),
                     shown(figures, "energy_pj", "{:.3f}"), shown(figures, "out_peak_ratio", "{:.3f}")]
        lines.append("| " + " | ".join([job.name, str(job.seed)] + cells + [worst_of([(job, figures)], targets)])
                     + " |")
    return "\n".join(lines)


def figure_tables(results, targets):
    return ("### Spike bench and 0 nA\n\n" + spike_table(results, targets) + "\n\n### DC window\n\n"
            + window_table(results, targets) + "\n\n### Mismatch, kit's rS\n\n" + sample_table(results, targets))


def trial_table(trials, sizes, segment_ohm):
    lines = ["| evaluation | score | worst margin | worst | k | M3 unit W/L | M1 W/L | M4 W/L | rS segments | rS Mohm "
             "| sense L | charge units | s |", "|---" * 13 + "|"]
    for trial in trials:
        found = sizes_from(trial.params, sizes, segment_ohm)
        value = "failed | -" if trial.score is None else f"{trial.score:+.4f} | {trial.margin:+.3f}"
        lines.append(f"| {trial.number + 1} | {value} | {trial.worst} | {found['mirror']['k']} | "
                     f"{found['mirror']['w']}/{found['mirror']['l']} | {found['m1']['w']}/{found['m1']['l']} | "
                     f"{found['m4']['w']}/{found['m4']['l']} | {found['rs']['segments']} | "
                     f"{found['rs']['segments'] * segment_ohm / 1e6:.2f} | {found['stage']['sense_l']} | "
                     f"{found['stage']['charge_units']} | {trial.seconds:.0f} |")
    return "\n".join(lines)


# SIZES FILE
SECTIONS = ("c1", "mirror", "m1", "m4", "rs", "bias", "buffer", "stage")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def sizes_text(sizes, source, record):
    lines = [f"# generated by nonfire size --candidate from {source}; widths and lengths in um", 'block = "lif"']
    for section in SECTIONS:
        lines += ["", f"[{section}]"] + [f"{key} = {toml_value(value)}" for key, value in sizes[section].items()]
    lines += ["", "[search]"] + [f"{key} = {toml_value(value)}" for key, value in record.items()]
    return "\n".join(lines) + "\n"


# COMMAND
def named(path):
    """A path as the project names it: from its root where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def checked(args):
    """(spec, stage spec, candidate's sizes, samples, workers) or a one-line error, before anything is written."""
    stage = load_stage_spec(args.stage_spec or STAGE_SPEC)
    spec = spec_module.load(args.spec)
    if stage.targets["onset_floor_na"] >= spec.targets["onset_na"]:
        raise StageSearchError(f"{stage.path}: the onset floor {stage.targets['onset_floor_na']:g} nA is not below "
                               f"the onset target {spec.targets['onset_na']:g} nA of {spec.path}")
    samples = SAMPLES if args.samples is None else args.samples
    if samples < 1:
        raise StageSearchError(f"--samples {samples} must be at least 1")
    workers = spice.cores() if args.workers is None else workloads.workers_from(args.workers)
    if args.budget < 1:
        raise StageSearchError("the budget must be at least one evaluation")
    if getattr(args, "compare_unseeded", False):
        raise StageSearchError("--compare-unseeded does not go with --candidate")
    sizes = render.sizes_for("lif", args.candidate)
    kind = fullgrid.stage_kind(sizes)
    if kind != STAGE_KIND:
        raise StageSearchError(f"{args.candidate}: the stage is of kind {kind}; --candidate takes a stage of kind "
                               f"{STAGE_KIND}")
    # rS is checked once the ohms of a strip are known
    missed = outside({name: value for name, value in params_from(sizes, 1.0).items() if name != "rs_mohm"}, stage)
    if missed:
        raise StageSearchError(f"{args.candidate}: {missed} of {stage.path}")
    return spec, stage, sizes, samples, workers


def command(args):
    spec, stage, sizes, samples, workers = checked(args)
    # the ohms of one of the candidate's own strips, in a folder that is thrown away so that a refusal writes nothing
    with tempfile.TemporaryDirectory(prefix="nonfire-passives-") as folder:
        strip = dataclasses.replace(spec, fixed=dict(spec.fixed, rs_segment_l=sizes["rs"]["l"]))
        segment_ohm = search.passives(strip, folder)["segment_ohm"]
    start = params_from(sizes, segment_ohm)
    missed = outside(start, stage)
    if missed:
        raise StageSearchError(f"{args.candidate}: {missed} of {stage.path} "
                               f"({sizes['rs']['segments']} strips of {segment_ohm / 1e6:.3f} Mohm)")
    targets = dict(spec.targets, **stage.targets)
    source = named(args.candidate)
    listed = jobs(samples)
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spice.fresh(workdir / "candidate")
    began, kept = time.monotonic(), {}

    def progress(line):
        print(line, flush=True)

    def evaluator(params, number):
        found = sizes_from(params, sizes, segment_ohm)
        folder = workdir / "candidate" / f"{number + 1:03d}"
        results = evaluate(found, listed, folder, workers, f"evaluation {number + 1} of the search of {source}",
                           progress)
        kept[number] = results
        (folder / "figures.md").write_text(figure_tables(results, targets) + "\n")
        return score(results, targets)

    trials, best = search.run(spec, evaluator, args.budget, args.seed, start=start, progress=progress,
                              label="candidate", searched=space(stage))
    report = [f"# nonfire size --candidate {source}: {len(listed)} runs per evaluation, budget {args.budget}, "
              f"seed {args.seed}, {workers} workers", "",
              f"The spike bench from the operating point and 10 us at 0 nA at {len(HARD_CELLS)} cells, each with the "
              f"kit's rS and the silicon's; the DC window at {len(WINDOWS)} cells; the spike bench over the kit's "
              f"mismatch at {' and '.join(candidate.MISMATCH_CORNERS)}, {samples} per corner. Targets of {named(spec.path)} and {named(stage.path)}; "
              f"one rS strip is {segment_ohm / 1e6:.4f} Mohm. Evaluation 1 is the candidate.", "",
              "## Evaluations", "", trial_table(trials, sizes, segment_ohm)]
    if best is None:
        report.append("\nevery evaluation failed; no sizes written")
        text = "\n".join(report)
        print(text)
        (workdir / "report.md").write_text(text + "\n")
        return 1
    report += ["", f"## Best evaluation, {best.number + 1}, worst margin {best.margin:+.3f} ({best.worst})", "",
               figure_tables(kept[best.number], targets), "", f"search time {time.monotonic() - began:.0f} s"]
    text = "\n".join(report)
    print(text)
    (workdir / "report.md").write_text(text + "\n")
    record = {"candidate": source, "spec": named(spec.path), "stage_spec": named(stage.path), "seed": args.seed,
              "budget": args.budget, "samples": samples, "evaluation": best.number + 1,
              "score": round(best.score, 4), "margin": round(best.margin, 4), "worst": best.worst}
    # designs/ changes only when --out names a file there
    out = Path(args.out) if args.out else workdir / "lif.sizes.toml"
    render.write(out, sizes_text(sizes_from(best.params, sizes, segment_ohm), source, record))
    print(f"sizes written to {out}")
    return 0 if best.margin >= 0 else 1
