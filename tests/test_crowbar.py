import copy

import numpy as np
import pytest

from nonfire import measure, render
from nonfire.lif import crowbar
from tests import synthetic

VDD = 1.98
STARVE = 4
STEP = 1e-9


def window(phase, start, stop):
    return (phase >= start - STEP / 2) & (phase < stop - STEP / 2)


def stage(period=1e-6, charges=(20e-15,), backward=0.0, stop=15e-6, ndet_rises=1, overlap=True):
    """Waveforms of the first stage, one output pulse per period.

    In each period ndet falls at 0.29 us and rises at 0.75 us, out is high
    from 0.30 to 0.80 us, and the starve devices carry one square pulse of the
    next charge in turn from 0.31 us for 100 ns, split over the devices. A
    backward charge flows from 0.60 us for 50 ns. The pull-up and pull-down
    overlap for 40 ns at 300 nA around the ndet rise and for 20 ns at 200 nA
    around its fall: 12 fC and 4 fC.
    """
    time = np.arange(0.0, stop, STEP)
    phase = np.mod(time, period)
    index = np.floor(time / period + 1e-9).astype(int)
    charge = np.asarray(charges)[index % len(charges)]
    low = window(phase, 0.29e-6, 0.75e-6)
    if ndet_rises == 2:
        low &= ~window(phase, 0.50e-6, 0.52e-6)
    table = {
        "time": time,
        "v(out)": np.where(window(phase, 0.30e-6, 0.80e-6), VDD, 0.0),
        "v(vdd)": np.full_like(time, VDD),
        "v(xdut.ndet)": np.where(low, 0.0, VDD),
    }
    forward = window(phase, 0.31e-6, 0.41e-6)
    reverse = window(phase, 0.60e-6, 0.65e-6)
    starve = np.where(forward, charge / 100e-9, 0.0) + np.where(reverse, backward / 50e-9, 0.0)
    sense = np.where(reverse, -0.001, 0.5)
    for device, kind in crowbar.starve_devices(STARVE):
        table[crowbar.vector(device, kind, "id")] = starve / STARVE
        table[crowbar.vector(device, kind, "vds")] = sense
    up = (np.where(window(phase, 0.70e-6, 0.76e-6), 300e-9, 0.0)
          + np.where(window(phase, 0.27e-6, 0.30e-6), 400e-9, 0.0))
    down = (np.where(window(phase, 0.72e-6, 0.78e-6), 500e-9, 0.0)
            + np.where(window(phase, 0.26e-6, 0.29e-6), 200e-9, 0.0))
    if not overlap:
        down = np.where(up > 0, 0.0, down)
    table[crowbar.vector(*crowbar.PULL_UP, "id")] = up
    table[crowbar.vector(*crowbar.PULL_UP, "vds")] = np.full_like(time, 0.2)
    table[crowbar.vector(*crowbar.PULL_DOWN, "id")] = down
    table[crowbar.vector(*crowbar.PULL_DOWN, "vds")] = np.full_like(time, 0.2)
    return table


def figures(**kwargs):
    return crowbar.stage_figures(stage(**kwargs), STARVE)


# ENERGY
def test_stage_energy_of_a_square_pulse():
    assert figures()["stage_fj"] == pytest.approx(VDD * 20, rel=0.01)


def test_backward_starve_current_counts_against_the_supply():
    assert figures(backward=5e-15)["stage_fj"] == pytest.approx(VDD * 15, rel=0.01)


def test_crowbar_is_the_overlap_of_the_two_devices():
    found = figures()
    assert found["crowbar_fj"] == pytest.approx(VDD * 16, rel=0.02)
    assert found["crowbar_rise_fj"] == pytest.approx(VDD * 12, rel=0.02)


def test_crowbar_counts_no_backward_current():
    table = stage()
    table[crowbar.vector(*crowbar.PULL_DOWN, "vds")] = np.full_like(table["time"], -0.2)
    with pytest.raises(measure.MeasureError, match="both devices"):
        crowbar.stage_figures(table, STARVE)


@pytest.mark.parametrize("charges", [(10e-15, 30e-15), (30e-15, 10e-15)])
def test_unequal_spikes_are_averaged(charges):
    # rises at 10.3 to 14.3 us: four whole periods, two of each charge
    found = figures(charges=charges)
    assert found["spikes"] == 5
    assert found["stage_fj"] == pytest.approx(VDD * 20, rel=0.01)


def test_interval():
    assert figures(period=1.25e-6)["interval_us"] == pytest.approx(1.25, rel=1e-3)


# TOO FEW SPIKES
def test_two_spikes_give_one_period():
    # rises at 10.3 and 12.8 us
    found = figures(period=2.5e-6)
    assert found["spikes"] == 2
    assert found["stage_fj"] == pytest.approx(VDD * 20, rel=0.01)


