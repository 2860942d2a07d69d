import tomllib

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
    """Model header for a corner: the process section's files with the sheet set explicitly."""
    base = f"{pdk_root}/{COMBINED}"
    res = SHEETS[corner.get("res")]
    cap = SHEETS[corner.get("cap")]
    lines = [
        "* kit models for corner " + corner["name"],
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{corner['process']}.spice",
        f".include {base}/continuous/parameters_res_{res}.spice",
        f".include {base}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{part}.spice")
    lines.append(f".include {base}/rescap/sky130_fd_pr__model__res.model.spice")
    return "\n".join(lines) + "\n"
