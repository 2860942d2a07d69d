import re
import subprocess

import numpy as np
import pytest

from nonfire import measure, render
from nonfire.lif import benches, fullgrid
from tests.conftest import CORNERS, SIZES

CELL = render.ROOT / "cells" / "lif.spice"
RISES = 8


def rises_by_ngspice(folder, deck_name, level, after_line):
    """Each rise of out through level as ngspice's own meas gives it, and the first rise it could not find."""
    text = (folder / deck_name).read_text()
    lines = "\n".join(f"meas tran rise_{n} when v(out)={level:.4f} rise={n}" for n in range(1, RISES + 1))
    text = re.sub(rf"^({re.escape(after_line)}.*)$", rf"\1\n{lines}", text, count=1, flags=re.MULTILINE)
    assert lines in text
    (folder / "meas.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "meas.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    said = result.stdout + result.stderr
    found = [float(value) for value in re.findall(r"^rise_\d+\s+=\s+(\S+)", said, flags=re.MULTILINE)]
    if len(found) < RISES:
        assert f"meas tran rise_{len(found) + 1} " in said and "failed" in said
    return np.array(found)


def test_forced_spike_and_what_follows_against_ngspice(tmp_path):
    corner = CORNERS["tt"]
    found = fullgrid.run_quiet(SIZES, corner, tmp_path / "quiet", CELL, kick=True)
    table = measure.read_table(tmp_path / "quiet" / "quiet.txt", fullgrid.QUIET_COLUMNS)
    level = 0.5 * float(np.mean(table["v(vdd)"]))
    rises = rises_by_ngspice(tmp_path / "quiet", "quiet.sp", level, "tran ")
    after = fullgrid.KICK_START + fullgrid.KICK_WIDTH + fullgrid.KICK_SETTLE
    assert found["forced"] == int(np.sum((rises >= fullgrid.KICK_START) & (rises < after))) >= 1
    assert found["spikes"] == int(np.sum(rises >= after))


def test_zero_input_against_ngspice(tmp_path):
    corner = CORNERS["ff_hot"]
    found = fullgrid.run_quiet(SIZES, corner, tmp_path / "quiet", CELL)
    rises = rises_by_ngspice(tmp_path / "quiet", "quiet.sp", corner["vdd"] / 2, "tran ")
    assert found["spikes"] == rises.size


def test_first_spike_without_kick_against_ngspice(tmp_path):
    corner = CORNERS["tt"]
    figures = benches.run_spike(SIZES, corner, tmp_path / "spike", CELL, from_zero=False)
    table = measure.read_table(tmp_path / "spike" / "spike_op.txt", measure.SPIKE_COLUMNS)
    level = 0.5 * float(np.mean(table["v(vdd)"][table["time"] >= table["time"][-1] - measure.WINDOW]))
    rises = rises_by_ngspice(tmp_path / "spike", "spike.sp", level, "tran ")
    assert figures["first_spike_us"] == pytest.approx(rises[0] * 1e6, abs=0.005)
