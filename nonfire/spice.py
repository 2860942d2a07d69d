import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from nonfire import ROOT, corners as corners_module, render

TIME_LIMIT = 600    # seconds for one ngspice run; reaching it is a failure
KIT_STARTUP = "sky130A/libs.tech/ngspice/spinit"     # the kit's own start-up settings, as sign-off runs ngspice
SETTINGS = ROOT / "signoff" / "lif.toml"            # its [spice] options are sign-off's, and every run's here
STARTUP = ".spiceinit"                              # ngspice reads it from the folder it runs in before any other
COMPATIBILITY = re.compile(r"compatibility modes? selected:\s*(.*)", re.I)
extra_options = ""                                  # a study's options after sign-off's, such as reltol=1e-4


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


def kit_startup():
    """The command lines of the kit's ngspice start-up file, its comments left out."""
    path = Path(pdk_root(), KIT_STARTUP)
    if not path.is_file():
        raise RuntimeError(f"the kit has no ngspice start-up file {KIT_STARTUP}")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    if not lines:
        raise RuntimeError(f"the kit's {KIT_STARTUP} holds no command")
    return lines


def kit_behaviour(lines):
    """The compatibility mode that the kit's start-up lines set (ngbehavior), or an error if they set none."""
    for line in lines:
        words = line.replace("=", " = ").split()
        if words[:3] == ["set", "ngbehavior", "="] and len(words) == 4:
            return words[3]
    raise RuntimeError("the kit's start-up file sets no ngbehavior")


def simulator_options(path=SETTINGS):
    """The options of a sign-off configuration's [spice] table, which every run of the project uses."""
    try:
        table = tomllib.loads(Path(path).read_text()).get("spice", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuntimeError(f"{path} can't be read ({error})") from None
    unread = sorted(set(table) - {"options"})
    if unread:
        raise RuntimeError(f"{path}: [spice] {', '.join(unread)} is not carried into nonfire's runs")
    options = table.get("options", "")
    if not isinstance(options, str):
        raise RuntimeError(f"{path}: [spice] options is not a string")
    return options.strip()


OPTION_WORD = re.compile(r"[A-Za-z_]\w*=[\w.+-]+")


def study_options(text):
    """Set the options that a study's runs add after sign-off's (--options "reltol=1e-4"); returns them."""
    global extra_options
    words = str(text).split()
    bad = [word for word in words if not OPTION_WORD.fullmatch(word)]
    if not words or bad:
        raise ValueError(f"--options {text!r}: give NAME=VALUE words, such as reltol=1e-4")
    extra_options = " ".join(words)
    return extra_options


def startup_text():
    """The start-up file of every run: the kit's lines, one thread, and sign-off's options with the study's after.

    The study's options go on a line of their own: where one option line names
    an option twice, ngspice keeps the first value, so a study could not
    override sign-off's.
    """
    lines = ["* written by nonfire.spice: the kit's " + KIT_STARTUP + ", one thread, and signoff/lif.toml's options",
             *kit_startup(), "set num_threads=1"]
    lines += [f"option {options}" for options in (simulator_options(), extra_options.strip()) if options]
    return "\n".join(lines) + "\n"


def startup_note():
    """One sentence for a report: the start-up settings and options that its runs had."""
    options = " ".join(part for part in (simulator_options(), extra_options.strip()) if part)
    return (f"Every run started with the kit's ngspice start-up file (ngbehavior={kit_behaviour(kit_startup())}) "
            f"and the options {options or 'of ngspice'}.")


def check_behaviour(log, expected):
    """A run's log must name the kit's compatibility mode; a run without it simulates other devices."""
    for line in re.split(r"[\r\n]+", log):
        if "no compatibility mode selected" in line.lower():
            raise RuntimeError(f"ngspice ran without the kit's compatibility mode {expected!r}")
        found = COMPATIBILITY.search(line)
        if found:
            if "".join(found.group(1).split()) != expected:
                raise RuntimeError(f"ngspice ran in compatibility mode {found.group(1).strip()!r}, "
                                   f"not the kit's {expected!r}")
            return
    raise RuntimeError("ngspice's log names no compatibility mode")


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
    """Run a deck in its folder with the kit's start-up settings; returns what ngspice printed."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    text = startup_text()
    Path(folder, STARTUP).write_text(text)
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
    try:
        check_behaviour(result.stdout + result.stderr, kit_behaviour(kit_startup()))
    except RuntimeError as error:
        raise RuntimeError(f"{folder}: {error}") from None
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
