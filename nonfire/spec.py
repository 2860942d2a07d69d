from dataclasses import dataclass
from pathlib import Path

from nonfire import sizes as sizes_module


class SpecError(Exception):
    pass


TARGETS = {
    "input_na": float,
    "onset_na": float,
    "hold_na": float,
    "swing_v": float,
    "i2_window": float,
    "energy_pj": float,
    "cycles": int,
    "interval_us": float,
    "out_peak": float,
}

# BOUNDS
# name: (type, lowest the kit or the circuit allows, highest). The sky130 FET
# models are binned up to L = 20 um.
BOUNDS = {
    "mirror_k": (int, 1, 64),
    "mirror_w": (float, 0.42, 100.0),
    "mirror_l": (float, 0.15, 20.0),
    "rs_mohm": (float, 0.1, 100.0),
    "i2_units": (int, 1, 64),
    "m1_w": (float, 0.42, 100.0),
    "m1_l": (float, 0.15, 20.0),
    "m4_w": (float, 0.42, 100.0),
    "m4_l": (float, 0.15, 20.0),
    "c1_ff": (float, 10.0, 10000.0),
}
SHEETS = ("low", "nominal", "high")
SECTIONS = {"block", "targets", "pinned", "bounds", "corners", "fixed"}


@dataclass
class Spec:
    path: Path
    targets: dict
    bounds: dict            # name -> (lowest, highest); C1 only when not pinned
    c1_ff: float | None     # pinned membrane capacitance
    supplies: list
    sheets: list
    fixed: dict


def _number(where, value, kind):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: expected a number, got {value!r}")
    if kind is int and not isinstance(value, int):
        raise SpecError(f"{where}: expected a whole number, got {value!r}")
    return kind(value)


def _table(path, data, name, required=True):
    table = data.get(name)
    if table is None and not required:
        return {}
    if not isinstance(table, dict):
        raise SpecError(f"{path}: missing section [{name}]")
    return table


def _unknown(path, table, known, section):
    extra = set(table) - set(known)
    if extra:
        raise SpecError(f"{path}: [{section}] has unknown keys {sorted(extra)}")


def load(path):
    path, data = sizes_module.read_toml(path, "spec", SpecError)
    extra = set(data) - SECTIONS
    if extra:
        raise SpecError(f"{path}: unknown sections {sorted(extra)}")
    if data.get("block") != "lif":
        raise SpecError(f"{path}: unknown or missing block {data.get('block')!r}")

    # TARGETS
    table = _table(path, data, "targets")
    _unknown(path, table, TARGETS, "targets")
    targets = {}
    for name, kind in TARGETS.items():
        if name not in table:
            raise SpecError(f"{path}: [targets] is missing {name}")
        targets[name] = _number(f"{path}: targets.{name}", table[name], kind)
        if targets[name] <= 0:
            raise SpecError(f"{path}: targets.{name} must be positive")
    if targets["onset_na"] >= targets["input_na"] or targets["hold_na"] <= targets["input_na"]:
        raise SpecError(f"{path}: the input {targets['input_na']} nA must lie between the onset and the hold targets")

    # BOUNDS
    table = _table(path, data, "bounds")
    _unknown(path, table, BOUNDS, "bounds")
    pinned = _table(path, data, "pinned", required=False)
    _unknown(path, pinned, {"c1_ff"}, "pinned")
    bounds = {}
    for name, (kind, lowest, highest) in BOUNDS.items():
        if name == "c1_ff" and "c1_ff" in pinned:
            if name in table:
                raise SpecError(f"{path}: C1 is both pinned and bounded")
            continue
        if name not in table:
            raise SpecError(f"{path}: [bounds] is missing {name}")
        pair = table[name]
        where = f"{path}: bounds.{name}"
        if not isinstance(pair, list) or len(pair) != 2:
            raise SpecError(f"{where}: expected [lowest, highest], got {pair!r}")
        low, high = (_number(where, value, kind) for value in pair)
        if low > high:
            raise SpecError(f"{where}: lowest {low} is above highest {high}")
        if low < lowest:
            raise SpecError(f"{where}: {low} is below {lowest}, the least the kit or the circuit allows")
        if high > highest:
            raise SpecError(f"{where}: {high} is above {highest}, the most the kit or the circuit allows")
        bounds[name] = (low, high)
    c1_ff = None
    if "c1_ff" in pinned:
        c1_ff = _number(f"{path}: pinned.c1_ff", pinned["c1_ff"], float)
        _, lowest, highest = BOUNDS["c1_ff"]
        if not lowest <= c1_ff <= highest:
            raise SpecError(f"{path}: pinned.c1_ff {c1_ff} is outside {lowest} to {highest}")

    # CORNERS
    table = _table(path, data, "corners")
    _unknown(path, table, {"supplies", "sheets"}, "corners")
    supplies = table.get("supplies")
    if not isinstance(supplies, list) or not supplies:
        raise SpecError(f"{path}: corners.supplies must be a list of volts")
    supplies = sorted(_number(f"{path}: corners.supplies", value, float) for value in supplies)
    if supplies[0] <= 0 or len(set(supplies)) != len(supplies):
        raise SpecError(f"{path}: corners.supplies must be positive and distinct")
    sheets = table.get("sheets")
    if not isinstance(sheets, list) or not sheets or any(sheet not in SHEETS for sheet in sheets):
        raise SpecError(f"{path}: corners.sheets must list some of {list(SHEETS)}, got {sheets!r}")
    if len(set(sheets)) != len(sheets):
        raise SpecError(f"{path}: corners.sheets repeats a sheet")

    # FIXED PARTS
    table = _table(path, data, "fixed")
    _unknown(path, table, {"rs_segment_l", "bias", "buffer"}, "fixed")
    if "rs_segment_l" not in table:
        raise SpecError(f"{path}: [fixed] is missing rs_segment_l")
    fixed = {"rs_segment_l": _number(f"{path}: fixed.rs_segment_l", table["rs_segment_l"], float)}
    if fixed["rs_segment_l"] < 1.0:
        raise SpecError(f"{path}: fixed.rs_segment_l must be at least 1 um")
    for section in ("bias", "buffer"):
        part = _table(path, table, section)
        schema = {key: rule for key, rule in sizes_module.LIF_SCHEMA[section].items() if key != "i2_units"}
        _unknown(path, part, schema, f"fixed.{section}")
        fixed[section] = {}
        for key, (kind, lowest) in schema.items():
            if key not in part:
                raise SpecError(f"{path}: [fixed.{section}] is missing {key}")
            try:
                fixed[section][key] = sizes_module._check_value(f"{path}: fixed.{section}.{key}", part[key],
                                                                kind, lowest)
            except sizes_module.SizesError as error:
                raise SpecError(str(error)) from None
    return Spec(path=path, targets=targets, bounds=bounds, c1_ff=c1_ff, supplies=supplies, sheets=sheets,
                fixed=fixed)
