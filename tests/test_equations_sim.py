import copy
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from nonfire import ROOT, corners, measure, render, spice
from nonfire.lif import benches, devices, equations, ndr

SIZES = render.sizes_for("lif")
CORNERS = corners.load("lif")
POINTS = ndr.parse_range("0.15:0.35:0.01")
ABOVE = ndr.parse_range("0.30:0.50:0.05")


def half_bound_spike(found, folder):
    """The spike bench at tt with M4 and M5 at the minimum width and half the bound's length."""
    prediction = equations.predict(found, SIZES)
    folder.mkdir(parents=True, exist_ok=True)
    sizes = copy.deepcopy(SIZES)
    sizes["m4"] = {"w": prediction["m4_bound_w_um"], "l": round(prediction["m4_bound_l_um"] / 2 / 0.005) * 0.005}
    cell = folder / "lif_half_bound.spice"
    cell.write_text(render.cell_netlist(sizes))
    return sizes["m4"], benches.run_spike(sizes, CORNERS["tt"], folder / "spike", cell=cell)


@pytest.fixture(scope="module")
def runs(tmp_path_factory, shared):
    """Every slow run of this module, one ngspice process per core this process may use.

    The device deck and the onset at tt are the session's (conftest), made by the first module that asks; the runs
    that read the device deck at tt come last, so that the deck is done or under way by the time they start."""
    folder = tmp_path_factory.mktemp("equations")

    def at_tt(name):
        return lambda: shared.get(name)

    def ndr_at_tt(points, name, with_m1):
        return lambda: ndr.characterise(SIZES, CORNERS["tt"], points, folder / name, with_m1,
                                        devices=shared.get("devices_tt"))

    jobs = {
        "devices_tt": at_tt("devices_tt"),
        "onset_tt": at_tt("onset_tt"),
        "devices_ss_cold": lambda: devices.run(SIZES, CORNERS["ss_cold"], folder / "devices_ss_cold"),
        "devices_ff_hot": lambda: devices.run(SIZES, CORNERS["ff_hot"], folder / "devices_ff_hot"),
        "spike_ff_hot": lambda: benches.run_spike(SIZES, CORNERS["ff_hot"], folder / "spike_ff_hot", None, False),
        "rheobase_tt": lambda: benches.run_threshold(SIZES, CORNERS["tt"], folder / "rheobase_tt", "rest"),
        "rheobase_ss_cold": lambda: benches.run_threshold(SIZES, CORNERS["ss_cold"], folder / "rheobase_ss_cold",
                                                          "rest"),
        "ndr_with_m1": ndr_at_tt(POINTS, "ndr_with_m1", True),
        "ndr_without_m1": ndr_at_tt(POINTS, "ndr_without_m1", False),
        "ndr_above": ndr_at_tt(ABOVE, "ndr_above", True),
        "half_bound": lambda: half_bound_spike(shared.get("devices_tt"), folder / "half_bound"),
    }
    with ThreadPoolExecutor(max_workers=spice.cores()) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def prediction(runs, corner):
    return equations.predict(runs[f"devices_{corner}"], SIZES)


# FIRING STAGE
@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_fold_current_against_the_stage_sweep(runs, corner):
    swept = equations.simulated(runs[f"devices_{corner}"])
    assert prediction(runs, corner)["fold_na"] == pytest.approx(swept["fold_na"], rel=0.20)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_switching_condition_gives_the_fold_vmem(runs, corner):
    swept = equations.simulated(runs[f"devices_{corner}"])
    assert prediction(runs, corner)["fold_vmem_v"] == pytest.approx(swept["fold_vmem_v"], abs=0.010)


FROM_REST_MISS = pytest.mark.xfail(strict=True, reason="listed miss (tests/misses.md): with the searched sizes "
                                   "the bisection from vmem = 0 needs 21 percent (tt) and 27 percent (ss_cold) more "
                                   "than the rheobase at the fold")


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=FROM_REST_MISS),
                                    pytest.param("ss_cold", marks=FROM_REST_MISS)])