def test_one_spike_raises():
    # rises at 0.3, 6.3 and 12.3 us: one in the window
    with pytest.raises(measure.MeasureError, match="at least 2"):
        figures(period=6e-6)


def test_silent_stage_raises():
    table = stage()
    table["v(out)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="0 out rises"):
        crowbar.stage_figures(table, STARVE)


def test_short_run_raises():
    with pytest.raises(measure.MeasureError, match="shorter"):
        figures(stop=4e-6)


# WRONG SENSE AND UNDECIDED EDGES
def test_supply_returned_to_vdd_raises():
    table = stage()
    for device, kind in crowbar.starve_devices(STARVE):
        table[crowbar.vector(device, kind, "vds")] = -table[crowbar.vector(device, kind, "vds")]
    with pytest.raises(measure.MeasureError, match="returns"):
        crowbar.stage_figures(table, STARVE)


def test_no_overlap_raises():
    with pytest.raises(measure.MeasureError, match="both devices"):
        figures(overlap=False)


def test_ndet_rising_twice_a_period_raises():
    with pytest.raises(measure.MeasureError, match="ndet rises"):
        figures(ndet_rises=2)


# WAVEFORM FILE
def test_file_gives_the_same_figures(tmp_path):
    synthetic.write(tmp_path / crowbar.WAVEFORMS, stage(), crowbar.columns(STARVE))
    assert crowbar.read(tmp_path, STARVE) == pytest.approx(figures())


def test_missing_file_raises(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        crowbar.read(tmp_path, STARVE)


def test_garbled_file_raises(tmp_path):
    path = tmp_path / crowbar.WAVEFORMS
    synthetic.write(path, stage(), crowbar.columns(STARVE))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        crowbar.read(tmp_path, STARVE)


def test_file_without_the_sign_columns_raises(tmp_path):
    names = [name for name in crowbar.columns(STARVE) if not name.endswith("[vds]")]
    synthetic.write(tmp_path / crowbar.WAVEFORMS, stage(), names)
    with pytest.raises(measure.MeasureError, match="missing columns"):
        crowbar.read(tmp_path, STARVE)


def test_file_with_fewer_starve_devices_raises(tmp_path):
    synthetic.write(tmp_path / crowbar.WAVEFORMS, stage(), crowbar.columns(STARVE))
    with pytest.raises(measure.MeasureError, match="missing columns"):
        crowbar.read(tmp_path, STARVE + 1)


# DECK
@pytest.mark.parametrize("units", [4, 2])
def test_deck_writes_the_columns_that_are_read(units):
    sizes = copy.deepcopy(render.sizes_for("lif"))
    sizes["bias"]["starve_units"] = units
    corner = {"name": "nocorner", "vdd": 1.8, "temp": 27}
    text = render.render("benches/crowbar.sp.j2", corner=corner, header="models.spice", cell="lif.spice", **sizes)
    lines = text.splitlines()
    written = [line for line in lines if line.startswith("wrdata ")]
    saved = [line for line in lines if line.startswith("save ")]
    assert len(written) == 1 and len(saved) == 1
    assert written[0].split()[1] == crowbar.WAVEFORMS
    assert tuple(written[0].split()[2:]) == crowbar.columns(units)[1:]
    assert saved[0].split()[1:] == written[0].split()[2:]
    assert "set num_threads=1" in lines


# COMMAND
def test_unknown_corner_exits_2(capsys):
    assert crowbar.main(["--corner", "nocorner"]) == 2
    assert "nocorner" in capsys.readouterr().err


def test_failed_corner_exits_non_zero(monkeypatch, tmp_path, capsys):
    def fails(sizes, corner, folder, cell=None):
        if corner["name"] == "tt":
            raise measure.MeasureError("no waveforms")
        return {"spikes": 3, "interval_us": 1.5, "stage_fj": 50.0, "crowbar_fj": 25.0, "crowbar_rise_fj": 20.0}
    monkeypatch.setattr(crowbar, "simulate", fails)
    monkeypatch.setattr(crowbar, "hand", lambda sizes, corner, folder: 30.0)
    assert crowbar.main(["--workdir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "| tt | failed: no waveforms |" in out
    assert "| ff_hot | 3 | 50 | 25 | 20 | 30 | 1.2 |" in out


def test_failed_hand_figure_exits_non_zero(monkeypatch, tmp_path, capsys):
    def no_devices(sizes, corner, folder):
        raise crowbar.devices_module.DeviceError("the swept input shows no fold")
    monkeypatch.setattr(crowbar, "simulate", lambda sizes, corner, folder, cell=None: {
        "spikes": 3, "interval_us": 1.5, "stage_fj": 50.0, "crowbar_fj": 25.0, "crowbar_rise_fj": 20.0})
    monkeypatch.setattr(crowbar, "hand", no_devices)
    assert crowbar.main(["--corner", "ff_hot", "--workdir", str(tmp_path)]) == 1
    assert "| ff_hot | failed: the swept input shows no fold |" in capsys.readouterr().out
