import numpy as np
import pytest

from nonfire import cli, measure, spice
from nonfire.lif import workloads
from tests import synthetic


def train(amplitude=1e-6, rate=500e3, count=10, spikes=(), vdd=1.8, step=1e-9, stop=None):
    """A pulse train into vmem with output pulses of 50 ns at the given times."""
    stop = workloads.train_stop(rate, count) if stop is None else stop
    time = np.arange(0.0, stop + step / 2, step)
    phase = time - workloads.PULSE_DELAY
    inside = (phase >= 0) & (phase < count / rate) & (np.mod(phase, 1 / rate) < workloads.PULSE_WIDTH)
    out = np.zeros_like(time)
    for start in spikes:
        out[(time >= start) & (time < start + 50e-9)] = vdd
    return {"time": time, "v(vmem)": np.full_like(time, 0.5), "v(out)": out,
            "v(vdd)": np.full_like(time, vdd), "i(vin)": np.where(inside, amplitude, 0.0)}


def written(tmp_path, table, name="train1.txt"):
    path = tmp_path / name
    synthetic.write(path, table, workloads.TRAIN_COLUMNS)
    return path


# PULSE TRAINS
def test_pulses_to_fire_counts_pulses_begun_before_the_spike(tmp_path):
    # pulse 4 begins at 1 + 3 x 2 us = 7 us; a spike at 7.01 us follows four pulses
    path = written(tmp_path, train(spikes=(7.01e-6, 15.01e-6)))
    figures = workloads.train_figures(path, 1e-6, 500e3, 10)
    assert figures["pulses_to_fire"] == 4
    assert figures["spikes"] == 2
    assert figures["spikes_per_100"] == pytest.approx(20.0)


def test_spike_just_before_a_pulse_counts_the_pulses_before(tmp_path):
    path = written(tmp_path, train(spikes=(6.99e-6,)))
    assert workloads.train_figures(path, 1e-6, 500e3, 10)["pulses_to_fire"] == 3


def test_silent_train_has_no_pulses_to_fire(tmp_path):
    figures = workloads.train_figures(written(tmp_path, train()), 1e-6, 500e3, 10)
    assert "pulses_to_fire" not in figures
    assert figures["spikes"] == 0
    assert figures["vmem_peak_v"] == pytest.approx(0.5)


def test_spike_before_the_first_pulse_fails(tmp_path):
    path = written(tmp_path, train(spikes=(0.5e-6,)))
    with pytest.raises(measure.MeasureError, match="before the first pulse"):
        workloads.train_figures(path, 1e-6, 500e3, 10)


def test_train_that_did_not_reach_vmem_fails(tmp_path):
    # a deck that left the amplitude at 0 or ran another train
    with pytest.raises(measure.MeasureError, match="input pulses"):
        workloads.train_figures(written(tmp_path, train(amplitude=0.0)), 1e-6, 500e3, 10)
    with pytest.raises(measure.MeasureError, match="input pulses"):
        workloads.train_figures(written(tmp_path, train(count=9, stop=workloads.train_stop(500e3, 10))),
                                1e-6, 500e3, 10)


def test_short_run_fails(tmp_path):
    path = written(tmp_path, train(stop=10e-6))
    with pytest.raises(measure.MeasureError, match="before the train"):
        workloads.train_figures(path, 1e-6, 500e3, 10)


