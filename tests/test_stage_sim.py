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


# THE START-UP HINT
# At this cell, with the silicon's rS, the reset-k3t deck without the nodeset starts from an operating point with
# vmem at 70.5 V and never fires (run runs/2026-12-27-lif-stage).
HINT_SIZES = sizes_module.load(ROOT / "designs" / "candidates" / "lif-reset-k3t.sizes.toml")


def without_hint(deck):
    text = deck.read_text()
    lines = [line for line in text.splitlines(keepends=True) if line.startswith(".nodeset ")]
    assert len(lines) == 1
    deck.write_text(text.replace(lines[0], ""))


@pytest.fixture(scope="module")
def hinted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hint")
    one = crossings.case("ss", 27, 1.98, "low", None)
    cell = render.render_cell(HINT_SIZES, folder / "cell")

    def bare():
        run = spice.fresh(folder / "bare")
        header = run / spice.model_header(one, run)
        deck, _, _ = silicon_rs.write_deck(run, HINT_SIZES, header, cell, one["temp"], one["vdd"], one["name"],
                                           reset_probe=True)
        without_hint(deck)
        spice.ngspice(deck, run)
        return stage.read(run)

    with ThreadPoolExecutor(max_workers=2) as pool:
        with_hint = pool.submit(fullgrid.run_spike, HINT_SIZES, one, folder / "hint", cell, "silicon")
        without = pool.submit(bare)
        return with_hint.result(), without.result()


def test_start_up_hint_fires_where_the_bare_point_lies_beyond_the_rails(hinted):
    figures, bare = hinted
    assert figures["cycles"] >= 3 and figures["swing_v"] >= 0.18
    assert figures["rail_excess_v"] < stage.RAIL_LIMIT
    assert stage.rail_excess(bare) > 10


def test_start_up_hint_only_in_a_reset_stage_deck():
    thyristor = benches.signoff_decks(sizes_module.load(ROOT / "designs" / "lif.sizes.toml"))["spike"]
    assert ".nodeset" not in thyristor  # the committed deck equals it: test_render.test_committed_views_are_current
    deck = benches.signoff_decks(HINT_SIZES)["spike"]
    lines = deck.splitlines()
    assert lines.count(".nodeset v(vmem)=1.1 v(xdut.ng)=0.5") == 1
    assert lines.index(".nodeset v(vmem)=1.1 v(xdut.ng)=0.5") > lines.index("Xdut vmem out ibias vdd 0 lif")
