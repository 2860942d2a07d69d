from pathlib import Path

from nonfire import ROOT, measure, render, spec as spec_module, spice

RUN_STOP = "15u"               # as the spike bench: fs_hot leaves its operating point only after about 9.5 us


def signoff_decks(sizes):
    """The decks that signoff runs, with {vdd} left for signoff to fill."""
    supplies = spec_module.load(ROOT / "specs" / f"{sizes['block']}.toml").supplies
    return {"spike": render.render("benches/spike.sp.j2", standalone=False, from_zero=False, vdd="{vdd}", **sizes),
            "supply": render.render("benches/supply.sp.j2", vdd="{vdd}", low=supplies[0],
                                    high=supplies[-1], stop=RUN_STOP, **sizes)}


def spike_deck(sizes, corner, folder, cell, from_zero=False, reset_probe=False):
    """With reset_probe, a reset stage's deck also writes the reset's nodes and M3's current (XM3_1 by name)."""
    return spice.corner_deck("benches/spike.sp.j2", "spike.sp", corner, folder, cell, standalone=True,
                             from_zero=from_zero, reset_probe=reset_probe, vdd=corner["vdd"], **sizes)


def run_spike(sizes, corner, folder, cell=None, from_zero=True, reset_probe=False):
    """Spike bench at one corner, on the schematic unless a cell is given; returns the figures."""
    folder = spice.fresh(folder)
    cell = cell or ROOT / "cells" / f"{sizes['block']}.spice"
    deck = spike_deck(sizes, corner, folder, cell, from_zero=from_zero, reset_probe=reset_probe)
    stdout = spice.ngspice(deck, folder)
    figures = measure.spike_report(folder, from_zero=from_zero)
    figures["rs_mohm"] = spice.echoed(stdout, "rs_ohm") / 1e6
    return figures


def resistance(sizes, corner, folder):
    """rS in ohm at one corner, as the kit's models give it in ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "rs.sp"
    deck.write_text(render.render("benches/rs.sp.j2", corner=corner, header=spice.model_header(corner, folder),
                                  **sizes))
    return spice.echoed(spice.ngspice(deck, folder), "rs_ohm")


THRESHOLDS = {"rest": "rheobase", "op": "onset"}


def run_threshold(sizes, corner, folder, start="rest", low=20e-9, high=200e-9, steps=7, stop="20u", cell=None):
    """Bisect the smallest DC input that fires from rest or from the operating point.

    Returns the last (low, high) bracket in A and the rS of the corner in ohm.
    """
    if start not in THRESHOLDS:
        raise ValueError(f"start must be one of {sorted(THRESHOLDS)}, not {start!r}")
    name = THRESHOLDS[start]
    folder = spice.fresh(folder)
    cell = cell or ROOT / "cells" / f"{sizes['block']}.spice"
    deck = spice.corner_deck("benches/threshold.sp.j2", f"{name}.sp", corner, folder, cell, name=name, start=start,
                             low=f"{low:g}", high=f"{high:g}", steps=steps, stop=stop, **sizes)
    stdout = spice.ngspice(deck, folder)
    return spice.bracket(stdout, name, steps, low, high), spice.echoed(stdout, "rs_ohm")
