import subprocess
import sys

import pytest

from nonfire import ROOT, corners
from nonfire.lif import candidate, crossings, stage

ROWS = crossings.limits()
TT = corners.load("lif")["tt"]


# MISMATCH IN THE MODEL HEADER
def test_header_without_seed_draws_no_mismatch():
    text = corners.header(TT, "/kit")
    assert ".param MC_MM_SWITCH=0 " in text and ".option seed" not in text


def test_header_with_seed_draws_mismatch_with_it():
    text = corners.header(dict(TT, mismatch_seed=7), "/kit")
    assert ".param MC_MM_SWITCH=1 " in text and text.rstrip().endswith(".option seed=7")
    assert text.index("MC_MM_SWITCH=1") < text.index("models_fet.spice")


@pytest.mark.parametrize("seed", [0, -1, 1.5, "3", True])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError, match="mismatch seed"):
        corners.header(dict(TT, mismatch_seed=seed), "/kit")


# CELLS
def test_binding_cells():
    names = [one["name"] for one in candidate.binding_cells()]
    assert names[:4] == ["tt", "ss_cold", "ff_hot", "fs_hot"]
    assert "sf_85C_1.98V_rhigh_chigh" in names and "fs_85C_1.62V_rlow_chigh" in names
    assert len(set(names)) == len(names) == 8


# MISMATCH TABLE
def sample(cycles, swing, energy):
    return {"cycles": cycles, "swing_v": swing, "energy_pj": energy, "out_peak_ratio": 1.0}


@pytest.mark.parametrize("order", [0, 1])
def test_mismatch_picks_the_worst_in_both_orders(order):
    good, bad = sample(5, 0.25, 0.3), sample(2, 0.16, 0.9)
    pair = (good, bad) if order == 0 else (bad, good)
    results = {(name, seed): pair[seed - 1] for name in candidate.MISMATCH_CORNERS for seed in (1, 2)}
    text = candidate.mismatch_table(2, results, ROWS)
    assert "| ff_hot | 2 | 1 | 2 | 0.16 | 0.9 | 1 | 0 |" in text


def test_failed_sample_is_counted_as_failed():
    results = {(name, seed): sample(4, 0.2, 0.4) for name in candidate.MISMATCH_CORNERS for seed in (1, 2)}
    results[("ss_cold", 2)] = {"error": "ngspice exited 1"}
    text = candidate.mismatch_table(2, results, ROWS)
    assert "| ss_cold | 2 | 1 | 4 | 0.2 | 0.4 | 0 | 1 |" in text


# ROWS OF THE CELL TABLE
def test_cell_row_with_a_failed_window_and_a_forced_spike():
    one = candidate.binding_cells()[0]
    found = {"spike": {"cycles": 4, "swing_v": 0.2, "energy_pj": 0.4, "out_peak_ratio": 1.0, "interval_us": 1.0,
                       "first_spike_us": 2.0},
             "window": {"error": "onset is not inside 20 to 200 nA"},
             "zero": {"spikes": 0}, "zero_forced": {"spikes": 1, "forced": 1},
             "half": {"error": "no onset, so no half of it"}, "half_forced": {"error": "no onset, so no half of it"}}
    shown = candidate.cell_row(one, "kit", found)
    assert shown[8] == "onset is not inside 20 to 200 nA"
    assert shown[9:13] == ["0", "1 (forced 1)", "failed: no onset, so no half of it", "failed: no onset, so no half of it"]
    assert shown[-4:] == ["-", "-", "-", "-"]


# THE COMMAND
@pytest.mark.parametrize("options, said", [(["--samples", "0"], "--samples 0 must be at least 1"),
                                           (["--workers", "0"], "must be at least 1"),
                                           (["--sizes", "missing.toml"], "sizes file not found")])
