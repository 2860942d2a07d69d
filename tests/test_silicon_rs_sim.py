import pytest

from nonfire import ROOT
from nonfire.lif import benches, silicon_rs
from tests.conftest import CORNERS, SIZES


@pytest.fixture(scope="module")
def hot_low_sheet(tmp_path_factory):
    """The bench at fs_hot (85 C, low sheet) on the schematic, and the kit's rS there and at tt from rs.sp.j2."""
    folder = tmp_path_factory.mktemp("silicon_fs_hot")
    figures = silicon_rs.run(SIZES, CORNERS["fs_hot"], folder / "bench", ROOT / "cells" / "lif.spice")
    kit = benches.resistance(SIZES, CORNERS["fs_hot"], folder / "rs_fs_hot")
    nominal = benches.resistance(SIZES, CORNERS["tt"], folder / "rs_tt")
    return figures, kit, nominal


def test_printed_rs_is_the_factor_times_the_kit_rs(hot_low_sheet):
    # rs.sp.j2 is a second deck, drawn from the sizes rather than from the netlist's lines
    figures, kit, _ = hot_low_sheet
    assert figures["rs_kit_ohm"] == pytest.approx(kit, rel=0.005)
    assert figures["rs_ohm"] == pytest.approx(figures["rs_factor"] * kit, rel=0.01)
    assert figures["rs_factor"] == pytest.approx(0.87052, rel=1e-5)


def test_hot_low_sheet_is_0_740_of_nominal(hot_low_sheet):
    # the case that ngspice alone misses (tests/misses.md): 0.85 x 0.87052 of the nominal sheet at 25 C;
    # ngspice's nominal rS does not move between 25 and 27 C
    figures, _, nominal = hot_low_sheet
    assert figures["rs_ohm"] / nominal == pytest.approx(0.740, abs=0.004)
