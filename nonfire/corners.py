import os
import re
import tomllib
from pathlib import Path

from nonfire import ROOT

COMBINED = "sky130A/libs.tech/combined"
SHEETS = {None: "nom", "low": "low", "high": "high"}


def load(block="lif"):
    path = ROOT / "signoff" / f"{block}.limits.toml"
    data = tomllib.loads(path.read_text())
    corners = {}
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners


def select(corners, names):
    if names == "all":
        return list(corners.values())
    chosen = []
    for name in names.split(","):
        if name not in corners:
            raise ValueError(f"unknown corner {name!r}; known: {', '.join(corners)}")
        chosen.append(corners[name])
    return chosen


def header(corner, pdk_root):
    """Model header for a corner: the process section's files with the sheet set explicitly.

    A corner with a mismatch_seed draws the kit's device mismatch with that
    seed, as signoff's mismatch samples do.
    """
    base = f"{pdk_root}/{COMBINED}"
    res = SHEETS[corner.get("res")]
    cap = SHEETS[corner.get("cap")]
    seed = corner.get("mismatch_seed")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise ValueError(f"mismatch seed {seed!r} is not a whole number of at least 1")
    lines = [
        "* kit models for corner " + corner["name"] + ("" if seed is None else f", mismatch sample {seed}"),
        f".param MC_MM_SWITCH={0 if seed is None else 1} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
        "mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{corner['process']}.spice",
        f".include {base}/continuous/parameters_res_{res}.spice",
        f".include {base}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{part}.spice")
    lines.append(f".include {base}/rescap/sky130_fd_pr__model__res.model.spice")
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


# SILICON TEMPERATURE FACTOR OF RS
# ngspice drops the temperature coefficient of the xhigh_po body, so the
# factor is read from the kit's model card and applied through the length.
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SHEET_PARAM = re.compile(rf"^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{{({NUMBER})\+corner_factor\*({NUMBER})\}}")
BODY_CARD = re.compile(rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{({NUMBER})({NUMBER})\*sw_sky130_fd_pr__res_xhigh_po_rs\}}"
                       rf"\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})")


def kit_file(name):
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "", COMBINED, "continuous", name)
    if not root or not path.is_file():
        raise ValueError(f"{name} is not in the kit under PDK_ROOT")
    return path


def sheet_ohms(name):
    """The xhigh_po sheet (ohm per square) of a parameter file: low, nom or high."""
    return sheet_of(kit_file(f"parameters_res_{name}.spice"))


def sheet_of(path, corner_factor=1.0):
    """The xhigh_po sheet (ohm per square) that a parameter file sets at a corner_factor."""
    for line in Path(path).read_text().splitlines():
        found = SHEET_PARAM.match(line)
        if found:
            return float(found.group(1)) + corner_factor * float(found.group(2))
    raise ValueError(f"{Path(path).name} gives no xhigh_po sheet")


def body_card():
    """(tc1 at zero sheet, tc1 per ohm of sheet, tc2, tnom) of the xhigh_po body."""
    inside = False
    for line in kit_file("models_resistors.spice").read_text().splitlines():
        if line.startswith(".subckt") and line.split()[1] == "sky130_fd_pr__res_xhigh_po":
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside:
            found = BODY_CARD.match(line)
            if found:
                return tuple(float(found.group(index)) for index in range(1, 5))
    raise ValueError("models_resistors.spice gives no xhigh_po body card")


def silicon_factor(sheet, temp):
    """rS at temp over rS at tnom on silicon, for a sheet in ohm per square."""
    base, per_ohm, tc2, tnom = body_card()
    tc1 = base + per_ohm * sheet
    return 1.0 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2
