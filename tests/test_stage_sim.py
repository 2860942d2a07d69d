from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from nonfire import ROOT, corners, measure, render, sizes as sizes_module, spice
from nonfire.lif import benches, crossings, fullgrid, silicon_rs, stage

SIZES = sizes_module.load(ROOT / "designs" / "candidates" / "lif-reset.sizes.toml")
CORNERS = corners.load("lif")
INPUT = 100e-9              # the spike bench's DC input


@pytest.fixture(scope="module")
def reset_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reset_tt")
    cell = render.render_cell(SIZES, folder / "cell")
    deck = benches.spike_deck(SIZES, CORNERS["tt"], folder, cell, reset_probe=True)
    # ngspice's own integral of the supply power, 1 V per pJ on a 1 pF capacitor
    text = deck.read_text()
    text = text.replace("Cload out 0 20f", "Cload out 0 20f\nBpower 0 energy I = -i(Vdd) * v(vdd)\n"
                        "Cpower energy 0 1p\nRpower energy 0 1e15\n.ic v(energy)=0", 1)
    text = text.replace("save v(vmem)", "save v(energy) v(vmem)", 1)
    text = text.replace("wrdata spike_op.txt", "wrdata energy.txt v(energy) v(out)\nwrdata spike_op.txt", 1)
    deck.write_text(text)
    spice.ngspice(deck, folder)
    return folder, measure.spike_report(folder)


def test_reset_fires_and_stays_inside_the_rails(reset_tt):
    folder, figures = reset_tt
    timing = stage.reset_timing(folder, SIZES["mirror"]["k"])
    assert figures["cycles"] >= 3
    assert timing["reset_cycles"] >= 3
    assert timing["rail_excess_v"] <= stage.RAIL_LIMIT
    stage.check_rails(timing["rail_excess_v"])
    assert -100 <= timing["reset_delay_min_ns"] <= timing["reset_delay_max_ns"] <= 100


def test_m3_carries_the_input_at_vrest(reset_tt):
    # at VREST vmem stops falling, so M3 carries about the DC input
    folder, _ = reset_tt
    timing = stage.reset_timing(folder, SIZES["mirror"]["k"])
    assert timing["m3_at_latest_rest_na"] == pytest.approx(INPUT * 1e9, rel=0.3)


def test_energy_against_ngspice_integral(reset_tt):
    folder, figures = reset_tt
    table = measure.read_table(folder / "energy.txt", ("time", "v(energy)", "v(out)"))
    rises = [rise for rise, _ in measure.pulses(table["time"], table["v(out)"], 1.8,
                                                table["time"][-1] - measure.WINDOW)]
    assert len(rises) >= 2
    stored = np.interp(rises, table["time"], table["v(energy)"])
    assert (stored[-1] - stored[0]) / (len(rises) - 1) == pytest.approx(figures["energy_pj"], rel=0.05)


# THE OPERATING POINT UNDER SIGN-OFF'S OPTIONS
# At ff, 85 C, 1.8 V, high sheet with the silicon's rS, the reset-k3t deck started from a point with vmem at 18.9 V
# under method=gear alone (runs runs/2026-12-27-lif-stage and runs/2026-12-27-lif-options); sign-off's options find
# the circuit's point there. At ff, 85 C, 1.8 V, low sheet, nominal cap with the kit's rS, sign-off's options
# themselves report a point with ng at -1.414 V (run runs/2026-12-27-lif-options), which the deck's start check
# solves again by source stepping.
HINT_SIZES = sizes_module.load(ROOT / "designs" / "candidates" / "lif-reset-k3t.sizes.toml")
START_CHECK = "start_check:"


def without_start_check(deck):
    """The deck with its start check cut out: the lines from `* START CHECK` to the `end` of its `if`."""
    lines = deck.read_text().splitlines(keepends=True)
    first = lines.index("* START CHECK\n")
    last = lines.index("end\n", first)
    deck.write_text("".join(lines[:first] + lines[last + 1:]))


@pytest.fixture(scope="module")
def options_cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("options")
    high = crossings.case("ff", 85, 1.8, "high", None)
    low = crossings.case("ff", 85, 1.8, "low", None)
    cell = render.render_cell(HINT_SIZES, folder / "cell")

    def unchecked():
        run = spice.fresh(folder / "unchecked")
        deck = benches.spike_deck(HINT_SIZES, low, run, cell, reset_probe=True)
        without_start_check(deck)
        spice.ngspice(deck, run)
        return run

    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(fullgrid.run_spike, HINT_SIZES, high, folder / "high", cell, "silicon"),
                pool.submit(fullgrid.run_spike, HINT_SIZES, low, folder / "low", cell, "kit"),
                pool.submit(unchecked)]
        return folder, [job.result() for job in jobs]


