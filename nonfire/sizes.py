import tomllib
from pathlib import Path


class SizesError(Exception):
    pass


# SCHEMA
# Each entry maps a key to (type, lowest allowed value). A value below the
# lowest is refused because the kit cannot draw it or the circuit has no
# meaning there.
LIF_SCHEMA = {
    "c1": {"w": (float, 2.0), "l": (float, 2.0)},
    "mirror": {"k": (int, 1), "w": (float, 0.42), "l": (float, 0.15)},
    "m1": {"w": (float, 0.42), "l": (float, 0.15)},
    "m4": {"w": (float, 0.42), "l": (float, 0.15)},
    "rs": {"segments": (int, 1), "l": (float, 1.0)},
    "bias": {
        "w": (float, 0.42),
        "l": (float, 0.15),
        "i2_units": (int, 1),
        "hysteresis_units": (int, 0),
        "starve_units": (int, 1),
        "ibias_na": (float, 1.0),
    },
    "buffer": {
        "l": (float, 0.15),
        "n1_wn": (float, 0.42),
        "n1_wp": (float, 0.42),
        "n2_wn": (float, 0.42),
        "n2_wp": (float, 0.42),
        "out_wn": (float, 0.42),
        "out_wp": (float, 0.42),
        "switch_w": (float, 0.42),
    },
}

SCHEMAS = {"lif": LIF_SCHEMA}

# FIRING STAGE
# The [stage] section picks the firing stage and carries the sizes of its
# extra devices. A sizes file without it means the thyristor stage alone.
RESET_FIELDS = {
    "sense_w": (float, 0.42), "sense_l": (float, 0.15),
    "diode_w": (float, 0.42), "diode_l": (float, 0.15),
    "hold_w": (float, 0.42), "hold_l": (float, 0.15),
    "charge_units": (int, 1),
    "switch_w": (float, 0.42), "switch_l": (float, 0.15),
    "clear_w": (float, 0.42), "clear_l": (float, 0.15),
    "reset_w": (float, 0.42), "reset_l": (float, 0.15),
    # bias units in series in each I2 unit: two carry about half a unit
    "i2_stack": (int, 1),
}
STAGE_KINDS = {
    "thyristor": {},
    "reset": RESET_FIELDS,
    "reset_vs": dict(RESET_FIELDS, vs_units=(int, 1), vs_w=(float, 0.42), vs_l=(float, 0.15)),
}
DEFAULT_STAGE = "thyristor"

GRID = 0.005


def _check_value(where, value, kind, lowest):
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SizesError(f"{where}: expected a whole number, got {value!r}")
    else:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizesError(f"{where}: expected a number, got {value!r}")
        value = float(value)
        if abs(round(value / GRID) * GRID - value) > 1e-9:
            raise SizesError(f"{where}: {value} is off the {GRID} um grid")
    if value < lowest:
        raise SizesError(f"{where}: {value} is below the lowest allowed {lowest}")
    return value


def read_toml(path, what, error):
    """The tables of a TOML file; a missing or garbled file raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} file not found")
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as found:
        raise error(f"{path}: not valid TOML ({found})") from None


def load(path):
    path, data = read_toml(path, "sizes", SizesError)
    block = data.get("block")
    if block not in SCHEMAS:
        raise SizesError(f"{path}: unknown or missing block {block!r}")
    schema = SCHEMAS[block]
    extra = set(data) - set(schema) - {"block", "search", "stage"}
    if extra:
        raise SizesError(f"{path}: unknown sections {sorted(extra)}")
    sizes = {"block": block}
    for section, fields in schema.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizesError(f"{path}: missing section [{section}]")
        unknown = set(table) - set(fields)
        if unknown:
            raise SizesError(f"{path}: [{section}] has unknown keys {sorted(unknown)}")
        sizes[section] = {}
        for key, (kind, lowest) in fields.items():
            if key not in table:
                raise SizesError(f"{path}: [{section}] is missing {key}")
            sizes[section][key] = _check_value(f"{path}: {section}.{key}", table[key], kind, lowest)
    sizes["stage"] = load_stage(path, data.get("stage", {"kind": DEFAULT_STAGE}))
    if "search" in data:
        sizes["search"] = data["search"]
    return sizes


def load_stage(path, table):
    """The [stage] section: its kind and the checked sizes of that kind's devices."""
    if not isinstance(table, dict):
        raise SizesError(f"{path}: [stage] is not a table")
    if "kind" not in table:
        raise SizesError(f"{path}: [stage] is missing kind")
    kind = table["kind"]
    if not isinstance(kind, str) or kind not in STAGE_KINDS:
        raise SizesError(f"{path}: unknown stage kind {kind!r}; known: {', '.join(STAGE_KINDS)}")
    fields = STAGE_KINDS[kind]
    unknown = set(table) - set(fields) - {"kind"}
    if unknown:
        raise SizesError(f"{path}: [stage] of kind {kind} has unknown keys {sorted(unknown)}")
    stage = {"kind": kind}
    for key, (value_kind, lowest) in fields.items():
        if key not in table:
            raise SizesError(f"{path}: [stage] of kind {kind} is missing {key}")
        stage[key] = _check_value(f"{path}: stage.{key}", table[key], value_kind, lowest)
    return stage
