from concurrent.futures import ThreadPoolExecutor

import pytest

from nonfire import ROOT, corners, measure, render, spec as spec_module, spice
from nonfire.lif import benches, search

SIZES = render.sizes_for("lif")
CORNERS = corners.load("lif")
SPEC = spec_module.load(ROOT / "specs" / "lif.toml")
SCALE = 0.74


def point(kind, silicon=1.0):
    return search.Point(kind, "tt", 27, 1.8, "nominal", silicon, 1.0, silicon)


def spike_at(folder, input_na):
    """The sign-off spike bench at tt with another DC input."""
    deck = benches.spike_deck(SIZES, CORNERS["tt"], folder, ROOT / "cells" / "lif.spice")
    text = deck.read_text()
    assert "Iin 0 vmem 100n" in text
    deck.write_text(text.replace("Iin 0 vmem 100n", f"Iin 0 vmem {input_na:.1f}n"))
    spice.ngspice(deck, folder)
    return measure.spike_report(folder)


@pytest.fixture(scope="module")
def runs(tmp_path_factory, shared):
    """One search deck at tt and the second simulations it is held against; the onset at tt is the session's."""
    folder = tmp_path_factory.mktemp("search")
    chosen = [point("spike"), point("onset"), point("hold"), point("onset", SCALE)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        deck = pool.submit(search.run_process, SIZES, "tt", chosen, folder / "deck", 100e-9)
        onset = pool.submit(shared.get, "onset_tt")
        found = deck.result()
        hold = found[point("hold")]["hold_na"]
        below = pool.submit(spike_at, folder / "below_hold", hold[0] - 20)
        above = pool.submit(spike_at, folder / "above_hold", hold[1] + 20)
        return found, onset.result(), below.result(), above.result()


def test_spike_point_against_the_sign_off_deck(runs, tt_run):
    found, _, _, _ = runs
    folder, figures = tt_run
    searched = found[point("spike")]
    assert searched["swing_v"] == pytest.approx(figures["swing_v"], rel=0.03)
    assert searched["interval_us"] == pytest.approx(figures["interval_us"], rel=0.03)
    assert searched["energy_pj"] == pytest.approx(figures["energy_pj"], rel=0.05)
    rs_ohm = spice.echoed((folder / "ngspice.log").read_text(), "rs_ohm")
    assert searched["rs_mohm"] * 1e6 == pytest.approx(rs_ohm, rel=0.001)


def test_onset_against_the_threshold_bench(runs):
    found, ((low, high), _), _, _ = runs
    searched = found[point("onset")]["onset_na"]
    # the threshold bench bisects to 1.4 nA with 2 ns steps over 20 us, the search to 2.5 nA with 10 ns over 15 us
    assert searched[0] - 4 <= high * 1e9 and low * 1e9 <= searched[1] + 4


def test_hold_against_the_spike_bench_either_side(runs):
    _, _, below, above = runs
    assert below["cycles"] >= 3
    assert above["cycles"] == 0


def test_rs_scale_reaches_the_strip(runs):
    found, _, _, _ = runs
    nominal = found[point("onset")]["rs_mohm"]
    assert found[point("onset", SCALE)]["rs_mohm"] == pytest.approx(SCALE * nominal, rel=0.002)


def test_smaller_rs_raises_the_onset(runs):
    found, _, _, _ = runs
    assert found[point("onset", SCALE)]["onset_na"][0] > found[point("onset")]["onset_na"][1]


def test_i2_unit_is_the_bias_current(runs):
    # MB and each unit of MI2 are drawn alike, so one unit mirrors ibias
    found, _, _, _ = runs
    unit = found[point("spike")]["i2_na"] / SIZES["bias"]["i2_units"]
    assert unit == pytest.approx(SIZES["bias"]["ibias_na"], rel=0.1)
