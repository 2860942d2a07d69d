import pytest

from nonfire import ROOT, cli, spec as spec_module
from nonfire.lif import grid, search

SPEC = spec_module.load(ROOT / "specs" / "lif.toml")


def test_cells_of_the_full_grid():
    found = grid.cells(list(search.PROCESSES), [85, 27, -40], SPEC.supplies, SPEC.sheets)
    # five processes: three sheets at -40 and 85 C, the nominal one at 27 C, three supplies each
    assert len(found) == 5 * (3 + 1 + 3) * 3 == 105
    assert ("ss", 27, 1.62, "low") not in found and ("ss", -40, 1.62, "low") in found
    assert len(grid.decks(found)) == 35


def results_for(cell, onset, hold, swing):
    process, temp, vdd, sheet = cell
    spike = {"rs_mohm": 10.0, "i2_na": 200.0, "cycles": 4, "swing_v": swing, "vrest_v": 0.7, "energy_pj": 0.4,
             "out_peak_ratio": 1.0, "im5_before_fold_na": 20.0, "im5_discharge_peak_na": 20000.0,
             "interval_us": 1.0}
    return {search.Point("spike", process, temp, vdd, sheet, 1.0, 1.0, 1.0): spike,
            search.Point("onset", process, temp, vdd, sheet, 1.0, 1.0, 1.0): {"onset_na": onset},
            search.Point("hold", process, temp, vdd, sheet, 1.0, 1.0, 1.0): {"hold_na": hold}}


def test_table_marks_each_miss():
    met, missed = ("tt", 27, 1.8, "nominal"), ("ss", -40, 1.62, "low")
    results = results_for(met, (60.0, 61.25), (200.0, 205.0), 0.3)
    results.update(results_for(missed, (108.75, 110.0), (100.0, 105.0), 0.17))
    text, misses = grid.table([met, missed], results, SPEC.targets)
    rows = text.splitlines()
    assert "miss" not in rows[2]
    assert "**above 108.8 miss**" in rows[3] and "**below 105 miss**" in rows[3] and "**0.170 miss**" in rows[3]
    assert misses == {"onset": ["ss -40 C 1.62 V low"], "hold": ["ss -40 C 1.62 V low"],
                      "swing": ["ss -40 C 1.62 V low"]}


@pytest.mark.parametrize("option, value, message", [("--corners", "tt,nokit", "unknown process corner 'nokit'"),
                                                    ("--temps", "-40,,85", "garbled temperature")])
def test_bad_list_writes_nothing(tmp_path, capsys, option, value, message):
    out = tmp_path / "sizes.toml"
    code = cli.main(["size", "--spec", str(ROOT / "specs" / "lif.toml"), option, value,
                     "--out", str(out), "--workdir", str(tmp_path / "work")])
    assert code == 2 and not out.exists()
    assert message in capsys.readouterr().err


def test_missing_spec_fails(tmp_path, capsys):
    code = cli.main(["size", "--spec", str(tmp_path / "none.toml"), "--workdir", str(tmp_path / "work")])
    assert code == 2 and "spec file not found" in capsys.readouterr().err
