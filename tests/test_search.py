import argparse
import math
from pathlib import Path

import pytest

from nonfire import ROOT, corners, spec as spec_module, spice
from nonfire.lif import search, space
from tests import synthetic

SPEC = spec_module.load(ROOT / "specs" / "lif.toml")
TARGETS = SPEC.targets
PASSIVES = {"factors": {"low": (0.85, 0.89), "nominal": (1.0, 1.0), "high": (1.15, 1.12)},
            "sheet_ohms": {"low": 1700.0, "nominal": 2000.0, "high": 2300.0},
            "segment_ohm": 416.5e3, "c1_f": 206e-15}


def point(kind, temp=27, process="tt"):
    return search.Point(kind, process, temp, 1.8, "nominal", 1.0, 1.0, 1.0)


def spike(**changes):
    figures = {"rs_mohm": 10.0, "i2_na": 200.0, "cycles": 4, "swing_v": 0.3, "vrest_v": 0.7, "energy_pj": 0.4,
               "out_peak_ratio": 1.0, "im5_before_fold_na": 20.0, "im5_discharge_peak_na": 20000.0,
               "interval_us": 1.0}
    figures.update(changes)
    return figures


# MARGINS AND THE WORST CORNER
def test_onset_margin_takes_the_top_of_the_bracket():
    found = search.margins(point("onset"), {"onset_na": (60.0, 72.0)}, TARGETS)
    assert found["onset"] == pytest.approx((70 - 72) / 70)


def test_hold_margin_takes_the_bottom_of_the_bracket():
    found = search.margins(point("hold"), {"hold_na": (128.0, 140.0)}, TARGETS)
    assert found["hold"] == pytest.approx((128 - 130) / 130)


def test_i2_window_is_the_narrower_side():
    low_side = search.margins(point("spike"), spike(im5_before_fold_na=100.0), TARGETS)
    assert low_side["i2_window"] == pytest.approx(2.0 / 2.5 - 1)
    high_side = search.margins(point("spike"), spike(im5_discharge_peak_na=400.0), TARGETS)
    assert high_side["i2_window"] == pytest.approx(2.0 / 2.5 - 1)


def test_silent_point_fails_every_spike_target():
    silent = {"rs_mohm": 10.0, "i2_na": 200.0, "cycles": 0, "swing_v": 0.01, "out_peak_ratio": 0.0}
    found = search.margins(point("spike"), silent, TARGETS)
    assert found["cycles"] == -1.0 and found["swing"] == -1.0 and found["energy"] == -1.0
    assert found["i2_window"] == -1.0 and found["out_peak"] == -1.0 and found["interval"] == -1.0


def test_energy_just_past_the_target():
    found = search.margins(point("spike"), spike(energy_pj=0.501), TARGETS)
    assert found["energy"] < 0
    found = search.margins(point("spike"), spike(energy_pj=0.499), TARGETS)
    assert found["energy"] > 0


def test_interval_just_past_the_target():
    assert search.margins(point("spike"), spike(interval_us=1.41), TARGETS)["interval"] < 0
    assert search.margins(point("spike"), spike(interval_us=1.39), TARGETS)["interval"] > 0


@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_in_both_orders(order):
    cold, hot = point("onset", -40), point("onset", 85)
    items = [(cold, {"onset_na": (60.0, 62.0)}), (hot, {"onset_na": (74.0, 76.0)})]
    if order:
        items.reverse()
    value, margin, where = search.score(dict(items), TARGETS)
    assert margin == pytest.approx((70 - 76) / 70)
    assert where == "onset at tt 85 C 1.8 V nominal"
    assert value < 0


@pytest.mark.parametrize("order", [0, 1])
def test_worst_target_in_both_orders(order):
    items = [(point("hold"), {"hold_na": (140.0, 150.0)}), (point("spike"), spike(swing_v=0.17))]
    if order:
        items.reverse()
    _, margin, where = search.score(dict(items), TARGETS)
    assert margin == pytest.approx((0.17 - 0.18) / 0.18)
    assert where.startswith("swing at")


def test_score_orders_equal_worst_by_the_mean():
    one = {point("onset"): {"onset_na": (108.0, 110.0)}, point("hold"): {"hold_na": (140.0, 150.0)}}
    two = {point("onset"): {"onset_na": (108.0, 110.0)}, point("hold"): {"hold_na": (300.0, 310.0)}}
    assert search.score(one, TARGETS)[1] == search.score(two, TARGETS)[1]
    assert search.score(two, TARGETS)[0] > search.score(one, TARGETS)[0]


def test_nothing_measured_is_an_error():
    with pytest.raises(search.SearchError, match="no point"):
        search.score({}, TARGETS)


# THE SEARCH ON A STAND-IN EVALUATOR
def stand_in(params, number):
    """A smooth bowl with its top inside the bounds; no simulation."""
    value = 0.5 - (params["mirror_k"] - 4) ** 2 / 10 - math.log(params["m1_l"] / 8) ** 2 - \
        (params["rs_mohm"] - 12) ** 2 / 50
    return value, value, "stand-in"


