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



# FIRING STAGE
RESET = ROOT / "tests" / "cases" / "reset.sizes.toml"           # the seed with the reset of ng
RESET_VS = ROOT / "tests" / "cases" / "reset_vs.sizes.toml"     # and rS returned to vs


def reset_copy(tmp_path, old=None, new=None, source=RESET):
    return edited_copy(source, tmp_path, old, new)


def test_no_stage_section_is_the_thyristor():
    assert sizes.load(SEED)["stage"] == {"kind": "thyristor"}
    assert sizes.load(ROOT / "designs" / "lif.sizes.toml")["stage"] == {"kind": "thyristor"}


def test_stage_kinds_load(tmp_path):
    reset = sizes.load(RESET)["stage"]
    assert reset["kind"] == "reset" and reset["reset_w"] == 0.42 and reset["charge_units"] == 2
    assert sizes.load(RESET_VS)["stage"]["vs_units"] == 4
    named = copy(tmp_path, "[c1]", '[stage]\nkind = "thyristor"\n\n[c1]')
    assert sizes.load(named)["stage"] == {"kind": "thyristor"}


def test_candidates_load():
    for path in sorted((ROOT / "designs" / "candidates").glob("*.sizes.toml")):
        assert sizes.load(path)["stage"]["kind"] in ("reset", "reset_vs"), path


# BROKEN STAGE SECTIONS: (source, text replaced, replacement, error)
BROKEN_STAGES = {
    "garbled kind": (RESET, 'kind = "reset"', 'kind = "nokind"', "unknown stage kind 'nokind'"),
    "kind not a name": (RESET, 'kind = "reset"', "kind = 3", "unknown stage kind 3"),
    "missing kind": (RESET, 'kind = "reset"\n', "", r"\[stage\] is missing kind"),
    "key of another kind": (RESET, "reset_l = 0.5", "reset_l = 0.5\nvs_w = 2.0",
                            r"kind reset has unknown keys \['vs_w'\]"),
    "missing key": (RESET, "reset_w = 0.42\n", "", "kind reset is missing reset_w"),
    "missing source level": (RESET_VS, "vs_units = 4\n", "", "kind reset_vs is missing vs_units"),
    "width below the kit": (RESET, "reset_w = 0.42", "reset_w = 0.415", "stage.reset_w: 0.415 is below the lowest"),
    "off the grid": (RESET, "sense_l = 0.5", "sense_l = 0.502", "stage.sense_l: 0.502 is off the 0.005 um grid"),
    "no charge unit": (RESET, "charge_units = 2", "charge_units = 0", "stage.charge_units: 0 is below the lowest"),
    "units not whole": (RESET, "charge_units = 2", "charge_units = 2.0",
                        "stage.charge_units: expected a whole number"),
    "no I2 stack": (RESET, "i2_stack = 1", "i2_stack = 0", "stage.i2_stack: 0 is below the lowest"),
    "I2 stack not whole": (RESET, "i2_stack = 1", "i2_stack = 1.5", "stage.i2_stack: expected a whole number"),
    "I2 stack missing": (RESET, "i2_stack = 1\n", "", "kind reset is missing i2_stack"),
}


@pytest.mark.parametrize("case", BROKEN_STAGES)
def test_broken_stage_fails(tmp_path, case):
    source, old, new, said = BROKEN_STAGES[case]
    with pytest.raises(sizes.SizesError, match=said):
        sizes.load(reset_copy(tmp_path, old, new, source=source))


def test_thyristor_takes_no_reset_key(tmp_path):
    with pytest.raises(sizes.SizesError, match=r"kind thyristor has unknown keys \['reset_w'\]"):
        sizes.load(copy(tmp_path, "[c1]", '[stage]\nkind = "thyristor"\nreset_w = 0.42\n\n[c1]'))


def test_stage_value_on_the_grid_loads(tmp_path):
    assert sizes.load(reset_copy(tmp_path, "reset_w = 0.42", "reset_w = 0.425"))["stage"]["reset_w"] == 0.425


def test_stage_not_a_table(tmp_path):
    with pytest.raises(sizes.SizesError, match=r"\[stage\] is not a table"):
        sizes.load(copy(tmp_path, 'block = "lif"', 'block = "lif"\nstage = "reset"'))
