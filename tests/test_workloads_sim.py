import numpy as np
import pytest

from nonfire import ROOT, corners, measure, render
from nonfire.lif import space, workloads

SIZES = render.sizes_for("lif")
CORNERS = corners.load("lif")
CELL = ROOT / "cells" / "lif.spice"


def test_pulses_to_fire_against_the_waveform(tmp_path):
    # 1 uA at 5 MHz is 100 nA on average, above the onset, so tt fires within a few pulses
    figures, = workloads.run_pulses(SIZES, CORNERS["tt"], tmp_path, CELL, [1e-6], 5e6, count=20)
    table = measure.read_table(tmp_path / "train1.txt", workloads.TRAIN_COLUMNS)

    # raw samples, no interpolation and no schedule
    current = table["i(vin)"] > 0.5e-6
    high = table["v(out)"] > 0.9
    arrivals = np.flatnonzero(~current[:-1] & current[1:]) + 1
    spikes = np.flatnonzero(~high[:-1] & high[1:]) + 1
    assert len(arrivals) == 20
    assert len(spikes) >= 1
    before = int(np.sum(arrivals < spikes[0]))
    assert 3 <= before <= 19
    assert figures["pulses_to_fire"] == before
    assert figures["spikes"] == len(spikes)
    assert figures["spikes_per_100"] == pytest.approx(len(spikes) * 5)


def test_c1_copy_against_the_drawn_area(tmp_path):
    # no input runs: the deck only measures the copy of C1 and rS
    found = workloads.run_dc(SIZES, CORNERS["tt"], tmp_path, CELL, [])
    drawn = SIZES["c1"]["w"] * SIZES["c1"]["l"] * space.MIM_FF_PER_UM2
    assert found["c1_ff"] == pytest.approx(drawn, rel=0.05)
    assert found["inputs"] == []
