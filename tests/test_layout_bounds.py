import re

import pytest

from nonfire import ROOT, render
from nonfire.layout import magic
from nonfire.lif import layout

CASES = sorted((ROOT / "tests" / "cases" / "sizes").glob("*.toml"))

# SEARCH BOUNDS
BOUNDS = {
    ("mirror", "k"): (2, 12),
    ("mirror", "w"): (0.42, 8.0),
    ("mirror", "l"): (0.15, 2.0),
    ("rs", "segments"): (10, 48),
    ("bias", "i2_units"): (2, 12),
    ("m1", "w"): (0.42, 1.0),
    ("m1", "l"): (2.0, 20.0),
    ("m4", "w"): (0.42, 4.0),
    ("m4", "l"): (0.15, 4.0),
}


def placed(text):
    return {fields[1]: fields for fields in (line.split() for line in text.splitlines())
            if fields and fields[0] == "place"}


def parameter(fields, key):
    return float(fields[fields.index(key, 5) + 1])


def test_cases_reach_every_bound():
    values = [render.sizes_for("lif", path) for path in CASES]
    for (section, key), ends in BOUNDS.items():
        low, high = ends
        seen = {sizes[section][key] for sizes in values}
        assert low <= min(seen) and max(seen) <= high, (section, key, sorted(seen))
        assert {low, high} <= seen, (section, key, sorted(seen))


@pytest.mark.parametrize("path", CASES, ids=lambda path: path.stem)
def test_layout_renders(path):
    sizes = render.sizes_for("lif", path)
    text = layout.tcl(sizes)
    devices = placed(text)
    assert text.endswith("quit -noprompt\n")
    assert not re.search(r"\b(nan|inf)\b", text)
    assert parameter(devices["rs"], "nx") == sizes["rs"]["segments"]
    for name, section, nf in (("M1", "m1", 1), ("M2_M3", "mirror", sizes["mirror"]["k"] + 1),
                              ("M4_M5", "m4", 2)):
        assert parameter(devices[name], "w") == sizes[section]["w"], name
        assert parameter(devices[name], "l") == sizes[section]["l"], name
        assert parameter(devices[name], "nf") == nf, name



# The kit's generators centre each device and round half of W and L up to the
# grid, so a size off the 0.01 um grid is drawn 0.005 um larger.
OFF_GRID = {"middle", "odd_grid"}


@pytest.mark.parametrize("path", [
    pytest.param(path, marks=pytest.mark.xfail(strict=True)) if path.stem in OFF_GRID else path
    for path in CASES], ids=lambda path: path.stem)
def test_kit_draws_the_sizes_given(path):
    devices = placed(layout.tcl(render.sizes_for("lif", path)))
    for name in ("M1", "M2_M3", "M4_M5"):
        for key in ("w", "l"):
            value = parameter(devices[name], key)
            assert 2 * magic.halve(value) == pytest.approx(value), (name, key, value)
