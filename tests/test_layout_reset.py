import re
import subprocess
import sys

import pytest

from nonfire import ROOT, cli, render
from nonfire.lif import layout

CANDIDATE = ROOT / "designs" / "candidates" / "lif-reset-i2.sizes.toml"
CASES = sorted((ROOT / "tests" / "cases" / "sizes").glob("*.toml"))


def placed(text):
    return [fields for fields in (line.split() for line in text.splitlines())
            if fields and fields[0] == "place"]


def parameter(fields, key):
    return float(fields[fields.index(key, 5) + 1])


def reset_devices(netlist):
    """The devices after the netlist's RESET comment: name without X, model, w, l."""
    parts = netlist.split("\n* RESET\n")
    assert len(parts) == 2, "the netlist has no single RESET section"
    devices = {}
    for line in parts[1].splitlines():
        if line.startswith("XM"):
            fields = line.split()
            sizes = dict(field.split("=") for field in fields[6:])
            devices[fields[0][1:]] = (fields[5], float(sizes["w"]), float(sizes["l"]))
    return devices


def check_reset_leg(sizes):
    devices = reset_devices(render.cell_netlist(sizes))
    assert len(devices) == 6 + sizes["stage"]["charge_units"]
    text = layout.tcl(sizes)
    assert not re.search(r"\b(nan|inf)\b", text)
    rows = placed(text)
    names = [fields[1] for fields in rows]
    for name, (model, w, l) in devices.items():
        assert names.count(name) == 1, name
        fields = rows[names.index(name)]
        assert fields[2] == model, name
        assert (parameter(fields, "w"), parameter(fields, "l"), parameter(fields, "nf")) == (w, l, 1), name


@pytest.mark.parametrize("name", ["lif-reset-i2", "lif-reset-k3", "lif-reset-k3m", "lif-reset-k3h", "lif-reset-k3t"])
def test_candidate_script_names_every_reset_device_once(name):
    sizes = render.sizes_for("lif", ROOT / "designs" / "candidates" / f"{name}.sizes.toml")
    check_reset_leg(sizes)
    check_i2_units_beside_the_first_stage(sizes)


def with_candidate_stage(path):
    sizes = render.sizes_for("lif", path)
    sizes["stage"] = render.sizes_for("lif", CANDIDATE)["stage"]
    return sizes


@pytest.mark.parametrize("path", CASES, ids=lambda path: path.stem)
def test_reset_leg_renders_at_every_bound(path):
    check_reset_leg(with_candidate_stage(path))


def check_charge_units_beside_reset_nfets(sizes):
    rows = {fields[1]: fields for fields in placed(layout.tcl(sizes))}
    units = [f"MC_{index + 1}" for index in range(sizes["stage"]["charge_units"])]
    assert units and set(units) <= set(rows)
    hold_x, hold_y = (float(value) for value in rows["MSH"][3:5])
    row_y = float(rows["MCS"][4])
    # the vdd pfet row just under the deep n-well
    assert 2.0 <= hold_y - row_y <= 8.0, (row_y, hold_y)
    for name in units + ["MCS"]:
        x, y = (float(value) for value in rows[name][3:5])
        assert abs(x - hold_x) <= 4.0, (name, x, hold_x)
        assert abs(y - row_y) <= 1.5, (name, y, row_y)


def test_candidate_charge_units_sit_beside_the_reset_nfets():
    check_charge_units_beside_reset_nfets(render.sizes_for("lif", CANDIDATE))


@pytest.mark.parametrize("path", CASES, ids=lambda path: path.stem)
def test_charge_units_sit_beside_the_reset_nfets_at_every_bound(path):
    check_charge_units_beside_reset_nfets(with_candidate_stage(path))


def check_i2_units_beside_the_first_stage(sizes):
    rows = {fields[1]: fields for fields in placed(layout.tcl(sizes))}
    detector = rows["MDET"]
    assert detector[2] == "sky130_fd_pr__pfet_01v8"
    assert (parameter(detector, "w"), parameter(detector, "l"), parameter(detector, "nf")) == (
        sizes["bias"]["w"], sizes["bias"]["l"], sizes["bias"]["i2_units"] * sizes["stage"]["i2_stack"])
    x, y = (float(value) for value in detector[3:5])
    x1, y1 = (float(value) for value in rows["MP1"][3:5])
    x2 = float(rows["MP2"][3])
    # in the vdd pfet row, between the first and the second buffer stage
    assert x1 < x < x2, (x1, x, x2)
    assert abs(y - y1) <= 1.5, (y, y1)
    assert "MSW" not in rows


