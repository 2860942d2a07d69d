import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from nonfire import ROOT, corners, measure, render, sizes as sizes_module, spice
from nonfire.lif import benches, crossings, fullgrid, silicon_rs, stage

SIZES = sizes_module.load(ROOT / "designs" / "candidates" / "lif-reset.sizes.toml")
CORNERS = corners.load("lif")
INPUT = 100e-9              # the spike bench's DC input


@pytest.fixture(scope="module")
def reset_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reset_tt")
    cell = render.render_cell(SIZES, folder / "cell")
    deck = benches.spike_deck(SIZES, CORNERS["tt"], folder, cell, reset_probe=True)
    # ngspice's own integral of the supply power, 1 V per pJ on a 1 pF capacitor
    text = deck.read_text()
    text = text.replace("Cload out 0 20f", "Cload out 0 20f\nBpower 0 energy I = -i(Vdd) * v(vdd)\n"
                        "Cpower energy 0 1p\nRpower energy 0 1e15\n.ic v(energy)=0", 1)
    text = text.replace("save v(vmem)", "save v(energy) v(vmem)", 1)
    text = text.replace("wrdata spike_op.txt", "wrdata energy.txt v(energy) v(out)\nwrdata spike_op.txt", 1)
    deck.write_text(text)
    spice.ngspice(deck, folder)
    return folder, measure.spike_report(folder)


def test_reset_fires_and_stays_inside_the_rails(reset_tt):
    folder, figures = reset_tt
    timing = stage.reset_timing(folder, SIZES["mirror"]["k"])
    assert figures["cycles"] >= 3
    assert timing["reset_cycles"] >= 3
    assert timing["rail_excess_v"] <= stage.RAIL_LIMIT
    stage.check_rails(timing["rail_excess_v"])
    assert -100 <= timing["reset_delay_min_ns"] <= timing["reset_delay_max_ns"] <= 100


def test_m3_carries_the_input_at_vrest(reset_tt):
    # at VREST vmem stops falling, so M3 carries about the DC input
    folder, _ = reset_tt
    timing = stage.reset_timing(folder, SIZES["mirror"]["k"])
    assert timing["m3_at_latest_rest_na"] == pytest.approx(INPUT * 1e9, rel=0.3)


def test_energy_against_ngspice_integral(reset_tt):
    folder, figures = reset_tt
    table = measure.read_table(folder / "energy.txt", ("time", "v(energy)", "v(out)"))
    rises = [rise for rise, _ in measure.pulses(table["time"], table["v(out)"], 1.8,
                                                table["time"][-1] - measure.WINDOW)]
    assert len(rises) >= 2
    stored = np.interp(rises, table["time"], table["v(energy)"])
    assert (stored[-1] - stored[0]) / (len(rises) - 1) == pytest.approx(figures["energy_pj"], rel=0.05)


# THE OPERATING POINT UNDER SIGN-OFF'S OPTIONS
# At this cell, with the silicon's rS, the reset-k3t deck with its nodeset started from a point with vmem at
# 18.9 V under method=gear alone, sign-off's options before commit 37d8df0 (runs runs/2026-12-27-lif-stage and
# runs/2026-12-27-lif-options).
HINT_SIZES = sizes_module.load(ROOT / "designs" / "candidates" / "lif-reset-k3t.sizes.toml")
OPTIONS_BEFORE = "method=gear"


def run_with_options(deck, folder, options):
    """The deck in its folder with the runner's start-up file, sign-off's option line replaced by options."""
    text = spice.startup_text()
    line = f"option {spice.simulator_options()}\n"
    assert text.count(line) == 1
    (folder / spice.STARTUP).write_text(text.replace(line, f"option {options}\n"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=spice.TIME_LIMIT)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not spice.reported_errors(log)
    spice.check_behaviour(log, spice.kit_behaviour(spice.kit_startup()))


@pytest.fixture(scope="module")
def options_cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("options")
    one = crossings.case("ff", 85, 1.8, "high", None)
    cell = render.render_cell(HINT_SIZES, folder / "cell")

    def before():
        run = spice.fresh(folder / "before")
        header = run / spice.model_header(one, run)
        deck, _, _ = silicon_rs.write_deck(run, HINT_SIZES, header, cell, one["temp"], one["vdd"], one["name"])
        run_with_options(deck, run, OPTIONS_BEFORE)
        return run

    with ThreadPoolExecutor(max_workers=2) as pool:
        signoffs = pool.submit(fullgrid.run_spike, HINT_SIZES, one, folder / "signoff", cell, "silicon")
        earlier = pool.submit(before)
        return signoffs.result(), earlier.result()


def test_signoff_options_fire_where_the_nodeset_alone_started_beyond_the_rails(options_cell):
    figures, _ = options_cell
    assert figures["cycles"] >= 3 and figures["swing_v"] >= 0.18
    assert figures["rail_excess_v"] < stage.RAIL_LIMIT


def test_the_earlier_options_start_beyond_the_rails_and_decide_nothing(options_cell):
    _, earlier = options_cell
    table = measure.read_table(earlier / "spike_op.txt", measure.SPIKE_FILE_COLUMNS)
    assert table["v(vmem)"][0] > table["v(vdd)"][0] + 10
    with pytest.raises(measure.MeasureError, match=r"undecided: the run starts with v\(\w+(\.ng)?\) at"):
        measure.spike_report(earlier)


def test_start_up_hint_only_in_a_reset_stage_deck():
    thyristor = benches.signoff_decks(sizes_module.load(ROOT / "designs" / "lif.sizes.toml"))["spike"]
    assert ".nodeset" not in thyristor  # the committed deck equals it: test_render.test_committed_views_are_current
    deck = benches.signoff_decks(HINT_SIZES)["spike"]
    lines = deck.splitlines()
    assert lines.count(".nodeset v(vmem)=1.1 v(xdut.ng)=0.5") == 1
    assert lines.index(".nodeset v(vmem)=1.1 v(xdut.ng)=0.5") > lines.index("Xdut vmem out ibias vdd 0 lif")
