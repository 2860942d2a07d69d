import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from nonfire import corners as corners_module, render

TIME_LIMIT = 600    # seconds for one ngspice run; reaching it is a failure


# KIT
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise RuntimeError("PDK_ROOT does not hold sky130A")
    return root


def model_header(corner, folder):
    """Write the corner's model header into a run folder; returns its file name for .include."""
    header = Path(folder) / "models.spice"
    header.write_text(corners_module.header(corner, pdk_root()))
    return header.name


def cores():
    """The cores this process may run on; taskset narrows them, os.cpu_count() does not see it."""
    return len(os.sched_getaffinity(0))


# RUN FOLDERS AND DECKS
def fresh(folder):
    """An empty run folder."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def corner_deck(template, file_name, corner, folder, cell, **values):
    """A deck of one corner that includes the corner's models and the cell by path; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / file_name
    deck.write_text(render.render(template, corner=corner, header=model_header(corner, folder),
                                  cell=str(Path(cell).resolve()), **values))
    return deck


# NGSPICE
def ngspice(deck, folder, limit=TIME_LIMIT):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{folder}: ngspice ran past {limit} s") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice exited {result.returncode}; see ngspice.log")
    errors = reported_errors(result.stdout + result.stderr)
    if errors:
        raise RuntimeError(f"{folder}: ngspice reported {errors[0]!r}")
    return result.stdout


def reported_errors(text):
    """Error lines of an ngspice log; progress lines end in a carriage return, so an error can follow one."""
    return [line for line in re.split(r"[\r\n]+", text)
            if line.lower().lstrip().startswith("error") or "simulation(s) aborted" in line.lower()]


# PRINTED FIGURES
def echoed(stdout, name):
    for line in stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1])
    raise RuntimeError(f"ngspice printed no {name}")


def bracket(stdout, name, steps, low, high, open_high=False):
    """The last (low, high) of a bisection printed by ngspice; a bracket still at an end is undecided.

    With open_high, a bracket at the top end reads as (low, inf): every probe
    up to the top gave the same answer, which decides a least target.
    """
    probes = [line for line in stdout.splitlines() if line.startswith(f"probe {name} ")]
    if len(probes) != steps:
        raise RuntimeError(f"{len(probes)} of {steps} bisection runs of {name} printed")
    found = echoed(stdout, f"{name}_low"), echoed(stdout, f"{name}_high")
    at_low = math.isclose(found[0], low, rel_tol=1e-6, abs_tol=0.0)
    at_high = math.isclose(found[1], high, rel_tol=1e-6)
    if open_high and at_high and not at_low:
        return found[0], math.inf
    if at_low or at_high:
        raise RuntimeError(f"{name} is not inside {low:g} to {high:g} A: the bisection ended at {found}")
    return found


# SIGNOFF COMMAND BENCHES
def signoff_environment():
    """(folder, header, netlist, vdd, temp, corner name) that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                os.environ.get("SIGNOFF_CORNER", "signoff"))
    except (KeyError, ValueError) as error:
        raise RuntimeError(f"signoff's environment is incomplete ({error})") from None
