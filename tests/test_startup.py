import subprocess

import pytest

from nonfire import spice

LOG_HSA = "Note: Compatibility modes selected: hs a\n"
RC = """* a diode behind 1 kohm: its time points depend on the integration method and the tolerance
V1 in 0 pulse(0 1 1n 1n 1n 5n 10n)
R1 in a 1k
C1 a 0 1p
D1 a 0 dd
.model dd d
{option}
.tran 1n 100n
.control
run
let n = length(time)
echo "points = $&n"
.endc
.end
"""


def write(folder, option=""):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "rc.sp"
    deck.write_text(RC.format(option=option))
    return deck


def points(stdout):
    return int(spice.echoed(stdout, "points"))


def bare(deck):
    """ngspice with no start-up file of ours, the way nonfire ran before."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                            timeout=60)
    return result.stdout + result.stderr


# THE LOG NAMES THE MODE
def test_a_run_logs_the_kits_compatibility_mode(tmp_path):
    deck = write(tmp_path)
    spice.ngspice(deck, tmp_path)
    log = (tmp_path / "ngspice.log").read_text()
    assert "Compatibility modes selected: hs a" in log
    assert spice.kit_behaviour(spice.kit_startup()) == "hsa"
    startup = (tmp_path / spice.STARTUP).read_text().splitlines()
    assert startup[0].startswith("* written by nonfire.spice")
    assert "set ngbehavior=hsa" in startup and "set num_threads=1" in startup


def test_a_run_without_the_mode_fails(tmp_path, monkeypatch):
    without = "".join(line + "\n" for line in spice.startup_text().splitlines() if "ngbehavior" not in line)
    monkeypatch.setattr(spice, "startup_text", lambda: without)
    with pytest.raises(RuntimeError, match="without the kit's compatibility mode 'hsa'"):
        spice.ngspice(write(tmp_path), tmp_path)


def test_a_run_in_another_mode_fails(tmp_path, monkeypatch):
    other = spice.startup_text().replace("set ngbehavior=hsa", "set ngbehavior=ps")
    monkeypatch.setattr(spice, "startup_text", lambda: other)
    with pytest.raises(RuntimeError, match="mode 'ps', not the kit's 'hsa'"):
        spice.ngspice(write(tmp_path), tmp_path)


def test_the_plain_run_of_before_names_no_mode(tmp_path):
    # the second simulation: the same deck without our start-up file is the run the check must refuse
    log = bare(write(tmp_path))
    with pytest.raises(RuntimeError, match="without"):
        spice.check_behaviour(log, "hsa")


@pytest.mark.parametrize("log, expected, message", [
    ("", "hsa", "names no compatibility mode"),
    ("Circuit: x\n", "hsa", "names no compatibility mode"),
    ("Note: No compatibility mode selected!\n", "hsa", "without the kit's"),
    ("Note: Compatibility modes selected: ps\n", "hsa", "'ps', not the kit's 'hsa'"),
    ("Note: Compatibility modes selected: hs\n", "hsa", "'hs', not the kit's 'hsa'"),
    ("Note: Compatibility modes selected: hs a\n", "hs", "'hs a', not the kit's 'hs'"),
])
def test_check_refuses_a_log_without_the_mode(log, expected, message):
    with pytest.raises(RuntimeError, match=message):
        spice.check_behaviour(log, expected)


def test_check_reads_the_mode_after_a_progress_line():
    spice.check_behaviour("Reference value : 1.0e-9\r" + LOG_HSA, "hsa")


# THE KIT'S START-UP FILE
def fake_kit(tmp_path, monkeypatch, text):
    path = tmp_path / "pdk" / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    path.parent.mkdir(parents=True)
    if text is not None:
        path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_kit_lines_are_read_without_comments(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, "* a comment\nset ngbehavior=ps\n\n* more\nset ng_nomodcheck\n")
    assert spice.kit_startup() == ["set ngbehavior=ps", "set ng_nomodcheck"]
    assert spice.kit_behaviour(spice.kit_startup()) == "ps"


@pytest.mark.parametrize("text, message", [
    (None, "has no ngspice start-up file"),
    ("* only a comment\n\n", "holds no command"),
])
def test_a_missing_or_empty_kit_file_fails(tmp_path, monkeypatch, text, message):
    fake_kit(tmp_path, monkeypatch, text)
    with pytest.raises(RuntimeError, match=message):
        spice.kit_startup()


@pytest.mark.parametrize("lines", [["set ng_nomodcheck"], ["set ngbehavior"], ["set ngbehavior=hs a"], []])
def test_kit_lines_without_a_mode_fail(lines):
    with pytest.raises(RuntimeError, match="sets no ngbehavior"):
        spice.kit_behaviour(lines)


def test_kit_behaviour_with_spaces_round_the_equals_sign():
    assert spice.kit_behaviour(["set ngbehavior = hsa"]) == "hsa"


# SIGN-OFF'S OPTIONS
SIGNOFF_OPTIONS = "method=gear trtol=1 gminfactor=2"


def test_options_are_signoffs():
    assert spice.simulator_options() == SIGNOFF_OPTIONS
    assert spice.startup_text().splitlines()[-1] == f"option {SIGNOFF_OPTIONS}"


def test_study_options_come_after_signoffs(monkeypatch):
    monkeypatch.setattr(spice, "extra_options", "reltol=1e-4")
    assert spice.startup_text().splitlines()[-2:] == [f"option {SIGNOFF_OPTIONS}", "option reltol=1e-4"]


@pytest.mark.parametrize("text, message", [
    (None, "can't be read"),
    ("[spice\noptions = 1", "can't be read"),
    ('[spice]\noptions = 3\n', "options is not a string"),
    ('[spice]\noptions = "method=gear"\ninclude = ["x.spice"]\n', r"\[spice\] include is not carried"),
    ('[spice]\noptions = "method=gear"\ninit = ["set x"]\n', r"\[spice\] init is not carried"),
])
def test_garbled_or_missing_settings_fail(tmp_path, text, message):
    path = tmp_path / "lif.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RuntimeError, match=message):
        spice.simulator_options(path)


def test_settings_without_spice_give_no_options(tmp_path):
    path = tmp_path / "lif.toml"
    path.write_text('name = "lif"\n')
    assert spice.simulator_options(path) == ""


def test_the_options_reach_the_simulation(tmp_path, monkeypatch):
    # second simulation: the runner's start-up options against the same options written in the deck
    ours = points(spice.ngspice(write(tmp_path / "runner"), tmp_path / "runner"))
    written = points(bare(write(tmp_path / "written", f".option {SIGNOFF_OPTIONS}")))
    gear = points(bare(write(tmp_path / "gear", ".option method=gear")))
    assert ours == written != gear
    # with trtol back at ngspice's 7 the method decides the points of this deck
    monkeypatch.setattr(spice, "extra_options", "trtol=7")
    default_trtol = points(spice.ngspice(write(tmp_path / "trtol7"), tmp_path / "trtol7"))
    trap = points(bare(write(tmp_path / "trap", ".option method=trap")))
    assert default_trtol == gear != trap


def test_a_decks_own_option_overrides_the_startup(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "extra_options", "reltol=0.3")
    loose = points(spice.ngspice(write(tmp_path / "loose"), tmp_path / "loose"))
    held = points(spice.ngspice(write(tmp_path / "held", ".option reltol=1e-3"), tmp_path / "held"))
    monkeypatch.setattr(spice, "extra_options", "")
    plain = points(spice.ngspice(write(tmp_path / "plain"), tmp_path / "plain"))
    assert held == plain != loose


# A STUDY'S OPTIONS
@pytest.mark.parametrize("text", ["", "reltol", "reltol=", "reltol=1e-4\nset ngbehavior=ps", "reltol=1e-4;x=1",
                                  "=1e-4"])
def test_garbled_study_options_fail(monkeypatch, text):
    monkeypatch.setattr(spice, "extra_options", "")
    with pytest.raises(ValueError, match="NAME=VALUE"):
        spice.study_options(text)
    assert spice.extra_options == ""


def test_study_options_are_named_in_the_note(monkeypatch):
    monkeypatch.setattr(spice, "extra_options", "")
    assert spice.study_options(" reltol=1e-4  gmin=1e-15 ") == "reltol=1e-4 gmin=1e-15"
    assert spice.startup_note().endswith(f"(ngbehavior=hsa) and the options {SIGNOFF_OPTIONS} reltol=1e-4 "
                                         "gmin=1e-15.")


def test_options_of_crossings_go_with_full(tmp_path, monkeypatch, capsys):
    from nonfire import cli
    monkeypatch.setattr(spice, "extra_options", "")
    assert cli.main(["crossings", "lif", "--options", "reltol=1e-4", "--workdir", str(tmp_path / "w")]) == 2
    assert "--options goes with --full" in capsys.readouterr().err
    assert not (tmp_path / "w").exists()


@pytest.mark.parametrize("command", [["candidate", "lif", "--sizes", "designs/candidates/lif-reset-k3m.sizes.toml"],
                                     ["crossings", "lif", "--full"]])
def test_garbled_options_of_a_command_write_nothing(tmp_path, monkeypatch, capsys, command):
    from nonfire import cli
    monkeypatch.setattr(spice, "extra_options", "")
    assert cli.main(command + ["--options", "reltol", "--workdir", str(tmp_path / "w")]) == 2
    assert "NAME=VALUE" in capsys.readouterr().err
    assert not (tmp_path / "w").exists()
