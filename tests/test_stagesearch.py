import math

import pytest

from nonfire import ROOT, cli, render, spec as spec_module
from nonfire.lif import search, space, stagesearch
from tests.edited import edited_copy

SPEC = spec_module.load(ROOT / "specs" / "lif.toml")
STAGE = stagesearch.load_stage_spec(stagesearch.STAGE_SPEC)
TARGETS = dict(SPEC.targets, **STAGE.targets)
CANDIDATE = ROOT / "designs" / "candidates" / "lif-reset-i2.sizes.toml"
SIZES = render.sizes_for("lif", CANDIDATE)
SEGMENT_OHM = 416.5e3


def job(kind, name="sf_85C_1.62V_rhigh_chigh", rs="kit", measures=None, seed=0):
    measures = measures or {"spike": stagesearch.SPIKE_TARGETS, "zero": ("zero_input",),
                            "sample": stagesearch.SAMPLE_TARGETS, "window": ("onset_floor", "hold")}[kind]
    return stagesearch.Job(kind, name, rs, measures, seed=seed)


def spike(**changes):
    figures = {"rs_mohm": 20.8, "cycles": 4, "swing_v": 0.25, "vrest_v": 0.6, "energy_pj": 0.3,
               "out_peak_ratio": 1.0, "interval_us": 1.0, "first_spike_us": 2.0, "rail_excess_v": 0.2}
    figures.update(changes)
    return figures


def window(onset=(50e-9, 51.4e-9), hold=(300e-9, 302e-9)):
    return {"onset": onset, "hold": hold, "rs_mohm": 20.8}


def margin(kind, figures, name, **options):
    return stagesearch.margins(job(kind, **options), figures, TARGETS)[name]


# THE STAGE SPEC
def test_stage_spec_loads():
    assert STAGE.targets == {"first_spike_us": 4.0, "onset_floor_na": 30.0}
    assert STAGE.bounds["mirror_k"] == (2, 4) and STAGE.bounds["charge_units"] == (1, 3)
    found = {name: (whole, logarithmic) for name, _, _, whole, logarithmic in stagesearch.space(STAGE)}
    assert found["mirror_k"] == (True, False) and found["charge_units"] == (True, False)
    # logarithmic from a factor of 4 between the bounds
    assert found["mirror_w"] == (False, True) and found["m1_l"] == (False, True) and found["sense_l"] == (False, True)
    assert found["rs_mohm"] == (False, False) and found["m4_l"] == (False, False)


@pytest.mark.parametrize("old, new, said", [
    ("first_spike_us = 4.0", "first_spike_us = = 4.0", "not valid TOML"),
    ("first_spike_us = 4.0", 'first_spike_us = "four"', "expected a number"),
    ("onset_floor_na = 30.0", "onset_floor_na = 30.0\nonset_roof_na = 80.0", r"unknown keys \['onset_roof_na'\]"),
    ("[bounds]", "[limits]\nx = 1\n[bounds]", "unknown sections"),
    ("sense_l = [0.3, 1.5]", "", "missing sense_l"),
    ("first_spike_us = 4.0", "", "missing first_spike_us"),
    ("m4_l = [0.3, 1.0]", "m4_l = [1.0, 0.3]", "lowest 1.0 is above highest 0.3"),
    ("mirror_k = [2, 4]", "mirror_k = [2.5, 4]", "whole number"),
    ("charge_units = [1, 3]", "charge_units = [1, 3.0]", "whole number"),
    ("m1_w = [0.42, 1.0]", "m1_w = [0.3, 1.0]", "below 0.42"),
    ("rs_mohm = [12.0, 30.0]", "rs_mohm = [12.0]", "expected \\[lowest, highest\\]"),
    ("onset_floor_na = 30.0", "onset_floor_na = -30.0", "must be positive"),
    ('block = "lif"', 'block = "amux4"', "unknown or missing block"),
])
def test_bad_stage_spec_fails(tmp_path, old, new, said):
    with pytest.raises(stagesearch.StageSearchError, match=said):
        stagesearch.load_stage_spec(edited_copy(stagesearch.STAGE_SPEC, tmp_path, old, new))


def test_missing_stage_spec_fails(tmp_path):
    with pytest.raises(stagesearch.StageSearchError, match="stage spec file not found"):
        stagesearch.load_stage_spec(tmp_path / "none.toml")


