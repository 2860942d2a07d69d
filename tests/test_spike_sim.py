import numpy as np
import pytest

from nonfire import corners, measure, render, spice
from nonfire.lif import benches, equations

SIZES = render.sizes_for("lif")
CORNERS = corners.load("lif")


def test_tt_fires(tt_run):
    _, figures = tt_run
    assert figures["cycles"] >= 3


def test_interval_against_hand_formula(tt_run, shared):
    # the hand interval is the ramp, the discharge and the hold after VREST, so C1 (VTH - VREST) / I_in
    # alone falls short
    _, figures = tt_run
    found = shared.get("devices_tt")
    hand, terms = equations.interval_value(found, 100e-9, figures["vth_v"], figures["vrest_v"])
    assert figures["interval_us"] * 1e-6 == pytest.approx(hand, rel=0.25)
    plain = SIZES["c1"]["w"] * SIZES["c1"]["l"] * 2e-15 * figures["swing_v"] / 100e-9
    assert terms["ramp"] > plain


def test_replica_current_equals_m5(tt_run):
    # while ndet sits near vdd the real M5 has the replica's bias, so the currents agree
    folder, figures = tt_run
    name = "@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id]"
    table = measure.read_table(folder / "direct.txt", ("time", name, "i(vm5)", "v(xdut.ndet)"))
    direct, replica = table[name], table["i(vm5)"]
    near_vdd = table["v(xdut.ndet)"] > 1.75
    assert near_vdd.sum() > 1000
    assert direct[near_vdd].max() > 100e-9
    error = abs(replica[near_vdd] - direct[near_vdd])
    assert error.max() < 0.05 * direct[near_vdd].max()
    assert figures["im5_discharge_peak_na"] > 2.5 * 200 > figures["im5_before_fold_na"] * 2.5


def test_energy_against_ngspice_integral(tt_run):
    # 0.337 against 0.350 pJ in the kit's compatibility mode (run runs/2026-12-26-lif-startup); 4.8 percent apart
    # in ngspice's default mode, when it was a listed miss
    folder, figures = tt_run
    table = measure.read_table(folder / "direct.txt", ("time", "v(energy)", "v(out)"))
    rises = [rise for rise, _ in measure.pulses(table["time"], table["v(out)"], 1.8,
                                                table["time"][-1] - measure.WINDOW)]
    stored = np.interp(rises, table["time"], table["v(energy)"])
    assert len(rises) >= 2
    assert (stored[-1] - stored[0]) / (len(rises) - 1) == pytest.approx(figures["energy_pj"], rel=0.05)


def rs_hand_ohm(sizes):
    # the kit's xhigh_po body and head terms at w = 0.35, nominal sheet, no corner shift
    w = 0.35
    weff = w - 0.056 - 0.0672 * (0.69 - w)
    body = 2000.0 * (sizes["rs"]["l"] - 0.0592) / weff
    head = 188.2 / (weff + 1.41)
    return sizes["rs"]["segments"] * (body + 2 * head)


def test_rs_against_hand_calculation(tmp_path):
    ohm = benches.resistance(SIZES, CORNERS["tt"], tmp_path)
    assert ohm == pytest.approx(rs_hand_ohm(SIZES), rel=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss (tests/misses.md): ngspice drops the tc1 of the "
                   "kit's bias-dependent xhigh_po body, so the hot low sheet gives 0.85 of nominal, not 0.74")
def test_rs_hot_low_sheet(tmp_path):
    nominal = benches.resistance(SIZES, CORNERS["tt"], tmp_path / "tt")
    hot_low = benches.resistance(SIZES, CORNERS["fs_hot"], tmp_path / "fs_hot")
    assert hot_low / nominal == pytest.approx(0.74, abs=0.03)


def test_rs_sheets_move_the_right_way(tmp_path):
    low = benches.resistance(SIZES, CORNERS["ss_cold"], tmp_path / "low")
    high = benches.resistance(SIZES, CORNERS["ff_cold"], tmp_path / "high")
    assert low / rs_hand_ohm(SIZES) == pytest.approx(1700 / 2000, rel=0.02)
    assert high / rs_hand_ohm(SIZES) == pytest.approx(2300 / 2000, rel=0.02)


def test_failed_simulation_is_an_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nXnone a b nosuchsubckt\n.control\nop\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        spice.ngspice(deck, tmp_path)