def test_search_repeats_with_the_same_seed():
    first, best_first = search.run(SPEC, stand_in, 6, seed=3)
    second, best_second = search.run(SPEC, stand_in, 6, seed=3)
    assert [trial.params for trial in first] == [trial.params for trial in second]
    assert best_first.params == best_second.params and best_first.score == best_second.score
    other, _ = search.run(SPEC, stand_in, 6, seed=4)
    assert [trial.params for trial in other] != [trial.params for trial in first]


def test_search_starts_from_the_seed():
    start = {"mirror_k": 4, "mirror_w": 1.0, "mirror_l": 0.5, "rs_mohm": 12.0, "i2_units": 4, "m1_w": 0.42,
             "m1_l": 8.0, "m4_w": 1.0, "m4_l": 0.5}
    trials, best = search.run(SPEC, stand_in, 3, seed=3, start=start)
    assert trials[0].params == start
    assert best.number == 0 and best.margin == pytest.approx(0.5)


def test_search_stops_at_the_first_candidate_that_meets_every_target():
    trials, _ = search.run(SPEC, lambda params, number: (1.0, 1.0, "met"), 5, seed=3, stop_when_met=True)
    assert len(trials) == 1


def test_failed_candidate_is_never_a_pass_or_a_zero():
    def failing(params, number):
        if number % 2 == 0:
            raise search.SearchError("ngspice exited 1")
        return -0.5, -0.5, "somewhere"
    trials, best = search.run(SPEC, failing, 4, seed=3)
    assert [trial.score for trial in trials[::2]] == [None, None]
    assert all(trial.worst.startswith("failed") for trial in trials[::2])
    assert best.margin == -0.5
    assert search.first_met(trials) is None


def test_every_candidate_failed():
    def failing(params, number):
        raise search.SearchError("ngspice exited 1")
    trials, best = search.run(SPEC, failing, 2, seed=3)
    assert best is None and len(trials) == 2


@pytest.mark.parametrize("order", [0, 1])
def test_first_met_in_both_orders(order):
    met = search.Trial(0, {}, 0.1, 0.1, "met", 10.0)
    missed = search.Trial(0, {}, -0.1, -0.1, "missed", 20.0)
    trials = [met, missed] if order == 0 else [missed, met]
    for number, trial in enumerate(trials):
        trial.number = number
    assert search.first_met(trials) == ((1, 10.0) if order == 0 else (2, 30.0))


# A FAILED SIMULATION
def test_failed_deck_fails_the_candidate(tmp_path, monkeypatch):
    def broken(deck, folder, limit):
        raise RuntimeError(f"{folder}: ngspice exited 1; see ngspice.log")
    monkeypatch.setattr(spice, "ngspice", broken)
    monkeypatch.setattr(spice, "model_header", lambda corner, folder: "models.spice")
    sizes = space.sizes_from(search_params(), SPEC, PASSIVES["segment_ohm"])
    with pytest.raises(search.SearchError, match="ngspice exited 1"):
        search.evaluate(sizes, [point("spike")], tmp_path, 100e-9)


def test_missing_waveform_fails_the_candidate(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ngspice", lambda deck, folder, limit: "spike_tt_27_180_nominal_rs_ohm = 1e7\n"
                        "spike_tt_27_180_nominal_i2_unit = 5e-8\n")
    monkeypatch.setattr(spice, "model_header", lambda corner, folder: "models.spice")
    sizes = space.sizes_from(search_params(), SPEC, PASSIVES["segment_ohm"])
    with pytest.raises(search.SearchError, match="waveform file not found"):
        search.evaluate(sizes, [point("spike")], tmp_path, 100e-9)



def test_false_start_fails_the_candidate(tmp_path, monkeypatch):
    def started_beyond(deck, folder, limit):
        table = synthetic.neuron()
        table["v(xdut.ng)"] = table["v(xdut.ng)"].copy()
        table["v(xdut.ng)"][0] = -1.1
        synthetic.write(Path(folder) / "spike_tt_27_180_nominal.txt", table)
        return "spike_tt_27_180_nominal_rs_ohm = 1e7\nspike_tt_27_180_nominal_i2_unit = 5e-8\n"
    monkeypatch.setattr(spice, "ngspice", started_beyond)
    monkeypatch.setattr(spice, "model_header", lambda corner, folder: "models.spice")
    sizes = space.sizes_from(search_params(), SPEC, PASSIVES["segment_ohm"])
    with pytest.raises(search.SearchError, match=r"undecided: the run starts with v\(xdut.ng\) at -1.100 V"):
        search.evaluate(sizes, [point("spike")], tmp_path, 100e-9)

def test_short_bisection_fails():
    text = "probe onset_x 7e-8 0.1\nonset_x_low = 5e-8\nonset_x_high = 6e-8\n"
    with pytest.raises(search.SearchError, match="1 of 5 bisection runs"):
        search.bisected(text, "onset_x", 5, 30e-9, 110e-9)


# CANDIDATES AND POINTS
def search_params(**changes):
    params = {"mirror_k": 3, "mirror_w": 6.667, "mirror_l": 0.5, "rs_mohm": 10.0, "i2_units": 4, "m1_w": 0.42,
              "m1_l": 12.0, "m4_w": 2.0, "m4_l": 0.5}
    params.update(changes)
    return params