# MARGINS JUST PAST EACH LIMIT
@pytest.mark.parametrize("kind, figures, name", [
    ("spike", spike(first_spike_us=4.01), "first_spike"),
    ("spike", spike(cycles=2), "cycles"),
    ("spike", spike(swing_v=0.179), "swing"),
    ("spike", spike(energy_pj=0.501), "energy"),
    ("spike", spike(out_peak_ratio=0.899), "out_peak"),
    ("spike", spike(interval_us=1.41), "interval"),
    ("sample", spike(cycles=2), "cycles"),
    ("sample", spike(swing_v=0.179), "swing"),
    ("window", window(onset=(29.9e-9, 31.3e-9)), "onset_floor"),
    ("window", window(hold=(129.9e-9, 131.9e-9)), "hold"),
])
def test_just_past_a_limit_misses(kind, figures, name):
    assert margin(kind, figures, name) < 0


@pytest.mark.parametrize("kind, figures, name", [
    ("spike", spike(first_spike_us=3.99), "first_spike"),
    ("spike", spike(cycles=3), "cycles"),
    ("spike", spike(swing_v=0.181), "swing"),
    ("spike", spike(energy_pj=0.499), "energy"),
    ("spike", spike(out_peak_ratio=0.901), "out_peak"),
    ("spike", spike(interval_us=1.39), "interval"),
    ("sample", spike(cycles=3), "cycles"),
    ("sample", spike(swing_v=0.181), "swing"),
    ("window", window(onset=(30.1e-9, 31.5e-9)), "onset_floor"),
    ("window", window(hold=(130.1e-9, 132.1e-9)), "hold"),
])
def test_just_inside_a_limit_meets(kind, figures, name):
    assert margin(kind, figures, name) >= 0


def test_onset_ceiling_takes_the_top_of_the_bracket():
    ceiling = job("window", name="fs_85C_1.62V_rlow_chigh", rs="silicon", measures=("onset",))
    assert stagesearch.margins(ceiling, window(onset=(68.7e-9, 70.1e-9)), TARGETS)["onset"] < 0
    assert stagesearch.margins(ceiling, window(onset=(68.5e-9, 69.9e-9)), TARGETS)["onset"] > 0


def test_onset_floor_and_hold_take_the_bottom_of_the_bracket():
    found = stagesearch.margins(job("window"), window(onset=(29.9e-9, 31.3e-9), hold=(129.9e-9, 131.9e-9)), TARGETS)
    assert found["onset_floor"] == pytest.approx((29.9 - 30) / 30)
    assert found["hold"] == pytest.approx((129.9 - 130) / 130)


def test_any_spike_at_zero_input_misses():
    assert margin("zero", {"spikes": 1}, "zero_input") == -1.0
    assert margin("zero", {"spikes": 0}, "zero_input") == 1.0


def test_a_quiet_run_leaves_the_worst_margin_to_the_other_targets():
    _, worst, where = stagesearch.score({job("zero"): {"spikes": 0}, job("spike"): spike(first_spike_us=3.0)},
                                        TARGETS)
    # the output peak, 1.0 of vdd over the least 0.9, is the spike's narrowest margin
    assert worst == pytest.approx((1.0 - 0.9) / 0.9)
    assert where == "out_peak at sf_85C_1.62V_rhigh_chigh kit"


# A FAILED RUN OR A MISSING FIGURE
@pytest.mark.parametrize("kind", ["spike", "zero", "window", "sample"])
def test_failed_run_is_minus_one_for_every_target(kind):
    one = job(kind)
    found = stagesearch.margins(one, {"error": "ngspice exited 1"}, TARGETS)
    assert set(found) == set(one.measures) and set(found.values()) == {-1.0}
    _, worst, where = stagesearch.score({one: {"error": "ngspice exited 1"}}, TARGETS)
    assert worst == -1.0 and where.startswith("failed")


@pytest.mark.parametrize("kind, figures, name", [
    ("spike", {key: value for key, value in spike().items() if key != "first_spike_us"}, "first_spike"),
    ("spike", {key: value for key, value in spike().items() if key != "vrest_v"}, "swing"),
    ("spike", {key: value for key, value in spike().items() if key != "energy_pj"}, "energy"),
    ("spike", {key: value for key, value in spike().items() if key != "cycles"}, "cycles"),
    ("spike", spike(interval_us=float("nan")), "interval"),
    ("spike", spike(first_spike_us="2.0"), "first_spike"),
    ("sample", {key: value for key, value in spike().items() if key != "cycles"}, "cycles"),
    ("zero", {}, "zero_input"),
    ("zero", {"spikes": "0"}, "zero_input"),
    ("window", {"onset": (50e-9, 51.4e-9)}, "hold"),
    ("window", window(onset=(50e-9,)), "onset_floor"),
])
def test_missing_or_garbled_figure_is_minus_one(kind, figures, name):
    assert margin(kind, figures, name) == -1.0


