import math

MIM_FF_PER_UM2 = 2.0        # cap_mim_m3_1 area density
DRAWN_GRID = 0.01           # the kit's device generators round half of W and L up to 0.005 um


def grid(value):
    return round(round(value / DRAWN_GRID) * DRAWN_GRID, 2)


def space(spec):
    """(name, lowest, highest, whole, logarithmic) of every searched value."""
    found = []
    for name, (low, high) in spec.bounds.items():
        whole = name in ("mirror_k", "i2_units")
        found.append((name, low, high, whole, not whole and high / low >= 4))
    return found


def c1_side(spec):
    return grid(math.sqrt(spec.c1_ff / MIM_FF_PER_UM2))


def sizes_from(params, spec, segment_ohm):
    """A sizes table from the searched values and the spec's fixed parts."""
    side = c1_side(spec) if spec.c1_ff is not None else grid(math.sqrt(params["c1_ff"] / MIM_FF_PER_UM2))
    segments = max(1, round(params["rs_mohm"] * 1e6 / segment_ohm))
    bias = dict(spec.fixed["bias"], i2_units=int(params["i2_units"]))
    return {
        "block": "lif",
        "c1": {"w": side, "l": side},
        "mirror": {"k": int(params["mirror_k"]), "w": grid(params["mirror_w"]), "l": grid(params["mirror_l"])},
        "m1": {"w": grid(params["m1_w"]), "l": grid(params["m1_l"])},
        "m4": {"w": grid(params["m4_w"]), "l": grid(params["m4_l"])},
        "rs": {"segments": segments, "l": spec.fixed["rs_segment_l"]},
        "bias": bias,
        "buffer": dict(spec.fixed["buffer"]),
    }
