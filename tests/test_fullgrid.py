import subprocess
import sys

import numpy as np
import pytest

from nonfire import ROOT, measure
from nonfire.lif import crossings, fullgrid
from tests import synthetic

QUIET_COLUMNS = fullgrid.QUIET_COLUMNS
ROWS = crossings.limits()


def quiet_table(rises, stop=fullgrid.QUIET_STOP, vdd=1.8, width=40e-9, step=1e-9):
    time = np.arange(0.0, stop + step / 2, step)
    out = np.zeros_like(time)
    for rise in rises:
        out[(time >= rise) & (time < rise + width)] = vdd
    return {"time": time, "v(vmem)": np.full_like(time, 0.6), "v(out)": out, "v(vdd)": np.full_like(time, vdd),
            "v(xdut.ng)": np.full_like(time, 0.3)}


def write_quiet(folder, rises, **options):
    synthetic.write(folder / "quiet.txt", quiet_table(rises, **options), QUIET_COLUMNS)
    return folder


# CELLS
def test_every_cell_of_the_ranges():
    listed = fullgrid.cells(fullgrid.PROCESSES, (1.62, 1.8, 1.98))
    assert len(listed) == 405
    keys = {(one["process"], one["temp"], one["vdd"], one["res"], one["cap"]) for one in listed}
    assert len(keys) == 405 and len({one["name"] for one in listed}) == 405
    assert ("fs", 85, 1.62, "low", "high") in keys and ("sf", -40, 1.98, None, "low") in keys


@pytest.mark.parametrize("text", ["nokit", "tt,nokit", "", ",", "TT"])
def test_unknown_process_fails(text):
    with pytest.raises(fullgrid.FullGridError, match="unknown process"):
        fullgrid.processes_from(text)


def test_known_processes_in_their_order():
    assert fullgrid.processes_from("fs,tt") == ["fs", "tt"]


# THE RUN AT 0 NA
def test_quiet_run_passes(tmp_path):
    assert fullgrid.quiet_report(write_quiet(tmp_path, []), kick=False) == {"spikes": 0}


def test_one_spike_at_zero_input_fails_the_cell(tmp_path):
    zero = fullgrid.quiet_report(write_quiet(tmp_path, [6e-6]), kick=False)
    assert zero == {"spikes": 1}
    figures = {"swing_v": 0.2, "cycles": 4, "energy_pj": 0.4, "out_peak_ratio": 1.0, "first_spike_us": 1.0}
    assert fullgrid.verdict(figures, {"spikes": 0}, ROWS) == "meets"
    assert fullgrid.verdict(figures, zero, ROWS) == "misses zero input"


def test_forced_spike_counts_apart_from_what_follows(tmp_path):
    start = fullgrid.KICK_START
    found = fullgrid.quiet_report(write_quiet(tmp_path, [start + 50e-9, start + 200e-9, 4e-6]), kick=True)
    assert found == {"spikes": 1, "forced": 2}


def test_kick_that_forces_nothing_decides_nothing(tmp_path):
    with pytest.raises(measure.MeasureError, match="forced no spike"):
        fullgrid.quiet_report(write_quiet(tmp_path, [5e-6]), kick=True)


@pytest.mark.parametrize("node", ["v(vmem)", "v(xdut.ng)"])
@pytest.mark.parametrize("vmem, fails", [(1.8 + 0.29, False), (1.8 + 0.31, True), (-0.29, False), (-0.31, True),
                                         (27.0, True)])