def test_bad_option_exits_2_and_writes_nothing(tmp_path, options, said):
    workdir = tmp_path / "work"
    command = [sys.executable, "-m", "nonfire.cli", "candidate", "lif", "--workdir", str(workdir)]
    if "--sizes" not in options:
        command += ["--sizes", str(ROOT / "designs" / "lif.sizes.toml")]
    result = subprocess.run(command + options, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2 and said in result.stderr and len(result.stderr.strip().splitlines()) == 1
    assert not workdir.exists()


def test_cell_row_of_a_reset_stage_that_could_not_be_timed():
    one = candidate.binding_cells()[2]
    quiet = {"spikes": 0, "forced": 1}
    found = {"spike": {"cycles": 1, "swing_v": 0.02, "out_peak_ratio": 1.0, "first_spike_us": 0.2,
                       "reset_timing": "fewer than two spikes, so no reset can be timed", "rail_excess_v": 0.12},
             "window": {"onset": (36.9e-9, 38.3e-9), "hold": (378e-9, 380e-9)},
             "zero": {"spikes": 0}, "zero_forced": quiet, "half": {"spikes": 0}, "half_forced": quiet}
    shown = candidate.cell_row(one, "silicon", found)
    assert shown[8] == "36.9 to 38.3 / 378.0 to 380.0"
    assert shown[-4:] == ["no reset timed: fewer than two spikes, so no reset can be timed", "-", "0.120", "-"]


# A GIVEN NETLIST
def test_given_netlist_with_the_lif_ports(tmp_path):
    netlist = tmp_path / "lif.spice"
    netlist.write_text("* lif, extracted\n.SUBCKT lif vmem out ibias vdd vss\nX0 vmem vss vss res\n.ends\n")
    assert candidate.given_netlist(netlist) == netlist.resolve()


def test_given_netlist_whose_ports_go_on_over_a_plus_line(tmp_path):
    netlist = tmp_path / "lif.spice"
    netlist.write_text(".subckt lif vmem out\n+ ibias vdd\n* the last port\n+ vss\nX0 vmem vss vss res\n.ends\n")
    assert candidate.given_netlist(netlist) == netlist.resolve()


@pytest.mark.parametrize("text, said", [
    (None, "not found"),
    ("* nothing here\n", "holds no .subckt lif"),
    (".subckt lif2 vmem out ibias vdd vss\n.ends\n", "holds no .subckt lif"),
    (".subckt lif vmem out vdd ibias vss\n.ends\n", "has the ports vmem out vdd ibias vss"),
    (".subckt lif vmem out ibias vdd\n.ends\n", "has the ports vmem out ibias vdd,"),
    (".subckt lif vmem out\n+ ibias vdd\nX0 vmem vss vss res\n+ vss\n.ends\n", "has the ports vmem out ibias vdd,"),
    (".subckt lif vmem out ibias\n+ vdd vss extra\n.ends\n", "has the ports vmem out ibias vdd vss extra"),
])
def test_given_netlist_that_cannot_serve_fails(tmp_path, text, said):
    netlist = tmp_path / "lif.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(candidate.CandidateError, match=said):
        candidate.given_netlist(netlist)


EXTRACTED = """.subckt lif vmem out ibias vdd vss
X7 vmem nd nd vmem sky130_fd_pr__pfet_01v8 w=1.63 l=0.52
X8 nd nd vmem vmem sky130_fd_pr__pfet_01v8 w=1.63 l=0.52
X9 nd nd vmem vmem sky130_fd_pr__pfet_01v8 w=1.63 l=0.52
.ends
"""


def test_an_extraction_gets_one_m3_unit_named_for_the_probe(tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(EXTRACTED)
    written = stage.probed_netlist(netlist, tmp_path / "cell")
    lines = written.read_text().splitlines()
    assert written == tmp_path / "cell" / "lif.spice"
    assert lines[0].startswith("* ") and "X8 named XM3_1" in lines[0]
    # X7 has its drain on vmem, so the probe's sign would turn; the first unit the right way round is named
    assert lines[2:5] == ["X7 vmem nd nd vmem sky130_fd_pr__pfet_01v8 w=1.63 l=0.52",
                          "XM3_1 nd nd vmem vmem sky130_fd_pr__pfet_01v8 w=1.63 l=0.52",
                          "X9 nd nd vmem vmem sky130_fd_pr__pfet_01v8 w=1.63 l=0.52"]


def test_a_netlist_with_the_name_is_copied_unchanged(tmp_path):
    netlist = tmp_path / "lif.spice"
    netlist.write_text(EXTRACTED.replace("X9", "XM3_1"))
    written = stage.probed_netlist(netlist, tmp_path / "cell")
    assert written.read_text() == EXTRACTED.replace("X9", "XM3_1")


def test_a_netlist_with_no_m3_unit_fails(tmp_path):
    netlist = tmp_path / "lif.spice"
    netlist.write_text(EXTRACTED.replace("X8 nd nd", "X8 nd nx").replace("X9 nd nd", "X9 nd nx"))
    with pytest.raises(stage.NetlistError, match="no pfet nd nd vmem vmem"):
        stage.probed_netlist(netlist, tmp_path / "cell")
    assert not (tmp_path / "cell").exists()


@pytest.mark.parametrize("text, said", [(None, "not found"),
                                        (EXTRACTED.replace(" nd nd ", " nd nx "), "no pfet nd nd vmem vmem")])
def test_netlist_that_cannot_serve_exits_2_and_writes_nothing(tmp_path, text, said):
    workdir, netlist = tmp_path / "work", tmp_path / "extracted.spice"
    if text is not None:
        netlist.write_text(text)
    command = [sys.executable, "-m", "nonfire.cli", "candidate", "lif", "--workdir", str(workdir),
               "--sizes", str(ROOT / "designs" / "candidates" / "lif-reset-i2.sizes.toml"),
               "--netlist", str(netlist)]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2 and said in result.stderr and len(result.stderr.strip().splitlines()) == 1
    assert not workdir.exists()
