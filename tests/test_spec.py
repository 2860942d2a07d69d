import pytest

from nonfire import ROOT, spec
from tests.edited import edited_copy

SPEC = ROOT / "specs" / "lif.toml"


def copy(tmp_path, old=None, new=None):
    return edited_copy(SPEC, tmp_path, old, new)


def test_spec_loads():
    found = spec.load(SPEC)
    assert found.targets["onset_na"] == 70.0
    assert found.targets["hold_na"] == 130.0
    assert found.targets["cycles"] == 3
    assert found.c1_ff == 200.0
    assert "c1_ff" not in found.bounds
    assert found.bounds["mirror_k"] == (2, 12)
    assert found.supplies == [1.62, 1.8, 1.98]
    assert found.fixed["bias"]["ibias_na"] == 50.0


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="not found"):
        spec.load(tmp_path / "none.toml")


def test_garbled_toml(tmp_path):
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load(copy(tmp_path, "onset_na = 70.0", "onset_na = = 70.0"))


def test_garbled_value(tmp_path):
    with pytest.raises(spec.SpecError, match="expected a number"):
        spec.load(copy(tmp_path, "onset_na = 70.0", 'onset_na = "seventy"'))


def test_unknown_key(tmp_path):
    with pytest.raises(spec.SpecError, match=r"\[targets\] has unknown keys \['onset_ma'\]"):
        spec.load(copy(tmp_path, "onset_na = 70.0", "onset_na = 70.0\nonset_ma = 1.0"))


def test_unknown_section(tmp_path):
    with pytest.raises(spec.SpecError, match="unknown sections"):
        spec.load(copy(tmp_path, "[pinned]", "[limits]\nx = 1\n[pinned]"))


def test_missing_target(tmp_path):
    with pytest.raises(spec.SpecError, match="missing hold_na"):
        spec.load(copy(tmp_path, "hold_na = 130.0", ""))


def test_whole_number(tmp_path):
    with pytest.raises(spec.SpecError, match="whole number"):
        spec.load(copy(tmp_path, "mirror_k = [2, 12]", "mirror_k = [2.5, 12]"))


def test_bounds_upside_down(tmp_path):
    with pytest.raises(spec.SpecError, match="above highest"):
        spec.load(copy(tmp_path, "m4_l = [0.15, 4.0]", "m4_l = [4.0, 0.15]"))


def test_width_just_below_the_kit(tmp_path):
    with pytest.raises(spec.SpecError, match="below 0.42"):
        spec.load(copy(tmp_path, "m4_w = [0.42, 4.0]", "m4_w = [0.415, 4.0]"))
    assert spec.load(copy(tmp_path, "m4_w = [0.42, 4.0]", "m4_w = [0.42, 0.42]")).bounds["m4_w"] == (0.42, 0.42)


def test_length_just_past_the_model_bins(tmp_path):
    with pytest.raises(spec.SpecError, match="above 20.0"):
        spec.load(copy(tmp_path, "m4_l = [0.15, 4.0]", "m4_l = [0.15, 20.005]"))
    assert spec.load(copy(tmp_path, "m4_l = [0.15, 4.0]", "m4_l = [0.15, 20.0]")).bounds["m4_l"] == (0.15, 20.0)


def test_bound_not_a_pair(tmp_path):
    with pytest.raises(spec.SpecError, match="expected \\[lowest, highest\\]"):
        spec.load(copy(tmp_path, "i2_units = [2, 12]", "i2_units = [2, 6, 12]"))


def test_c1_pinned_and_bounded(tmp_path):
    with pytest.raises(spec.SpecError, match="both pinned and bounded"):
        spec.load(copy(tmp_path, "m4_l = [0.15, 4.0]", "m4_l = [0.15, 4.0]\nc1_ff = [100.0, 300.0]"))


def test_c1_neither_pinned_nor_bounded(tmp_path):
    with pytest.raises(spec.SpecError, match="missing c1_ff"):
        spec.load(copy(tmp_path, "c1_ff = 200.0", ""))


def test_c1_bounded(tmp_path):
    path = copy(tmp_path, "c1_ff = 200.0", "")
    path.write_text(path.read_text().replace("m4_l = [0.15, 4.0]", "m4_l = [0.15, 4.0]\nc1_ff = [100.0, 300.0]"))
    found = spec.load(path)
    assert found.c1_ff is None and found.bounds["c1_ff"] == (100.0, 300.0)


def test_input_outside_the_window(tmp_path):
    with pytest.raises(spec.SpecError, match="must lie between"):
        spec.load(copy(tmp_path, "hold_na = 130.0", "hold_na = 100.0"))


def test_unknown_sheet(tmp_path):
    with pytest.raises(spec.SpecError, match="corners.sheets"):
        spec.load(copy(tmp_path, '"high"]', '"nokit"]'))


def test_searched_part_in_fixed(tmp_path):
    with pytest.raises(spec.SpecError, match="unknown keys \\['i2_units'\\]"):
        spec.load(copy(tmp_path, "starve_units = 4", "starve_units = 4\ni2_units = 4"))