def test_nothing_measured_is_an_error():
    with pytest.raises(search.SearchError, match="no run"):
        stagesearch.score({}, TARGETS)


# THE WORST
@pytest.mark.parametrize("order", [0, 1])
def test_worst_cell_in_both_orders(order):
    early = job("spike", name="ff_85C_1.98V_rlow_chigh")
    late = job("spike", name="fs_85C_1.62V_rlow_chigh", rs="silicon")
    items = [(early, spike(first_spike_us=3.0)), (late, spike(first_spike_us=4.99))]
    if order:
        items.reverse()
    value, worst, where = stagesearch.score(dict(items), TARGETS)
    assert worst == pytest.approx((4.0 - 4.99) / 4.0)
    assert where == "first_spike at fs_85C_1.62V_rlow_chigh silicon"
    every = [max(-1.0, min(1.0, found)) for one, figures in items
             for found in stagesearch.margins(one, figures, TARGETS).values()]
    assert value == pytest.approx(worst + search.TIE_WEIGHT * sum(every) / len(every))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_target_in_both_orders(order):
    items = [(job("sample", name="ff_hot", seed=1), spike(swing_v=0.17)),
             (job("window"), window(onset=(28.0e-9, 29.4e-9)))]
    if order:
        items.reverse()
    _, worst, where = stagesearch.score(dict(items), TARGETS)
    assert worst == pytest.approx((28.0 - 30.0) / 30.0)
    assert where == "onset_floor at sf_85C_1.62V_rhigh_chigh kit"


def test_score_orders_equal_worst_by_the_mean():
    one = {job("zero"): {"spikes": 1}, job("spike"): spike(energy_pj=0.45)}
    two = {job("zero"): {"spikes": 1}, job("spike"): spike(energy_pj=0.2)}
    assert stagesearch.score(one, TARGETS)[1] == stagesearch.score(two, TARGETS)[1] == -1.0
    assert stagesearch.score(two, TARGETS)[0] > stagesearch.score(one, TARGETS)[0]


def test_jobs_of_one_evaluation():
    listed = stagesearch.jobs(2)
    kinds = [one.kind for one in listed]
    assert kinds.count("spike") == kinds.count("zero") == 10 and kinds.count("window") == 2
    assert [one.place for one in listed if one.kind == "sample"] == ["ff_hot sample 1", "ff_hot sample 2",
                                                                     "ss_cold sample 1", "ss_cold sample 2"]
    assert {one.rs for one in listed if one.kind == "window"} == {"kit", "silicon"}
    assert len({one.folder for one in listed}) == len(listed)


# PARAMS AND SIZES
def test_the_start_is_the_candidate():
    params = stagesearch.params_from(SIZES, SEGMENT_OHM)
    assert params["rs_mohm"] == pytest.approx(50 * SEGMENT_OHM / 1e6)
    assert stagesearch.outside(params, STAGE) is None
    back = stagesearch.sizes_from(params, SIZES, SEGMENT_OHM)
    assert back == {key: value for key, value in SIZES.items() if key != "search"}


def test_segments_from_the_ohms_and_the_grid():
    params = dict(stagesearch.params_from(SIZES, SEGMENT_OHM), rs_mohm=12.0, mirror_w=1.634, m1_l=6.386,
                  sense_l=0.7449, charge_units=3, mirror_k=4)
    found = stagesearch.sizes_from(params, SIZES, SEGMENT_OHM)
    assert found["rs"] == {"segments": round(12.0e6 / SEGMENT_OHM), "l": SIZES["rs"]["l"]}
    assert found["mirror"] == {"k": 4, "w": 1.63, "l": 0.52} and found["m1"]["l"] == 6.39
    assert found["stage"]["sense_l"] == 0.74 and found["stage"]["charge_units"] == 3
    assert found["stage"]["kind"] == "reset" and found["bias"] == SIZES["bias"]
    assert SIZES["mirror"]["w"] == 1.63 and SIZES["stage"]["charge_units"] == 2     # the candidate is not changed
    tiny = stagesearch.sizes_from(dict(params, rs_mohm=0.1), SIZES, SEGMENT_OHM)
    assert tiny["rs"]["segments"] == 1