def test_vmem_beyond_a_rail_decides_nothing(tmp_path, node, vmem, fails):
    table = quiet_table([])
    table[node][len(table["time"]) // 2] = vmem
    synthetic.write(tmp_path / "quiet.txt", table, QUIET_COLUMNS)
    if fails:
        with pytest.raises(measure.MeasureError, match="beyond a rail"):
            fullgrid.quiet_report(tmp_path, kick=False)
    else:
        assert fullgrid.quiet_report(tmp_path, kick=False) == {"spikes": 0}


def test_short_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="ends at"):
        fullgrid.quiet_report(write_quiet(tmp_path, [], stop=5e-6), kick=False)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        fullgrid.quiet_report(tmp_path, kick=False)
    (tmp_path / "quiet.txt").write_text("time v(vmem) v(out) v(vdd) v(xdut.ng)\n0 0.6 0 x 0.3\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        fullgrid.quiet_report(tmp_path, kick=False)


# FIRST SPIKE
@pytest.mark.parametrize("first, missed", [(4.0, False), (4.01, True), (None, True)])
def test_first_spike_just_past_the_budget_misses(first, missed):
    figures = {"swing_v": 0.2, "cycles": 4, "energy_pj": 0.4, "out_peak_ratio": 1.0, "first_spike_us": first}
    assert ("first spike" in fullgrid.verdict(figures, {"spikes": 0}, ROWS)) == missed


# BOUNDING CELLS
def listed_with(figures):
    listed = [{"name": name} for name in figures]
    results = {(name, "kit", "spike"): found for name, found in figures.items()}
    return listed, results


@pytest.mark.parametrize("order", [0, 1])
def test_bounding_cells_in_both_orders(order):
    figures = {"a": {"first_spike_us": 1.0, "interval_us": 2.0}, "b": {"first_spike_us": 3.5, "interval_us": 0.9},
               "c": {"cycles": 0}, "d": {"error": "ngspice exited 1"}}
    names = list(figures) if order == 0 else list(reversed(figures))
    listed, results = listed_with({name: figures[name] for name in names})
    late, slow = fullgrid.bounding(listed, results, "kit", count=2)
    assert [one["name"] for one in late] == ["c", "b"]
    assert [one["name"] for one in slow] == ["a", "b"]


# WORST FIGURES
@pytest.mark.parametrize("order", [0, 1])
def test_summary_picks_the_worst_in_both_orders(order):
    good = {"swing_v": 0.25, "cycles": 5, "energy_pj": 0.3, "out_peak_ratio": 1.0, "first_spike_us": 1.0,
            "interval_us": 0.9, "rs_mohm": 15.8}
    bad = dict(good, swing_v=0.17, cycles=2, energy_pj=0.8, first_spike_us=6.0)
    cells = [{"name": "good"}, {"name": "bad"}] if order == 0 else [{"name": "bad"}, {"name": "good"}]
    results = {}
    for one in cells:
        figures = good if one["name"] == "good" else bad
        for kind in fullgrid.KINDS:
            results[(one["name"], kind, "spike")] = figures
            results[(one["name"], kind, "zero")] = {"spikes": 0}
    text = fullgrid.summary(cells, results, ROWS)
    assert "| kit | 2 | 1 | 2 (bad) | 0.17 (bad) | 0.8 (bad) |" in text
    assert "| kit | first spike | 1 |" in text and "| kit | reset | 1 |" in text and "| kit | swing | 0 |" not in text


# THE COMMAND
def run_full(tmp_path, *options):
    workdir = tmp_path / "work"
    result = subprocess.run([sys.executable, "-m", "nonfire.cli", "crossings", "lif", "--full",
                             "--workdir", str(workdir), *options], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    return result, workdir


@pytest.mark.parametrize("options, said", [
    (["--processes", "nokit"], "unknown process nokit"),
    (["--workers", "0"], "--workers '0' must be at least 1"),
    (["--sizes", "GARBLED"], "stage"),
])
def test_bad_option_exits_2_and_writes_nothing(tmp_path, options, said):
    if options[-1] == "GARBLED":
        garbled = tmp_path / "garbled.sizes.toml"
        garbled.write_text((ROOT / "designs" / "lif.sizes.toml").read_text() + '\n[stage]\nkind = "thyristr"\n')
        options = ["--sizes", str(garbled)]
    result, workdir = run_full(tmp_path, *options)
    assert result.returncode == 2
    assert said in result.stderr and len(result.stderr.strip().splitlines()) == 1
    assert result.stdout == "" and not workdir.exists()


@pytest.mark.parametrize("excess, missed", [(0.3, False), (0.301, True), (-0.05, False)])
def test_reset_node_just_past_a_rail_misses(excess, missed):
    figures = {"swing_v": 0.2, "cycles": 4, "energy_pj": 0.4, "out_peak_ratio": 1.0, "first_spike_us": 1.0,
               "rail_excess_v": excess}
    assert ("beyond a rail" in fullgrid.verdict(figures, {"spikes": 0}, ROWS)) == missed


# A STAGE WITH A RESET
def write_reset_file(folder, rises, ng_low=0.0):
    from nonfire.lif import stage
    table = quiet_table(rises, stop=15e-6)
    table["v(xdut.nreset)"] = np.zeros_like(table["time"])
    table["v(xdut.ng)"] = np.full_like(table["time"], ng_low)
    table[stage.M3_COLUMN] = np.zeros_like(table["time"])
    synthetic.write(folder / stage.RESET_FILE, table, stage.RESET_COLUMNS)


def test_silent_reset_stage_misses_and_keeps_its_figures(tmp_path, monkeypatch):
    from nonfire.lif import benches
    silent = {"swing_v": 0.01, "cycles": 0, "out_peak_ratio": 0.0, "first_spike_us": None, "rs_mohm": 20.8}
    asked = []
    monkeypatch.setattr(benches, "run_spike", lambda sizes, one, folder, cell, from_zero, reset_probe:
                        asked.append(reset_probe) or dict(silent))
    write_reset_file(tmp_path, [], ng_low=-0.35)
    sizes = {"mirror": {"k": 2}, "stage": {"kind": "reset"}}
    figures = fullgrid.run_spike(sizes, {"name": "ff_hot"}, tmp_path, "lif.spice", "kit")
    assert asked == [True]      # the study's deck writes the reset's vectors
    assert "no reset can be timed" in figures["reset_timing"]
    assert figures["rail_excess_v"] == pytest.approx(0.35)
    assert figures["cycles"] == 0
    verdict = fullgrid.verdict(figures, {"spikes": 0}, ROWS)
    assert "reset timing" in verdict and "beyond a rail" in verdict and "reset," in verdict


def test_thyristor_stage_asks_for_no_reset_vectors(tmp_path, monkeypatch):
    from nonfire.lif import benches
    asked = []
    firing = {"swing_v": 0.25, "cycles": 4, "out_peak_ratio": 1.0, "first_spike_us": 0.5, "rs_mohm": 15.8}
    monkeypatch.setattr(benches, "run_spike", lambda sizes, one, folder, cell, from_zero, reset_probe:
                        asked.append(reset_probe) or dict(firing))
    figures = fullgrid.run_spike({"mirror": {"k": 4}}, {"name": "tt"}, tmp_path, "lif.spice", "kit")
    assert asked == [False] and figures == firing