def test_rheobase_against_bisection_from_rest(runs, corner):
    (low, high), rs_ohm = runs[f"rheobase_{corner}"]
    assert rs_ohm == pytest.approx(runs[f"devices_{corner}"].rs_ohm, rel=1e-6)
    assert high - low < 2e-9
    assert prediction(runs, corner)["rheobase_na"] * 1e-9 == pytest.approx((low + high) / 2, rel=0.20)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_rheobase_against_the_fold_of_the_stage_sweep(runs, corner):
    swept = equations.simulated(runs[f"devices_{corner}"])
    assert prediction(runs, corner)["rheobase_na"] == pytest.approx(swept["rheobase_dc_na"], rel=0.05)


def test_onset_against_bisection_from_the_operating_point(runs):
    (low, high), _ = runs["onset_tt"]
    assert prediction(runs, "tt")["onset_na"] * 1e-9 == pytest.approx((low + high) / 2, rel=0.20)
    # the onset lies above the rheobase, in the equation as in the runs
    assert prediction(runs, "tt")["onset_na"] > prediction(runs, "tt")["rheobase_na"]


def test_holding_current_against_the_valley_of_the_stage_sweep(runs):
    # M4 leaves saturation at the valley, so the hand form (M4 at 0.6 V drain) reads about 20 percent low
    swept = equations.simulated(runs["devices_tt"])
    assert prediction(runs, "tt")["hold_na"] == pytest.approx(swept["hold_dc_na"], rel=0.25)


def test_m5_current_at_the_fold_against_the_stage_sweep(runs):
    swept = equations.simulated(runs["devices_tt"])
    assert prediction(runs, "tt")["m5_fold_na"] == pytest.approx(swept["fold_m5_na"], rel=0.20)


@pytest.mark.xfail(strict=True, reason="listed miss (tests/misses.md): at half the bound's length M4 already "
                   "leaves the neuron silent at 100 nA; the bound is not conservative")
def test_m4_bound_half_length_still_fires(runs):
    _, figures = runs["half_bound"]
    assert figures["cycles"] >= 3


def test_m4_bound_is_on_the_minimum_width(runs):
    size, _ = runs["half_bound"]
    assert size["w"] == equations.W_MIN


# SPIKE INTERVAL AND FIRST STAGE
@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_interval_against_the_spike_bench(runs, tt_run, corner):
    # ramp, discharge and hold; at ff_hot 100 nA lies near the holding current, so the hold is long
    figures = tt_run[1] if corner == "tt" else runs[f"spike_{corner}"]
    hand, terms = equations.interval_value(runs[f"devices_{corner}"], 100e-9, figures["vth_v"], figures["vrest_v"])
    assert hand * 1e6 == pytest.approx(figures["interval_us"], rel=0.25)
    assert all(term > 0.1 * hand for term in terms.values())
    assert sum(terms.values()) == pytest.approx(hand)


def test_membrane_capacitance_against_the_spike_ramp(runs, tt_run):
    # on the way up at 0.85 V the input less the stage's leak charges the membrane
    folder, _ = tt_run
    table = measure.read_table(folder / "spike_op.txt", measure.SPIKE_COLUMNS)
    slope = np.gradient(table["v(vmem)"], table["time"])
    near = (np.abs(table["v(vmem)"] - 0.85) < 0.01) & (slope > 0)
    assert near.sum() > 20
    found = runs["devices_tt"]
    leak = found.stage.leak_against_vmem().current_at(0.85)
    assert found.c_vmem == pytest.approx((100e-9 - leak) / np.median(slope[near]), rel=0.15)


def test_ng_capacitance_against_the_hold(runs, tt_run):
    # the output stays high while ng falls back through rS, about one rS C_ng
    folder, _ = tt_run
    table = measure.read_table(folder / "spike_op.txt", measure.SPIKE_COLUMNS)
    widths = [fall - rise for rise, fall in measure.pulses(table["time"], table["v(out)"], 1.8,
                                                           table["time"][-1] - measure.WINDOW)]
    found = runs["devices_tt"]
    assert found.rs_ohm * found.c_ng == pytest.approx(float(np.mean(widths)), rel=0.30)


