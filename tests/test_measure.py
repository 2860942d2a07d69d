import re

import numpy as np
import pytest

from nonfire import measure
from tests import synthetic


def figures(**kwargs):
    return measure.spike_figures(synthetic.neuron(**kwargs))


# SWING
def test_swing_just_below_row():
    assert figures(vrest=0.8, vth=0.949)["swing_v"] == pytest.approx(0.149, abs=2e-3)
    assert figures(vrest=0.8, vth=0.949)["swing_v"] < 0.15


def test_swing_just_above_row():
    assert 0.15 < figures(vrest=0.8, vth=0.952)["swing_v"] < 0.155


def test_vth_is_the_peak():
    assert figures(vrest=0.7, vth=1.2)["vth_v"] == pytest.approx(1.2, abs=2e-3)


# CYCLES
def test_cycles_count_whole_pulses_in_last_window():
    # 5 us / 1.6 us: three whole pulses, and two at 2.6 us
    assert figures(period=1.6e-6)["cycles"] == 3
    assert figures(period=2.6e-6)["cycles"] in (1, 2)
    assert figures(period=1.0e-6)["cycles"] == 5


def test_silent_neuron_gives_zero():
    result = measure.spike_figures(synthetic.silent())
    assert result["cycles"] == 0
    assert result["swing_v"] == pytest.approx(0.0)
    assert result["out_peak_ratio"] == 0.0
    assert "energy_pj" not in result


def test_latched_high_gives_zero_cycles():
    table = synthetic.silent()
    table["v(out)"] = np.full_like(table["time"], 1.8)
    assert measure.spike_figures(table)["cycles"] == 0


# OUTPUT PEAK
def test_lowest_peak_either_order():
    low_first = figures(peaks=[1.6, 1.8])
    low_second = figures(peaks=[1.8, 1.6])
    assert low_first["out_peak_ratio"] == pytest.approx(1.6 / 1.8)
    assert low_second["out_peak_ratio"] == pytest.approx(1.6 / 1.8)


def test_lowest_peak_counts_the_whole_run():
    # a low first pulse, before the last 5 us, still sets the figure
    table = synthetic.neuron(peaks=[1.8])
    first = (table["time"] > 0.6e-6) & (table["time"] < 0.7e-6) & (table["v(out)"] > 0)
    table["v(out)"][first] = 1.5
    assert measure.spike_figures(table)["out_peak_ratio"] == pytest.approx(1.5 / 1.8)


def test_peak_just_past_row():
    assert figures(peaks=[0.9 * 1.8 - 0.002])["out_peak_ratio"] < 0.9
    assert figures(peaks=[0.9 * 1.8 + 0.002])["out_peak_ratio"] > 0.9


# ENERGY
def test_energy_is_supply_charge_per_interval():
    # 1 uA from 1.8 V over 0.7 us is 1.26 pJ per spike
    assert figures(supply=1e-6, period=0.7e-6)["energy_pj"] == pytest.approx(1.26, rel=1e-3)


def test_energy_just_past_row():
    # 1 pJ per spike at 0.7 us and 1.8 V needs 0.7937 uA
    assert figures(supply=0.80e-6)["energy_pj"] > 1.0
    assert figures(supply=0.79e-6)["energy_pj"] < 1.0


def test_first_spike():
    # the first pulse starts at the top of the first ramp
    assert figures(period=0.7e-6)["first_spike_us"] == pytest.approx(0.65, abs=0.01)
    assert "first_spike_us" not in measure.spike_figures(synthetic.silent())


def test_interval():
    assert figures(period=0.7e-6)["interval_us"] == pytest.approx(0.7, rel=1e-3)


