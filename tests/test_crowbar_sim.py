import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from nonfire import ROOT, corners, measure, render, spice
from nonfire.lif import crowbar

SIZES = render.sizes_for("lif")
CORNER = corners.load("lif")["ff_hot"]
AMMETER = "i(v.xdut.vstage)"


def ammeter_cell(folder):
    """The cell with the sources and wells of the starve devices and the pull-up on vdd through a 0 V source."""
    text = (ROOT / "cells" / "lif.spice").read_text()
    text, count = re.subn(r"^(XMIS_\d+ ns ibias) vdd vdd ", r"\1 vdd_stage vdd_stage ", text, flags=re.M)
    assert count == SIZES["bias"]["starve_units"]
    for old, new in (("XMP1 n1 ndet ns vdd ", "XMP1 n1 ndet ns vdd_stage "),
                     ("* OUTPUT BUFFER\n", "* OUTPUT BUFFER\nVstage vdd vdd_stage 0\n")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = folder / "lif_ammeter.spice"
    path.write_text(text)
    return path


def ammeter_run(folder):
    """The crowbar deck at ff_hot on the ammeter copy, the ammeter written beside the device currents."""
    folder.mkdir()
    deck = crowbar.deck(SIZES, CORNER, folder / "crowbar", cell=ammeter_cell(folder))
    text = deck.read_text()
    for command in ("save", f"wrdata {crowbar.WAVEFORMS}"):
        assert text.count(f"\n{command} v(out) ") == 1
        text = text.replace(f"\n{command} v(out) ", f"\n{command} {AMMETER} v(out) ")
    deck.write_text(text)
    spice.ngspice(deck, deck.parent)
    return measure.read_table(deck.parent / crowbar.WAVEFORMS, crowbar.columns(SIZES["bias"]["starve_units"])
                              + (AMMETER,))


@pytest.fixture(scope="module")
def ff_hot(tmp_path_factory):
    folder = tmp_path_factory.mktemp("crowbar")
    with ThreadPoolExecutor(max_workers=2) as pool:
        table = pool.submit(ammeter_run, folder / "ammeter")
        hand = pool.submit(crowbar.hand, SIZES, CORNER, folder / "devices")
        table = table.result()
        return table, crowbar.stage_figures(table, SIZES["bias"]["starve_units"]), hand.result()


def test_crowbar_against_the_equation(ff_hot):
    _, figures, hand = ff_hot
    assert 0.5 < hand / figures["crowbar_fj"] < 2.0


def test_crowbar_at_the_ndet_rise_against_the_equation(ff_hot):
    # the equation describes the ndet rise only; the fall carries the rest
    _, figures, hand = ff_hot
    assert 0.5 < hand / figures["crowbar_rise_fj"] < 2.0
    assert figures["crowbar_rise_fj"] > 0.5 * figures["crowbar_fj"]


def test_stage_supply_against_an_ammeter(ff_hot):
    table, figures, _ = ff_hot
    time = table["time"]
    rises = measure.crossings(time, table["v(out)"], 0.5 * CORNER["vdd"], rising=True)
    rises = rises[rises >= time[-1] - measure.WINDOW]
    assert rises.size == figures["spikes"]
    direct = measure.integrate(time, table["v(vdd)"] * table[AMMETER], rises[0], rises[-1]) / (rises.size - 1)
    assert figures["stage_fj"] == pytest.approx(direct * 1e15, rel=0.02)


def test_crowbar_is_part_of_the_stage_energy(ff_hot):
    _, figures, _ = ff_hot
    assert figures["crowbar_rise_fj"] < figures["crowbar_fj"] < figures["stage_fj"]