def test_crowbar_energy_against_the_spike_bench(runs, tt_run):
    # the current that passes through both devices of the first stage at once
    folder, figures = tt_run
    columns = ("time", "@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[id]", "@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]",
               "v(out)")
    table = measure.read_table(folder / "direct.txt", columns)
    through = np.minimum(np.abs(table[columns[1]]), np.abs(table[columns[2]]))
    rises = [rise for rise, _ in measure.pulses(table["time"], table["v(out)"], 1.8,
                                                table["time"][-1] - measure.WINDOW)]
    assert len(rises) >= 2
    simulated = measure.integrate(table["time"], through, rises[0], rises[-1]) * 1.8 / (len(rises) - 1)
    assert prediction(runs, "tt")["crowbar_fj"] * 1e-15 == pytest.approx(simulated, rel=0.30)


# NDR CHECK
def test_switching_vmem_falls_as_vs_rises(runs):
    assert ndr.falls_with_vs(runs["ndr_with_m1"]["rows"])


def test_m1_makes_the_stage_switch(runs):
    with_m1 = sum(row["verdict"] == "switches" for row in runs["ndr_with_m1"]["rows"])
    without = sum(row["verdict"] == "switches" for row in runs["ndr_without_m1"]["rows"])
    assert with_m1 >= 0.75 * len(POINTS)
    assert without <= with_m1 / 4


def test_row_does_not_hang_on_the_ramp_rate(runs, tmp_path, monkeypatch):
    # the same row on a ramp ten times slower: the stage follows its branch quasi-statically
    monkeypatch.setattr(ndr, "RAMP_S", 10 * ndr.RAMP_S)
    _, ((up, down),) = ndr.run_sweeps(SIZES, CORNERS["tt"], [0.25], tmp_path)
    slow = ndr.classify(up, down, 0.25)
    (fast,) = [row for row in runs["ndr_with_m1"]["rows"] if row["vs"] == 0.25]
    assert slow["verdict"] == fast["verdict"] == "switches"
    assert slow["switch_v"] == pytest.approx(fast["switch_v"], abs=0.0101)
    assert slow["return_v"] == pytest.approx(fast["return_v"], abs=0.0101)


def test_switching_vmem_against_the_switching_condition(runs):
    for row in runs["ndr_with_m1"]["rows"]:
        assert row["switch_v"] == pytest.approx(row["predicted_v"], abs=0.010)


def test_critical_vs_splits_the_verdicts(runs):
    critical = runs["ndr_above"]["prediction"]["critical_vs_v"]
    verdicts = {row["vs"]: row["verdict"] for row in runs["ndr_above"]["rows"]}
    assert any(vs < critical for vs in verdicts) and any(vs > critical for vs in verdicts)
    for vs, verdict in verdicts.items():
        assert verdict == ("switches" if vs < critical else "no off state"), (vs, verdict)


# COMMAND
def test_ndr_command_prints_the_table_and_draws_the_curves(tmp_path):
    result = subprocess.run([sys.executable, "-m", "nonfire.cli", "ndr", "--block", "lif", "--vs", "0.2:0.3:0.1",
                             "--out", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("| switches |") == 2
    assert (tmp_path / "lif-ndr-tt.png").stat().st_size > 10000
    assert [path.name for path in tmp_path.iterdir()] == ["lif-ndr-tt.png"]


def test_failed_simulation_exits_and_leaves_nothing(tmp_path):
    # no nfet_01v8 model bin reaches L = 30 um, so ngspice stops
    sizes = (ROOT / "tests" / "cases" / "seed.sizes.toml").read_text().replace("[m4]                # thyristor nfet; M5 is drawn identical\nw = 2.0\nl = 0.5",
                                                                     "[m4]\nw = 2.0\nl = 30.0")
    assert "l = 30.0" in sizes
    path = tmp_path / "unbinned.sizes.toml"
    path.write_text(sizes)
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "nonfire.cli", "ndr", "--block", "lif", "--vs", "0.2",
                             "--sizes", str(path), "--out", str(out)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "failed" in result.stderr
    assert not any(out.iterdir())
