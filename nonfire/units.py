import math
import re


class UnitError(ValueError):
    pass


# SPICE SCALE FACTORS
# As in SPICE the suffix is read without regard to case, so m and M are both
# milli and a million is meg.
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


def value(text, what="value"):
    """A positive number with an optional SPICE suffix, such as 65n, 1.25u or 10meg."""
    found = VALUE.match(text.strip())
    if not found:
        raise UnitError(f"garbled {what} {text!r}")
    suffix = found.group(2)
    number = float(found.group(1)) * (SUFFIXES[suffix.lower()] if suffix else 1.0)
    if not math.isfinite(number) or number <= 0:
        raise UnitError(f"{what} {text!r} is not above zero")
    return number


def values(text, what="list", rate=False):
    """A comma list of values, and with rate=True the one rate that follows an @.

    Returns the list, or (list, rate) with rate=True.
    """
    parts = text.split("@")
    if rate and len(parts) != 2:
        raise UnitError(f"{what} {text!r} needs exactly one @ rate, as in 1u@500k")
    if not rate and len(parts) != 1:
        raise UnitError(f"{what} {text!r} takes no @ rate")
    items = parts[0].split(",")
    if any(not item.strip() for item in items):
        raise UnitError(f"garbled {what} {text!r}: an item is empty")
    found = [value(item, f"item of {what}") for item in items]
    if not rate:
        return found
    return found, value(parts[1], f"rate of {what}")


def label(number, unit):
    """A value for a table heading, such as 65 nA, 1.25 uA or 10 MHz."""
    for prefix, scale in (("M", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
                          ("p", 1e-12), ("f", 1e-15)):
        if abs(number) >= scale * 0.9995:
            return f"{number / scale:.4g} {prefix}{unit}"
    return f"{number:.4g} {unit}"