def test_i2_unit_in_series_sits_beside_the_first_stage():
    sizes = render.sizes_for("lif", ROOT / "designs" / "candidates" / "lif-reset-k3m.sizes.toml")
    sizes["stage"]["i2_stack"] = 2
    check_i2_units_beside_the_first_stage(sizes)


def test_layout_refuses_i2_units_in_series_beside_a_hysteresis_unit():
    sizes = render.sizes_for("lif", ROOT / "designs" / "candidates" / "lif-reset-k3m.sizes.toml")
    sizes["stage"]["i2_stack"] = 2
    sizes["bias"] = dict(sizes["bias"], hysteresis_units=1)
    with pytest.raises(ValueError, match="in series only beside the first stage"):
        layout.tcl(sizes)


def test_candidate_i2_unit_sits_beside_the_first_stage():
    sizes = render.sizes_for("lif", CANDIDATE)
    assert sizes["bias"]["hysteresis_units"] == 0
    check_i2_units_beside_the_first_stage(sizes)


@pytest.mark.parametrize("path", CASES, ids=lambda path: path.stem)
def test_i2_units_sit_beside_the_first_stage_at_every_bound(path):
    sizes = with_candidate_stage(path)
    sizes["bias"] = dict(sizes["bias"], hysteresis_units=0)
    check_i2_units_beside_the_first_stage(sizes)


def test_i2_units_stay_in_the_bias_row_beside_a_hysteresis_switch():
    sizes = with_candidate_stage(CASES[0])
    assert sizes["bias"]["hysteresis_units"] > 0
    names = {fields[1] for fields in placed(layout.tcl(sizes))}
    assert "MSW" in names
    assert "MDET" not in names


def test_signed_off_script_has_no_reset_leg():
    sizes = render.sizes_for("lif")
    assert sizes["stage"]["kind"] == "thyristor"
    names = {fields[1] for fields in placed(layout.tcl(sizes))}
    assert names
    assert not names & {"MS", "MSD", "MSH", "MCS", "MCL", "MR", "MC_1"}


def test_layout_without_out_writes_the_committed_script(monkeypatch):
    written = {}
    monkeypatch.setattr(render, "write", lambda path, text: written.__setitem__(path, text))
    assert cli.main(["layout", "lif"]) == 0
    committed = ROOT / "layout" / "lif.tcl"
    assert written == {committed: committed.read_text()}
    assert "gds write ../gds/lif.gds\n" in written[committed]


def test_out_writes_where_asked(tmp_path):
    committed = (ROOT / "layout" / "lif.tcl").read_bytes()
    out = tmp_path / "cand" / "lif-reset-i2.tcl"
    result = subprocess.run([sys.executable, "-m", "nonfire.cli", "layout", "lif", "--sizes", str(CANDIDATE),
                             "--out", str(out)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.splitlines()[0] == ("# generated by nonfire layout lif from "
                                    "designs/candidates/lif-reset-i2.sizes.toml (nonfire/lif/layout.py)")
    assert f"gds write {layout.GDS_BESIDE}\n" in text
    assert text == layout.tcl(render.sizes_for("lif", CANDIDATE),
                              source="designs/candidates/lif-reset-i2.sizes.toml", gds=layout.GDS_BESIDE)
    assert (ROOT / "layout" / "lif.tcl").read_bytes() == committed
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["cand", "lif-reset-i2.tcl"]


def test_layout_refuses_a_stage_it_does_not_draw(tmp_path):
    sizes = render.sizes_for("lif", ROOT / "designs" / "candidates" / "lif-reset-vs.sizes.toml")
    with pytest.raises(ValueError, match="not reset_vs"):
        layout.tcl(sizes)
    out = tmp_path / "vs.tcl"
    result = subprocess.run([sys.executable, "-m", "nonfire.cli", "layout", "lif", "--sizes",
                             "designs/candidates/lif-reset-vs.sizes.toml", "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "not reset_vs" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("text", [None, "block = ", "block = \"lif\"\n"], ids=["missing", "garbled", "empty"])
def test_layout_refuses_missing_or_garbled_sizes(tmp_path, text):
    path = tmp_path / "sizes.toml"
    if text is not None:
        path.write_text(text)
    out = tmp_path / "lif.tcl"
    result = subprocess.run([sys.executable, "-m", "nonfire.cli", "layout", "lif", "--sizes", str(path),
                             "--out", str(out)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert result.stderr.startswith("nonfire: ")
    assert not out.exists()