# DETECTOR CURRENT
def test_detector_current_at_the_fold():
    # the synthetic ramp slows at 0.9 of its length, where the current is 0.9 of its top
    result = figures(before=20e-9, during=1e-6)
    assert result["im5_before_fold_na"] == pytest.approx(18, rel=0.02)
    assert result["im5_discharge_peak_na"] == pytest.approx(1000, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_detector_window_picks_worst_cycles_either_order(order):
    result = figures(before=[20e-9, 40e-9][::order], during=[1e-6, 0.5e-6][::order])
    assert result["im5_before_fold_na"] == pytest.approx(36, rel=0.02)
    assert result["im5_discharge_peak_na"] == pytest.approx(500, rel=1e-3)


def test_detector_current_when_the_run_starts_high():
    # out high at the start puts a fall before the first rise
    table = synthetic.neuron(before=20e-9, during=1e-6)
    table["v(out)"][table["time"] < 0.2e-6] = 1.8
    result = measure.spike_figures(table)
    assert result["im5_before_fold_na"] == pytest.approx(18, rel=0.02)
    assert result["im5_discharge_peak_na"] == pytest.approx(1000, rel=1e-3)


# GARBLED INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.read_table(tmp_path / "none.txt", measure.SPIKE_COLUMNS)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "spike.txt"
    synthetic.write(path, synthetic.neuron(), columns=measure.SPIKE_COLUMNS[:-1])
    with pytest.raises(measure.MeasureError, match="missing columns"):
        measure.read_table(path, measure.SPIKE_COLUMNS)


def test_unparsed_line_fails(tmp_path):
    path = tmp_path / "spike.txt"
    synthetic.write(path, synthetic.neuron())
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.read_table(path, measure.SPIKE_COLUMNS)


def rows_of(path):
    lines = path.read_text().splitlines()
    return lines[0], lines[1:]


def test_stop_time_written_twice_keeps_the_later_row(tmp_path):
    path = tmp_path / "spike.txt"
    synthetic.write(path, synthetic.neuron())
    head, rows = rows_of(path)
    fields = rows[-1].split()
    fields[1] = "1.23456789e-01"
    path.write_text("\n".join([head] + rows + [" ".join(fields)]) + "\n")
    table = measure.read_table(path, measure.SPIKE_COLUMNS)
    assert len(table["time"]) == len(rows)
    assert table["v(vmem)"][-1] == pytest.approx(0.123456789)


@pytest.mark.parametrize("where", [10, -3])
def test_time_written_twice_before_the_stop_fails(tmp_path, where):
    path = tmp_path / "spike.txt"
    synthetic.write(path, synthetic.neuron())
    head, rows = rows_of(path)
    rows.insert(where, rows[where])
    path.write_text("\n".join([head] + rows) + "\n")
    with pytest.raises(measure.MeasureError, match="time does not increase"):
        measure.read_table(path, measure.SPIKE_COLUMNS)


def test_stop_time_written_three_times_fails(tmp_path):
    path = tmp_path / "spike.txt"
    synthetic.write(path, synthetic.neuron())
    head, rows = rows_of(path)
    path.write_text("\n".join([head] + rows + rows[-1:] * 2) + "\n")
    with pytest.raises(measure.MeasureError, match="time does not increase"):
        measure.read_table(path, measure.SPIKE_COLUMNS)


def test_time_that_goes_back_at_the_stop_fails(tmp_path):
    path = tmp_path / "spike.txt"
    synthetic.write(path, synthetic.neuron())
    head, rows = rows_of(path)
    rows.append(rows[-2])
    path.write_text("\n".join([head] + rows) + "\n")
    with pytest.raises(measure.MeasureError, match="time does not increase"):
        measure.read_table(path, measure.SPIKE_COLUMNS)


def test_short_run_fails():
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.spike_figures(synthetic.neuron(stop=4e-6))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "spike.txt"
    path.write_text("")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.read_table(path, measure.SPIKE_COLUMNS)


def test_command_fails_without_files(tmp_path, capsys):
    assert measure.main(["spike", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_command_prints_the_operating_point_run(tmp_path, capsys):
    synthetic.write(tmp_path / "spike_op.txt", synthetic.neuron())
    assert measure.main(["spike", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "cycles = 7" in printed
    assert "cycles_from_zero" not in printed


def test_report_from_zero_beside_the_operating_point(tmp_path):
    synthetic.write(tmp_path / "spike_op.txt", synthetic.neuron())
    synthetic.write(tmp_path / "spike_zero.txt", synthetic.silent())
    figures = measure.spike_report(tmp_path, from_zero=True)
    assert (figures["cycles"], figures["cycles_from_zero"]) == (7, 0)


def test_report_from_zero_needs_its_file(tmp_path):
    synthetic.write(tmp_path / "spike_op.txt", synthetic.neuron())
    with pytest.raises(measure.MeasureError, match="spike_zero.txt"):
        measure.spike_report(tmp_path, from_zero=True)


# A START OR A STEP BEYOND A RAIL
def moved(node, value, at=0.0, table=None):
    """The synthetic neuron with one sample of node, the one nearest the time at, set to value."""
    table = dict(table or synthetic.neuron())
    table[node] = table[node].copy()
    table[node][int(np.argmin(np.abs(table["time"] - at)))] = value
    return table


# the single step of the sf, -40 C, 1.98 V run (runs/2026-12-27-lif-stage) came at 8.91 us
WHERE = [(0.0, "the run starts with {node} at {value:.3f} V"), (8.91e-6, "{node} steps to {value:.3f} V at 8.910 us")]


@pytest.mark.parametrize("at, said", WHERE)
@pytest.mark.parametrize("node", measure.START_NODES)
@pytest.mark.parametrize("value, rail", [(1.8 + 0.301, "vdd"), (-0.301, "vss")])
def test_just_past_a_rail_is_undecided(tmp_path, at, said, node, value, rail):
    synthetic.write(tmp_path / "spike_op.txt", moved(node, value, at))
    with pytest.raises(measure.MeasureError, match=re.escape(f"undecided: {said.format(node=node, value=value)}, "
                                                             f"0.301 V beyond {rail}")):
        measure.spike_report(tmp_path)


@pytest.mark.parametrize("at", [at for at, _ in WHERE])
@pytest.mark.parametrize("node", measure.START_NODES)
@pytest.mark.parametrize("value", [1.8 + 0.299, -0.299])
def test_just_inside_the_limit_is_read(tmp_path, at, node, value):
    synthetic.write(tmp_path / "spike_op.txt", moved(node, value, at))
    assert measure.spike_report(tmp_path)["cycles"] == 7


def test_undecided_start_is_no_count_of_zero(tmp_path, capsys):
    # the false point that sign-off's ff_cold run of reset-k3t started from: out low, ng below vss
    table = synthetic.silent(level=1.211)
    table["v(xdut.ng)"] = np.full_like(table["time"], -1.28)
    synthetic.write(tmp_path / "spike_op.txt", table)
    assert measure.main(["spike", str(tmp_path)]) == 1
    said = capsys.readouterr()
    assert "cycles" not in said.out
    assert "v(xdut.ng) at -1.280 V, 1.280 V beyond vss" in said.err


@pytest.mark.parametrize("first, second", [(("v(vmem)", 2.6), ("v(xdut.ng)", -0.5)),
                                           (("v(xdut.ng)", -0.9), ("v(vmem)", 2.2))])
def test_the_node_that_starts_furthest_out_is_named(first, second):
    assert measure.start_excess(moved(*first, table=moved(*second)))[:2] == first
    assert measure.start_excess(moved(*second, table=moved(*first)))[:2] == first


@pytest.mark.parametrize("first, second", [(("v(vmem)", 9.0), ("v(xdut.ng)", -0.5)),
                                           (("v(xdut.ng)", -3.0), ("v(vmem)", 2.2))])
def test_the_furthest_step_is_named(first, second):
    found = measure.run_excess(moved(*first, at=3e-6, table=moved(*second, at=9e-6)))
    assert found[:3] == (first[0], pytest.approx(3e-6), first[1])
    found = measure.run_excess(moved(*second, at=3e-6, table=moved(*first, at=9e-6)))
    assert found[:3] == (first[0], pytest.approx(9e-6), first[1])


def test_a_false_start_is_named_before_a_later_step():
    table = moved("v(vmem)", 20.0, at=5e-6, table=moved("v(xdut.ng)", -0.4))
    with pytest.raises(measure.MeasureError, match=r"starts with v\(xdut.ng\) at -0.400 V"):
        measure.check_inside_rails(table)


def test_start_against_the_supply_at_the_pin():
    table = moved("v(vmem)", 1.9)
    table["v(vdd)"] = np.full_like(table["time"], 1.62)
    assert measure.start_excess(table)[2] == pytest.approx(0.28)
    measure.check_inside_rails(table)
    table["v(vmem)"][0] = 1.93
    with pytest.raises(measure.MeasureError, match="undecided"):
        measure.check_inside_rails(table)


def test_spike_file_without_ng_fails(tmp_path):
    synthetic.write(tmp_path / "spike_op.txt", synthetic.neuron(), columns=measure.SPIKE_COLUMNS)
    with pytest.raises(measure.MeasureError, match=r"missing columns \['v\(xdut.ng\)'\]"):
        measure.spike_report(tmp_path)


def test_run_from_zero_is_held_to_the_same_start(tmp_path):
    synthetic.write(tmp_path / "spike_op.txt", synthetic.neuron())
    synthetic.write(tmp_path / "spike_zero.txt", moved("v(xdut.ng)", -0.4))
    with pytest.raises(measure.MeasureError, match="spike_zero.txt: undecided"):
        measure.spike_report(tmp_path, from_zero=True)