def test_missing_or_garbled_train_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        workloads.train_figures(tmp_path / "train1.txt", 1e-6, 500e3, 10)
    path = written(tmp_path, train())
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace(lines[50].split()[2], "garbled", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        workloads.train_figures(path, 1e-6, 500e3, 10)
    path.write_text("time v(vmem) v(out) v(vdd)\n")
    with pytest.raises(measure.MeasureError, match="missing columns"):
        workloads.train_figures(path, 1e-6, 500e3, 10)


# DC INPUTS
def test_rate_against_the_period():
    figures = workloads.run_rate(synthetic.neuron(period=0.7e-6))
    assert figures["rate_khz"] == pytest.approx(1e-3 / 0.7e-6, rel=1e-3)
    assert figures["spikes"] == pytest.approx(15e-6 / 0.7e-6, abs=1)


def test_silent_run_has_no_rate():
    figures = workloads.run_rate(synthetic.silent())
    assert figures == {"spikes": 0}


def test_hand_interval_from_swing(tmp_path):
    synthetic.write(tmp_path / "dc1_op.txt", synthetic.neuron(vrest=0.8, vth=1.1))
    synthetic.write(tmp_path / "dc1_zero.txt", synthetic.silent())
    figures = workloads.dc_figures(tmp_path, 1, 100e-9, 200e-15)
    # 200 fF x 0.3 V / 100 nA
    assert figures["interval_hand_us"] == pytest.approx(0.6, rel=0.02)
    assert figures["cycles_from_zero"] == 0


def test_missing_or_garbled_dc_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        workloads.dc_figures(tmp_path, 1, 100e-9, 200e-15)
    synthetic.write(tmp_path / "dc1_op.txt", synthetic.neuron())
    with pytest.raises(measure.MeasureError, match="not found"):
        workloads.dc_figures(tmp_path, 1, 100e-9, 200e-15)
    (tmp_path / "dc1_zero.txt").write_text("time v(vmem)\n1 2 3\n")
    with pytest.raises(measure.MeasureError):
        workloads.dc_figures(tmp_path, 1, 100e-9, 200e-15)



@pytest.mark.parametrize("name", ["dc1_op.txt", "dc1_zero.txt"])
@pytest.mark.parametrize("ng, fails", [(-0.301, True), (-0.299, False), (1.8 + 0.301, True)])
def test_dc_run_with_ng_beyond_a_rail_is_undecided(tmp_path, name, ng, fails):
    synthetic.write(tmp_path / "dc1_op.txt", synthetic.neuron())
    synthetic.write(tmp_path / "dc1_zero.txt", synthetic.silent())
    table = synthetic.neuron() if name == "dc1_op.txt" else synthetic.silent()
    table["v(xdut.ng)"] = table["v(xdut.ng)"].copy()
    table["v(xdut.ng)"][0] = ng
    synthetic.write(tmp_path / name, table)
    if fails:
        with pytest.raises(measure.MeasureError, match=f"{name}: undecided: the run starts with v\\(xdut.ng\\)"):
            workloads.dc_figures(tmp_path, 1, 100e-9, 200e-15)
    else:
        assert workloads.dc_figures(tmp_path, 1, 100e-9, 200e-15)["cycles"] == 7

# WINDOW
def decided(onset_top, hold_bottom):
    return {"onset": (onset_top - 1.4e-9, onset_top), "hold": (hold_bottom, hold_bottom + 2e-9), "rs_mohm": 15.8}


def test_bound_corners_in_both_orders():
    one = {"tt": decided(59e-9, 196e-9), "ss_cold": decided(76e-9, 260e-9), "ff_hot": decided(48e-9, 142e-9)}
    assert workloads.bounds(one) == ("ss_cold", "ff_hot")
    two = dict(reversed(list(one.items())))
    assert workloads.bounds(two) == ("ss_cold", "ff_hot")


def test_bound_corners_when_one_corner_binds_both():
    one = {"a": decided(50e-9, 200e-9), "b": decided(51e-9, 199e-9)}
    assert workloads.bounds(one) == ("b", "b")
    assert workloads.bounds(dict(reversed(list(one.items())))) == ("b", "b")


def test_failed_window_is_left_out_of_the_bounds():
    one = {"a": decided(50e-9, 200e-9), "b": {"error": "onset is not inside"}}
    assert workloads.bounds(one) == ("a", "a")
    with pytest.raises(workloads.WorkloadError):
        workloads.bounds({"b": {"error": "onset is not inside"}})


def test_window_fails_with_either_part():
    onset = {"onset": (58e-9, 59.4e-9), "rs_mohm": 15.8}
    hold = {"hold": (194e-9, 196e-9)}
    assert "error" not in workloads.window(onset, hold)
    assert "error" in workloads.window({"error": "ngspice ran past 600 s"}, hold)
    assert "error" in workloads.window(onset, {"error": "hold is not inside 5e-08 to 5.62e-07 A"})
    assert "wider than 2 nA" in workloads.window(onset, {"hold": (190e-9, 196e-9)})["error"]


def test_hold_at_an_end_of_its_range_is_undecided():
    steps = workloads.HOLD_STEPS
    probes = "".join(f"probe hold {i}e-7 0\n" for i in range(steps))
    low, high = workloads.HOLD_RANGE
    for bracket in ((low, low + 2e-9), (high - 2e-9, high)):
        stdout = probes + f"hold_low = {bracket[0]:g}\nhold_high = {bracket[1]:g}\n"
        with pytest.raises(RuntimeError, match="not inside"):
            spice.bracket(stdout, "hold", steps, low, high)


def test_sweep_points_span_the_window():
    points = workloads.sweep_points(decided(60e-9, 200e-9))
    assert points[0] == pytest.approx(60e-9) and points[-1] == pytest.approx(200e-9)
    assert len(points) == workloads.SWEEP_POINTS
    assert workloads.sweep_points(decided(100e-9, 90e-9)) == []


# COMMAND
def fake_runs(monkeypatch, failing=None):
    def dc(sizes, corner, folder, cell, inputs, from_zero=True, kick=False):
        if corner["name"] == failing:
            raise RuntimeError(f"{folder}: ngspice exited 1; see ngspice.log")
        figures = {"cycles": 4, "cycles_from_zero": 4, "vth_v": 1.04, "vrest_v": 0.79, "swing_v": 0.25,
                   "rate_khz": 850.0, "interval_run_us": 1.18, "interval_hand_us": 0.55, "spikes": 12}
        return {"c1_ff": 206.0, "rs_mohm": 15.8, "inputs": [figures for _ in inputs]}

    def sweep(sizes, corner, folder, cell, inputs):
        return [{"input_a": amps, "rate_khz": 800.0, "spikes": 12} for amps in inputs]

    monkeypatch.setattr(workloads, "run_dc", dc)
    monkeypatch.setattr(workloads, "run_sweep", sweep)
    monkeypatch.setattr(workloads, "run_onset", lambda *args: {"onset": (58e-9, 59.4e-9), "rs_mohm": 15.8})
    monkeypatch.setattr(workloads, "run_hold", lambda *args: {"hold": (194e-9, 196e-9)})
    def pulses(sizes, corner, folder, cell, amplitudes, rate):
        if corner["name"] == failing:
            raise KeyError("v(out)")
        return [{"spikes": 0, "spikes_per_100": 0.0, "vmem_peak_v": 0.98} for _ in amplitudes]

    monkeypatch.setattr(workloads, "run_pulses", pulses)
    monkeypatch.setattr(workloads, "run_ripple", lambda *args: {
        "interval_quiet_us": 1.1, "interval_ripple_us": 1.1, "interval_shift_pct": 0.1, "applied_mv": 190.0})


def test_every_workload_prints_a_row_per_corner(tmp_path, capsys, monkeypatch):
    fake_runs(monkeypatch)
    code = cli.main(["bench", "lif", "--corner", "tt,ss_cold", "--workers", "2", "--workdir", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 0
    # three DC tables, pulses, ripple, window, and six sweep points at tt, which binds both ends here
    assert out.count("| tt |") == 3 + 1 + 1 + 1 + workloads.SWEEP_POINTS
    assert out.count("| ss_cold |") == 6
    assert "| reference design, another node (comparison only) | 140 |" in out
    assert "| reference design, another node (comparison only) | 8 | - | - | 4 | - | - | 3 | - | - |" in out
    assert "none in 100" in out
    assert (tmp_path / "bench.md").read_text().strip() == out.strip()
    assert (tmp_path / "lif-rate.png").stat().st_size > 1000


def test_failed_corner_is_a_failed_row_and_exit_1(tmp_path, capsys, monkeypatch):
    fake_runs(monkeypatch, failing="ss_cold")
    code = cli.main(["bench", "lif", "--corner", "tt,ss_cold", "--workers", "2", "--workdir", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 1
    # three DC tables from ngspice's failure, the pulse table from a crash of its job
    assert out.count("| ss_cold | failed: ") == 4
    assert "| ss_cold | failed: KeyError: 'v(out)' |" in out
    assert "| ss_cold | 0 " not in out
