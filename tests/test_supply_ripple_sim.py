from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from nonfire import ROOT, measure, render, spice
from nonfire.lif import benches, ripple
from tests.conftest import CORNERS, SIZES


def supply_run(folder):
    folder.mkdir(parents=True)
    deck = folder / "supply.sp"
    text = render.render("benches/supply.sp.j2", vdd=1.8, low=1.62, high=1.98, stop=benches.RUN_STOP, **SIZES)
    header = spice.model_header(CORNERS["tt"], folder)
    anchor = "\n* SUPPLY AND BIAS\n"
    assert anchor in text
    deck.write_text(text.replace(anchor, f"\n.include {header}\n.include {ROOT / 'cells' / 'lif.spice'}\n.temp 27\n"
                                 + anchor, 1))
    spice.ngspice(deck, folder)
    return measure.supply_report(folder)


def spike_run(folder, vdd):
    corner = dict(CORNERS["tt"], vdd=vdd)
    deck = benches.spike_deck(SIZES, corner, folder, ROOT / "cells" / "lif.spice")
    spice.ngspice(deck, folder)
    return measure.spike_report(folder)


def ripple_run(folder):
    """The ripple bench at tt with the first load's voltage written beside the rail."""
    folder.mkdir(parents=True)
    corner = CORNERS["tt"]
    deck = ripple.write_deck(folder, SIZES, spice.model_header(corner, folder), ROOT / "cells" / "lif.spice",
                             corner["vdd"], corner["temp"], corner["name"])
    text = deck.read_text()
    text = text.replace("save v(vmem)", "save v(y1) v(vmem)", 1)
    text = text.replace("wrdata ripple_active.txt", "wrdata load.txt v(y1) v(vdd)\nwrdata ripple_active.txt", 1)
    deck.write_text(text)
    spice.ngspice(deck, folder)
    return measure.ripple_report(folder), measure.read_table(folder / "load.txt", ("time", "v(y1)", "v(vdd)"))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("supply_ripple")
    with ThreadPoolExecutor(max_workers=4) as pool:
        jobs = {"supply": pool.submit(supply_run, base / "supply"),
                "low": pool.submit(spike_run, base / "low", 1.62),
                "high": pool.submit(spike_run, base / "high", 1.98),
                "ripple": pool.submit(ripple_run, base / "ripple")}
        return {name: job.result() for name, job in jobs.items()}


def test_supply_vth_against_two_spike_runs(runs):
    supply = runs["supply"]
    assert supply["vth_low_v"] == pytest.approx(runs["low"]["vth_v"], abs=1e-3)
    assert supply["vth_high_v"] == pytest.approx(runs["high"]["vth_v"], abs=1e-3)
    spike_figure = abs(runs["high"]["vth_v"] - runs["low"]["vth_v"]) / 0.36 * 1e3
    assert supply["dvth_dvdd_mv_per_v"] == pytest.approx(spike_figure, abs=3.0)


def test_ripple_droop_against_load_current_times_grid(runs):
    figures, load = runs["ripple"]
    window = load["time"] >= load["time"][-1] - measure.WINDOW
    high = load["v(y1)"][window]
    # a load that is high draws y1 / LOAD_OHM, the same through every inverter of the bank
    current = ripple.INVERTERS * np.percentile(high, 75) / ripple.LOAD_OHM
    hand_mv = current * ripple.GRID_OHM * 1e3
    assert figures["square_mv"] == pytest.approx(hand_mv, rel=0.10)
    assert figures["applied_mv"] >= figures["square_mv"]
    assert figures["interval_quiet_us"] > 0.5


def test_inverter_bank_follows_the_ripple_asked():
    assert ripple.inverters_for(0.1) == ripple.INVERTERS
    assert ripple.inverters_for(0.2) == 2 * ripple.INVERTERS
    assert ripple.inverters_for(0.05) == ripple.INVERTERS // 2
    with pytest.raises(ripple.RippleError):
        ripple.inverters_for(-0.1)