def test_value_outside_the_bounds_is_named():
    params = dict(stagesearch.params_from(SIZES, SEGMENT_OHM), mirror_k=5)
    assert stagesearch.outside(params, STAGE) == "mirror_k = 5 lies outside 2 to 4"


def test_the_thyristor_search_keeps_its_space():
    def stand_in(params, number):
        value = -abs(params["mirror_k"] - 4) / 10 - abs(math.log(params["m1_l"] / 8))
        return value, value, "stand-in"
    first, _ = search.run(SPEC, stand_in, 6, seed=3)
    second, _ = search.run(SPEC, stand_in, 6, seed=3, searched=space.space(SPEC))
    assert [trial.params for trial in first] == [trial.params for trial in second]


# THE COMMAND
GOOD = {"spike": spike(), "zero": {"spikes": 0}, "window": window(), "sample": spike()}


def stub_evaluation(monkeypatch, shape=None, seen=None):
    """Every simulation replaced: the ohms of a strip and each run's figures, which shape may change."""
    monkeypatch.setattr(search, "passives", lambda spec, folder: {"segment_ohm": SEGMENT_OHM})

    def evaluate(sizes, listed, folder, workers, source, progress=None):
        folder.mkdir(parents=True, exist_ok=True)
        if seen is not None:
            seen.append(sizes)
        return {one: dict(GOOD[one.kind], **(shape(sizes, one) if shape else {})) for one in listed}
    monkeypatch.setattr(stagesearch, "evaluate", evaluate)


def late_first_spike(sizes, one):
    """First spikes past the target that move with the searched values."""
    return {"first_spike_us": 4.5 + sizes["m1"]["l"] / 10 + sizes["mirror"]["w"] / 7} if one.kind == "spike" else {}


def size(tmp_path, *options, candidate=CANDIDATE, name="size"):
    return cli.main(["size", "--spec", str(ROOT / "specs" / "lif.toml"), "--candidate", str(candidate),
                     "--workdir", str(tmp_path / name)] + list(options))


def designs_now():
    return {path: path.read_bytes() for path in sorted((ROOT / "designs").rglob("*")) if path.is_file()}


def test_command_writes_the_sizes_and_the_report_and_leaves_designs_alone(tmp_path, monkeypatch, capsys):
    seen = []
    stub_evaluation(monkeypatch, late_first_spike, seen)
    before = designs_now()
    assert size(tmp_path, "--budget", "2", "--samples", "1", "--workers", "1") == 1
    assert designs_now() == before
    assert seen[0] == {key: value for key, value in SIZES.items() if key != "search"}
    written = tmp_path / "size" / "lif.sizes.toml"
    first = written.read_text().splitlines()[0]
    assert first == ("# generated by nonfire size --candidate from designs/candidates/lif-reset-i2.sizes.toml; "
                     "widths and lengths in um")
    back = render.sizes_for("lif", written)
    assert back["stage"]["kind"] == "reset" and back["search"]["margin"] < 0
    assert back["search"]["worst"].startswith("first_spike at ")
    report = (tmp_path / "size" / "report.md").read_text()
    assert "| evaluation | score | worst margin | worst |" in report and "### Mismatch, kit's rS" in report
    assert report.strip() in capsys.readouterr().out


def test_command_writes_where_out_names(tmp_path, monkeypatch):
    stub_evaluation(monkeypatch)
    out = tmp_path / "chosen.sizes.toml"
    assert size(tmp_path, "--budget", "1", "--out", str(out)) == 0
    # the stub's narrowest margin is the output peak, 1.0 of vdd over the least 0.9
    assert render.sizes_for("lif", out)["search"]["margin"] == pytest.approx(0.1111)
    assert not (tmp_path / "size" / "lif.sizes.toml").exists() and (tmp_path / "size" / "report.md").is_file()


def test_same_seed_gives_the_same_trials(tmp_path, monkeypatch):
    stub_evaluation(monkeypatch, late_first_spike)

    def trials(name, seed):
        assert size(tmp_path, "--budget", "4", "--seed", str(seed), name=name) == 1
        table = (tmp_path / name / "report.md").read_text().split("## Evaluations")[1].split("## Best")[0]
        return [line.rsplit("|", 2)[0] for line in table.strip().splitlines()]
    first = trials("one", 5)
    assert len(first) == 6 and first == trials("two", 5)
    assert first != trials("three", 6)


