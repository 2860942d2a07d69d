import pytest

from nonfire import measure
from tests import synthetic

RIPPLE = measure.RIPPLE_COLUMNS
SUPPLY = measure.SUPPLY_COLUMNS


def supply_runs(folder, vth_low, vth_high, vdd_low=1.62, vdd_high=1.98):
    synthetic.write(folder / "supply_low.txt", synthetic.neuron(vth=vth_low, vdd=vdd_low, stop=10e-6), SUPPLY)
    synthetic.write(folder / "supply_high.txt", synthetic.neuron(vth=vth_high, vdd=vdd_high, stop=10e-6), SUPPLY)


def ripple_runs(folder, quiet_period, active_period, amplitude=0.12, spike=0.0):
    quiet = synthetic.neuron(period=quiet_period, stop=10e-6)
    active = synthetic.with_square(synthetic.neuron(period=active_period, stop=10e-6), amplitude, spike=spike)
    synthetic.write(folder / "ripple_quiet.txt", quiet, RIPPLE)
    synthetic.write(folder / "ripple_active.txt", active, RIPPLE)


# SUPPLY

@pytest.mark.parametrize("change_mv", [59.0, 61.0])
def test_supply_either_side_of_60_mv_per_v(tmp_path, change_mv):
    supply_runs(tmp_path, 1.1, 1.1 + change_mv * 0.36e-3)
    figure = measure.supply_report(tmp_path)["dvth_dvdd_mv_per_v"]
    assert figure == pytest.approx(change_mv, abs=0.05)


def test_supply_is_the_absolute_change_in_both_senses(tmp_path):
    supply_runs(tmp_path, 1.10, 1.12)
    rising = measure.supply_report(tmp_path)
    supply_runs(tmp_path, 1.12, 1.10)
    falling = measure.supply_report(tmp_path)
    assert rising["dvth_dvdd_mv_per_v"] == pytest.approx(falling["dvth_dvdd_mv_per_v"])
    assert (rising["vth_low_v"], rising["vth_high_v"]) == pytest.approx((1.10, 1.12), abs=1e-4)
    assert (falling["vth_low_v"], falling["vth_high_v"]) == pytest.approx((1.12, 1.10), abs=1e-4)


def test_supply_needs_both_runs_to_fire(tmp_path):
    supply_runs(tmp_path, 1.1, 1.1)
    synthetic.write(tmp_path / "supply_high.txt", synthetic.silent(vdd=1.98, stop=10e-6), SUPPLY)
    with pytest.raises(measure.MeasureError, match="supply_high.txt: 0 cycles"):
        measure.supply_report(tmp_path)


def test_supply_needs_two_supplies(tmp_path):
    supply_runs(tmp_path, 1.1, 1.1, vdd_high=1.62)
    with pytest.raises(measure.MeasureError, match="less than 0.1 V"):
        measure.supply_report(tmp_path)


def test_supply_missing_file_fails(tmp_path):
    supply_runs(tmp_path, 1.1, 1.1)
    (tmp_path / "supply_low.txt").unlink()
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.supply_report(tmp_path)


def test_supply_garbled_file_fails(tmp_path):
    supply_runs(tmp_path, 1.1, 1.1)
    path = tmp_path / "supply_high.txt"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.supply_report(tmp_path)


def test_supply_command_prints_the_figure(tmp_path, capsys):
    supply_runs(tmp_path, 1.1, 1.1036)
    assert measure.main(["supply", str(tmp_path)]) == 0
    assert "dvth_dvdd_mv_per_v = 10" in capsys.readouterr().out


# RIPPLE

@pytest.mark.parametrize("active_period, shift", [(0.77e-6, 10.0), (0.63e-6, 10.0), (0.7e-6 * 1.099, 9.9),
                                                  (0.7e-6 * 1.101, 10.1)])
def test_ripple_shift_lengthening_and_shortening(tmp_path, active_period, shift):
    ripple_runs(tmp_path, 0.7e-6, active_period)
    figures = measure.ripple_report(tmp_path)
    assert figures["interval_shift_pct"] == pytest.approx(shift, abs=0.05)
    assert figures["interval_quiet_us"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("amplitude", [0.099, 0.101])
def test_ripple_applied_either_side_of_100_mv(tmp_path, amplitude):
    ripple_runs(tmp_path, 0.7e-6, 0.7e-6, amplitude=amplitude)
    figures = measure.ripple_report(tmp_path)
    assert figures["applied_mv"] == pytest.approx(amplitude * 1e3, abs=0.01)
    assert figures["square_mv"] == pytest.approx(amplitude * 1e3, abs=0.01)


def test_ripple_overshoot_counts_in_the_peak_to_peak_only(tmp_path):
    ripple_runs(tmp_path, 0.7e-6, 0.7e-6, amplitude=0.1, spike=0.03)
    figures = measure.ripple_report(tmp_path)
    assert figures["applied_mv"] == pytest.approx(130.0, abs=0.01)
    assert figures["square_mv"] == pytest.approx(100.0, abs=0.5)


def test_ripple_silent_run_fails(tmp_path):
    ripple_runs(tmp_path, 0.7e-6, 0.7e-6)
    synthetic.write(tmp_path / "ripple_active.txt", synthetic.silent(stop=10e-6), RIPPLE)
    with pytest.raises(measure.MeasureError, match="ripple_active.txt: 0 spikes"):
        measure.ripple_report(tmp_path)


def test_ripple_missing_file_fails(tmp_path):
    ripple_runs(tmp_path, 0.7e-6, 0.7e-6)
    (tmp_path / "ripple_quiet.txt").unlink()
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.ripple_report(tmp_path)


def test_ripple_truncated_file_fails(tmp_path):
    ripple_runs(tmp_path, 0.7e-6, 0.7e-6)
    path = tmp_path / "ripple_active.txt"
    lines = path.read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.ripple_report(tmp_path)


def test_ripple_command_fails_without_files(tmp_path, capsys):
    assert measure.main(["ripple", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err
