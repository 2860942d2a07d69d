import pytest

from nonfire.lif import crossings
from tests.conftest import CORNERS

ROWS = crossings.limits()
LISTED = crossings.cases(CORNERS.values())
KEYS = {(one["process"], one["temp"], one["vdd"], one["res"], one["cap"]): groups for one, groups in LISTED}


def test_limits_come_from_the_locked_rows():
    assert ROWS == {"swing": ("swing_v", 0.15, None), "reset": ("cycles", 3, None),
                    "energy": ("energy_pj", None, 1), "output": ("out_peak_ratio", 0.9, None)}


def test_every_crossing_of_the_plan_is_listed():
    for sheet in ("low", "high"):
        assert "slow and cold" in KEYS[("ss", -40, 1.62, sheet, sheet)]
        assert "fast and hot at low supply" in KEYS[("ff", 85, 1.62, sheet, sheet)]
    for process, sheet in (("ss", "low"), ("fs", "low"), ("ff", "high"), ("sf", "high"), ("tt", "low"),
                           ("tt", "high")):
        for temp in (-40, 85):
            for vdd in (1.62, 1.98):
                assert "sheet against the process" in KEYS[(process, temp, vdd, sheet, sheet)]
    assert "cap against the sheet" in KEYS[("tt", 27, 1.8, None, "low")]
    assert "cap against the sheet" in KEYS[("tt", 27, 1.8, None, "high")]
    assert "cap against the sheet" in KEYS[("ss", -40, 1.62, "low", "high")]
    assert "cap against the sheet" in KEYS[("sf", -40, 1.62, "high", "low")]


def test_each_case_once_and_the_sign_off_corners_under_their_names():
    assert len(KEYS) == len(LISTED) == 35
    names = [one["name"] for one, _ in LISTED]
    assert len(set(names)) == len(names)
    assert names[:7] == list(CORNERS)


GOOD = {"swing_v": 0.2, "cycles": 3, "energy_pj": 0.9, "out_peak_ratio": 0.95}


@pytest.mark.parametrize("figure, value, row", [("swing_v", 0.149, "swing"), ("cycles", 2, "reset"),
                                                ("energy_pj", 1.001, "energy"), ("out_peak_ratio", 0.899, "output")])
def test_a_figure_just_past_its_limit_misses(figure, value, row):
    assert crossings.misses(GOOD, ROWS) == []
    assert crossings.misses(dict(GOOD, **{figure: value}), ROWS) == [row]


def test_a_figure_the_run_did_not_give_misses():
    silent = {"swing_v": 0.25, "cycles": 0, "out_peak_ratio": 0.0}
    assert crossings.misses(silent, ROWS) == ["reset", "energy", "output"]


def test_a_failed_run_prints_as_failed():
    one, groups = LISTED[0]
    text = crossings.table([(one, groups)], {one["name"]: {"error": "ngspice exited 1"}}, ROWS)
    assert text.count("failed: ngspice exited 1") == 2


@pytest.mark.parametrize("text, said", [("", "rows"), ("[[spec]]\nname = 'swing'\nfigure = 'supply.x'\n", "not a spike"),
                                        ("[[spec]\n", "limits.toml")])