def test_every_evaluation_failed_writes_no_sizes(tmp_path, monkeypatch):
    stub_evaluation(monkeypatch)

    def failing(*args, **options):
        raise search.SearchError("cell not rendered")
    monkeypatch.setattr(stagesearch, "evaluate", failing)
    assert size(tmp_path, "--budget", "1") == 1
    assert "every evaluation failed" in (tmp_path / "size" / "report.md").read_text()
    assert not (tmp_path / "size" / "lif.sizes.toml").exists()


@pytest.mark.parametrize("old, new, said", [("k = 2", "k = 5", "mirror_k = 5 lies outside 2 to 4"),
                                            ("sense_l = 0.52", "sense_l = 0.2", "sense_l = 0.2 lies outside")])
def test_candidate_outside_the_bounds_exits_2_writing_nothing(tmp_path, monkeypatch, capsys, old, new, said):
    stub_evaluation(monkeypatch)
    assert size(tmp_path, candidate=edited_copy(CANDIDATE, tmp_path, old, new)) == 2
    error = capsys.readouterr().err
    assert said in error and error.count("\n") == 1
    assert not (tmp_path / "size").exists()


def test_candidate_rs_outside_the_bounds_exits_2_writing_nothing(tmp_path, monkeypatch, capsys):
    stub_evaluation(monkeypatch)
    monkeypatch.setattr(search, "passives", lambda spec, folder: {"segment_ohm": 1e6})
    assert size(tmp_path) == 2
    assert "rs_mohm = 50 lies outside 12 to 30" in capsys.readouterr().err
    assert not (tmp_path / "size").exists()


@pytest.mark.parametrize("options, candidate, said", [
    ([], ROOT / "designs" / "lif.sizes.toml", "the stage is of kind thyristor"),
    (["--samples", "0"], CANDIDATE, "--samples 0 must be at least 1"),
    (["--workers", "0"], CANDIDATE, "must be at least 1"),
    (["--compare-unseeded"], CANDIDATE, "--compare-unseeded does not go with --candidate"),
    (["--stage-spec", "missing.toml"], CANDIDATE, "stage spec file not found"),
    ([], "missing.sizes.toml", "sizes file not found"),
])
def test_bad_input_exits_2_writing_nothing(tmp_path, monkeypatch, capsys, options, candidate, said):
    stub_evaluation(monkeypatch)
    assert size(tmp_path, *options, candidate=candidate) == 2
    error = capsys.readouterr().err
    assert said in error and error.count("\n") == 1
    assert not (tmp_path / "size").exists()


def test_onset_floor_above_the_onset_target_fails(tmp_path, monkeypatch, capsys):
    stub_evaluation(monkeypatch)
    stage = edited_copy(stagesearch.STAGE_SPEC, tmp_path, "onset_floor_na = 30.0", "onset_floor_na = 70.0")
    assert size(tmp_path, "--stage-spec", str(stage)) == 2
    assert "is not below the onset target" in capsys.readouterr().err


@pytest.mark.parametrize("option", [["--samples", "2"], ["--workers", "2"], ["--stage-spec", "specs/lif-stage.toml"]])
def test_stage_options_without_a_candidate_exit_2(option, capsys):
    assert cli.main(["size", "--spec", str(ROOT / "specs" / "lif.toml")] + option) == 2
    assert "goes with --candidate" in capsys.readouterr().err


# THE RESET
def test_rail_excess_just_past_the_limit():
    assert margin("spike", spike(rail_excess_v=0.301), "reset") < 0
    assert margin("spike", spike(rail_excess_v=0.299), "reset") > 0


def test_spike_with_no_reset_timed_fails_the_reset():
    figures = spike(reset_timing="the spike at 1.000 us ends with no reset (gate peak 0.004 V)")
    assert margin("spike", figures, "reset") == -1.0


def test_spike_with_no_rail_figure_fails_the_reset():
    figures = spike()
    del figures["rail_excess_v"]
    assert margin("spike", figures, "reset") == -1.0


def test_hold_above_the_bisection_range_meets_its_least_target():
    figures = window(hold=(562e-9, float("inf")))
    assert margin("window", figures, "hold") == pytest.approx((562 - 130) / 130)