def test_signoff_options_fire_where_the_nodeset_alone_started_beyond_the_rails(options_cell):
    folder, (figures, _, _) = options_cell
    assert figures["cycles"] >= 3 and figures["swing_v"] >= 0.18
    assert figures["rail_excess_v"] < stage.RAIL_LIMIT
    assert START_CHECK not in (folder / "high" / "ngspice.log").read_text()


def test_the_start_check_solves_a_false_point_of_signoff_options_again(options_cell):
    folder, (_, figures, _) = options_cell
    assert START_CHECK in (folder / "low" / "ngspice.log").read_text()
    assert figures["cycles"] >= 3 and figures["swing_v"] >= 0.18
    assert figures["rail_excess_v"] < stage.RAIL_LIMIT


def test_without_the_start_check_the_same_deck_decides_nothing(options_cell):
    _, (_, _, unchecked) = options_cell
    table = measure.read_table(unchecked / "spike_op.txt", measure.SPIKE_FILE_COLUMNS)
    assert table["v(xdut.ng)"][0] < -1
    with pytest.raises(measure.MeasureError, match=r"undecided: the run starts with v\(xdut\.ng\) at"):
        measure.spike_report(unchecked)


# THE START CHECK'S LIMIT
# A deck of two sources whose levels stand 10 mV inside or outside the limit on each side of the rails.
CHECK_DECK = """* start check at the limit
{% from "benches/start.j2" import start_check -%}
Vdd vdd 0 1.8
Va a 0 {{ a }}
Vb b 0 {{ b }}
Ra a 0 1k
Rb b 0 1k
.control
{{ start_check(nodes) }}
op
.endc
.end
"""


def check_fires(folder, a, b, nodes=("a", "b")):
    deck = spice.fresh(folder) / "check.sp"
    deck.write_text(render.environment().from_string(CHECK_DECK).render(a=a, b=b, nodes=list(nodes)))
    return START_CHECK in spice.ngspice(deck, deck.parent)


@pytest.mark.parametrize("a, b, fires", [
    (1.8 + 0.29, 0.9, False), (1.8 + 0.31, 0.9, True), (-0.29, 0.9, False), (-0.31, 0.9, True),
    (0.9, 1.8 + 0.29, False), (0.9, 1.8 + 0.31, True), (0.9, -0.29, False), (0.9, -0.31, True),
])
def test_start_check_at_the_limit_on_each_side(tmp_path, a, b, fires):
    assert measure.RAIL_LIMIT == 0.3
    assert check_fires(tmp_path, a, b) is fires


def test_start_check_of_a_node_the_deck_lacks_fails(tmp_path):
    with pytest.raises(RuntimeError):
        check_fires(tmp_path, 0.9, 0.9, nodes=("a", "nosuch"))


def test_start_up_hint_only_in_a_reset_stage_deck():
    thyristor = benches.signoff_decks(sizes_module.load(ROOT / "designs" / "lif.sizes.toml"))["spike"]
    assert ".nodeset" not in thyristor  # the committed deck equals it: test_render.test_committed_views_are_current
    deck = benches.signoff_decks(HINT_SIZES)["spike"]
    lines = deck.splitlines()
    assert lines.count(".nodeset v(vmem)=1.1 v(xdut.ng)=0.5") == 1
    assert lines.index(".nodeset v(vmem)=1.1 v(xdut.ng)=0.5") > lines.index("Xdut vmem out ibias vdd 0 lif")


def test_start_check_only_in_a_reset_stage_deck_and_before_its_first_transient():
    thyristor = benches.signoff_decks(sizes_module.load(ROOT / "designs" / "lif.sizes.toml"))["spike"]
    assert "* START CHECK" not in thyristor and "\nop\n" not in thyristor
    lines = benches.signoff_decks(HINT_SIZES)["spike"].splitlines()
    assert lines.count("* START CHECK") == 1 and lines.count("option gminsteps=0") == 1
    assert lines.index("let start_nodes = v(vmem) + v(xdut.ng)") < lines.index("option gminsteps=0")
    assert lines.index("option gminsteps=0") < lines.index("tran 2n 15u")
    quiet = {name: render.render("benches/quiet.sp.j2", corner=CORNERS["tt"], header="models.spice", cell="lif.spice",
                                 input="0", input_na="0", kick="", kick_start="1n", kick_width="1n", stop="10u",
                                 **sizes)
             for name, sizes in (("thyristor", sizes_module.load(ROOT / "designs" / "lif.sizes.toml")),
                                 ("reset", HINT_SIZES))}
    assert "* START CHECK" not in quiet["thyristor"]
    assert quiet["reset"].splitlines().count("* START CHECK") == 1