def test_sizes_from_the_searched_values():
    sizes = space.sizes_from(search_params(), SPEC, PASSIVES["segment_ohm"])
    assert sizes["c1"] == {"w": 10.0, "l": 10.0}
    assert sizes["rs"] == {"segments": 24, "l": 56.5}
    assert sizes["mirror"] == {"k": 3, "w": 6.67, "l": 0.5}
    assert sizes["bias"]["i2_units"] == 4 and sizes["bias"]["starve_units"] == 4


def test_points_cover_the_binding_corners():
    found = search.points(["tt", "ss"], [85, -40, 27], [1.62, 1.8, 1.98], ["low", "nominal", "high"], PASSIVES)
    kinds = [p.kind for p in found]
    assert kinds.count("spike") == 10 and kinds.count("onset") == 4 and kinds.count("hold") == 4
    hot_onset = next(p for p in found if p.kind == "onset" and p.temp == 85)
    cold_hold = next(p for p in found if p.kind == "hold" and p.temp == -40)
    # the plan's silicon figures: 0.740 of nominal at 85 C on the low sheet, 1.359 at -40 C on the high sheet
    assert hot_onset.rs_scale == pytest.approx(0.740, abs=0.001)
    assert cold_hold.rs_scale == pytest.approx(1.359, abs=0.001)
    # where the models' own rS is the extreme, the factor is not applied
    cold_onset = next(p for p in found if p.kind == "onset" and p.temp == -40)
    assert cold_onset.rs_scale == pytest.approx(0.85) and cold_onset.vdd == 1.62
    assert len({p.label for p in found}) == len(found)


def test_silicon_factor_against_the_hand_figures():
    assert 0.85 * corners.silicon_factor(1700.0, 85) == pytest.approx(0.740, abs=0.0005)
    assert 1.15 * corners.silicon_factor(2300.0, -40) == pytest.approx(1.359, abs=0.0005)
    assert corners.silicon_factor(2000.0, 25) == 1.0


def test_garbled_lists():
    with pytest.raises(search.SearchError, match="garbled temperature"):
        search.parse_list("-40,,85", "temperature", float)
    with pytest.raises(search.SearchError, match="garbled temperature"):
        search.parse_list("-40,hot", "temperature", float)


def test_deck_past_its_time_limit_fails_the_candidate(tmp_path, monkeypatch):
    monkeypatch.setattr(search, "POINT_LIMIT", 0.01)
    sizes = space.sizes_from(search_params(), SPEC, PASSIVES["segment_ohm"])
    with pytest.raises(search.SearchError, match="ran past 0.01 s"):
        search.evaluate(sizes, [point("spike")], tmp_path, 100e-9)


# WHERE THE SIZES GO
@pytest.fixture
def negative_search(monkeypatch):
    """The command with every simulation replaced: one candidate whose worst margin is negative."""
    monkeypatch.setattr(search, "passives", lambda spec, folder: PASSIVES)
    monkeypatch.setattr(search.seed_module, "equation_seed",
                        lambda spec, chosen, passives, folder: (search_params(), {"onset_na": 60.0, "hold_na": 200.0}))
    monkeypatch.setattr(search, "evaluate", lambda sizes, chosen, folder, input_amps:
                        folder.mkdir(parents=True) or {})
    monkeypatch.setattr(search, "score", lambda results, targets: (-0.2, -0.2, "onset at ss -40 C"))
    monkeypatch.setattr(search, "point_table", lambda results, targets: "")
    monkeypatch.setattr(search, "trial_table", lambda trials, spec, segment_ohm: "")

    def one_candidate(spec, evaluator, budget, seed, start=None, progress=None, label="search", **options):
        evaluator(start, 0)
        trial = search.Trial(0, start, -0.2, -0.2, "onset at ss -40 C", 1.0)
        return [trial], trial

    monkeypatch.setattr(search, "run", one_candidate)


def size_args(tmp_path, out=None):
    return argparse.Namespace(spec=str(ROOT / "specs" / "lif.toml"), corners="tt", temps="27", budget=1, seed=1,
                              compare_unseeded=False, out=out, workdir=str(tmp_path / "size"))


def test_search_leaves_the_signed_off_sizes_alone(tmp_path, negative_search):
    signed_off = ROOT / "designs" / "lif.sizes.toml"
    before = signed_off.read_bytes()
    assert search.command(size_args(tmp_path)) == 1
    assert signed_off.read_bytes() == before
    written = (tmp_path / "size" / "lif.sizes.toml").read_text()
    assert written.startswith("# generated by `nonfire size`") and "margin = -0.2" in written


def test_search_writes_where_out_names(tmp_path, negative_search):
    out = tmp_path / "chosen.sizes.toml"
    assert search.command(size_args(tmp_path, out=str(out))) == 1
    assert out.is_file() and not (tmp_path / "size" / "lif.sizes.toml").exists()


def test_out_has_no_default_in_the_command_line():
    from nonfire import cli
    args = cli.parser().parse_args(["size", "--spec", "specs/lif.toml"])
    assert args.out is None
