import pytest

from nonfire import ROOT, sizes
from tests.edited import edited_copy

SEED = ROOT / "tests" / "cases" / "seed.sizes.toml"     # the plan's seed sizes


def copy(tmp_path, old=None, new=None):
    return edited_copy(SEED, tmp_path, old, new)


def test_seed_loads():
    seed = sizes.load(SEED)
    assert seed["mirror"]["k"] == 3
    assert seed["m1"] == {"w": 0.42, "l": 12.0}


def test_missing_file(tmp_path):
    with pytest.raises(sizes.SizesError, match="not found"):
        sizes.load(tmp_path / "none.toml")


def test_garbled_toml(tmp_path):
    with pytest.raises(sizes.SizesError, match="not valid TOML"):
        sizes.load(copy(tmp_path, "k = 3", "k = = 3"))


def test_unknown_key(tmp_path):
    with pytest.raises(sizes.SizesError, match="unknown keys"):
        sizes.load(copy(tmp_path, "k = 3", "k = 3\nratio = 3"))


def test_unknown_section(tmp_path):
    with pytest.raises(sizes.SizesError, match="unknown sections"):
        sizes.load(copy(tmp_path, "[c1]", "[c2]\nw = 1.0\n[c1]"))


def test_missing_key(tmp_path):
    with pytest.raises(sizes.SizesError, match="missing segments"):
        sizes.load(copy(tmp_path, "segments = 24\n", ""))


def test_wrong_type(tmp_path):
    with pytest.raises(sizes.SizesError, match="whole number"):
        sizes.load(copy(tmp_path, "k = 3", "k = 3.5"))
    with pytest.raises(sizes.SizesError, match="expected a number"):
        sizes.load(copy(tmp_path, "l = 12.0", 'l = "12"'))


def test_width_just_below_kit_minimum(tmp_path):
    with pytest.raises(sizes.SizesError, match="below the lowest"):
        sizes.load(copy(tmp_path, "w = 0.42\nl = 12.0", "w = 0.415\nl = 12.0"))
    assert sizes.load(copy(tmp_path, "w = 0.42\nl = 12.0", "w = 0.425\nl = 12.0"))["m1"]["w"] == 0.425


def test_off_grid(tmp_path):
    with pytest.raises(sizes.SizesError, match="grid"):
        sizes.load(copy(tmp_path, "w = 6.67", "w = 6.672"))


def test_unknown_block(tmp_path):
    with pytest.raises(sizes.SizesError, match="unknown or missing block"):
        sizes.load(copy(tmp_path, 'block = "lif"', 'block = "nokit"'))