def test_garbled_limits_fail(tmp_path, text, said):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError, match=said):
        crossings.limits(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.limits(tmp_path / "none.toml")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_cases_in_both_orders(order):
    first = {"cycles": 2, "swing_v": 0.30, "energy_pj": 0.4, "out_peak_ratio": 1.01}
    second = {"cycles": 4, "swing_v": 0.18, "energy_pj": 0.8, "out_peak_ratio": 0.95}
    assert crossings.worst([first, second][::order]) == {"cycles": 2, "swing_v": 0.18, "energy_pj": 0.8,
                                                         "out_peak_ratio": 0.95}


def test_a_case_without_energy_leaves_the_worst_energy_out():
    silent = {"cycles": 0, "swing_v": 0.001, "out_peak_ratio": 0.0}
    firing = {"cycles": 3, "swing_v": 0.25, "energy_pj": 0.4, "out_peak_ratio": 1.0}
    assert crossings.worst([firing, silent]) == {"cycles": 0, "swing_v": 0.001, "out_peak_ratio": 0.0}
    assert crossings.worst([]) == {}


def test_the_sign_off_bench_refuses_unknown_cases(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert crossings.signoff_main(["nokit_85C"]) == 1
    assert "nokit_85C not known" in capsys.readouterr().err
    assert crossings.signoff_main([]) == 1
    assert list(tmp_path.iterdir()) == []


def test_the_sign_off_bench_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert crossings.signoff_main(["tt"]) == 1
    assert "environment is incomplete" in capsys.readouterr().err


def test_figure_names_hold_no_dot():
    assert crossings.figure_name("sf_85C_1.62V_rhigh_chigh", "kit", "cycles") == "sf_85C_1p62V_rhigh_chigh_kit_cycles"
    assert crossings.figure_name("ss_-40C_1.62V_rlow_clow", "silicon", "swing_v") == "ss_m40C_1p62V_rlow_clow_silicon_swing_v"


def test_window_table_prints_brackets_and_failures():
    (first, groups), (second, more) = LISTED[0], LISTED[1]
    text = crossings.window_table([(first, groups), (second, more)],
                                  {(first["name"], "silicon"): {"onset": (84.7e-9, 85.7e-9), "hold": (200e-9, 202e-9)},
                                   (second["name"], "kit"): {"error": "bisection undecided"}})
    assert f"| {first['name']} | silicon | 84.7 to 85.7 | 200.0 to 202.0 |" in text
    assert f"| {second['name']} | kit | failed: bisection undecided |  |" in text
    assert f"| {first['name']} | kit |" not in text


def test_window_cells_print_a_hold_open_above():
    found = {"onset": (29.8e-9, 31.2e-9), "hold": (560e-9, float("inf"))}
    assert crossings.window_cells(found) == ["29.8 to 31.2", "above 560.0"]


@pytest.mark.parametrize("listed", ["[1.62, 1.8, 1.98]", "[1.98, 1.8, 1.62]"])
def test_supplies_come_from_the_spec_file_in_either_order(tmp_path, listed):
    from nonfire import ROOT
    text = (ROOT / "specs" / "lif.toml").read_text().replace("supplies = [1.62, 1.8, 1.98]", f"supplies = {listed}")
    assert listed in text
    path = tmp_path / "lif.toml"
    path.write_text(text)
    assert crossings.supply_range(path) == (1.62, 1.98)
    # cases that are neither a sign-off corner nor one with its cap flipped take the supplies given
    vdds = {one["vdd"] for one, groups in crossings.cases(CORNERS.values(), (1.6, 2.0))
            if not {"sign-off corner", "cap against the sheet"} & set(groups)}
    assert vdds == {1.6, 2.0}


def test_a_garbled_spec_file_fails_the_supplies(tmp_path):
    from nonfire import spec as spec_module
    path = tmp_path / "lif.toml"
    path.write_text("block = \"lif\"\n[corners]\nsupplies = \"1.62\"\n")
    with pytest.raises(spec_module.SpecError):
        crossings.supply_range(path)


@pytest.mark.parametrize("open_high", [False, True])
def test_window_passes_the_open_top_to_the_hold(tmp_path, monkeypatch, open_high):
    from nonfire.lif import workloads
    seen = {}

    def run_hold(*args, open_high=False):
        seen["open_high"] = open_high
        return {"hold": (3e-9, 4e-9)}
    monkeypatch.setattr(workloads, "run_onset", lambda *args: {"onset": (1e-9, 2e-9)})
    monkeypatch.setattr(workloads, "run_hold", run_hold)
    crossings.run_window({}, LISTED[0][0], tmp_path / "window", tmp_path / "lif.spice", "kit", open_high=open_high)
    assert seen == {"open_high": open_high}


def test_the_search_keeps_the_top_of_the_window_open():
    from nonfire.lif import stagesearch
    assert stagesearch.RUNS["window"].keywords == {"open_high": True}
