import pytest

from nonfire import cli, units


@pytest.mark.parametrize("text, value", [
    ("65n", 65e-9), ("1.25u", 1.25e-6), ("100m", 0.1), ("500k", 500e3), ("10meg", 10e6),
    ("10MEG", 10e6), ("2M", 2e-3), ("3f", 3e-15), ("4p", 4e-12), ("1g", 1e9), (".5u", 0.5e-6),
    ("1e-9", 1e-9), ("7", 7.0), (" 95n ", 95e-9),
])
def test_suffixes(text, value):
    assert units.value(text) == pytest.approx(value, rel=1e-12)


def test_list_with_rate():
    amplitudes, rate = units.values("750n,1u,1.25u@500k", rate=True)
    assert amplitudes == pytest.approx([750e-9, 1e-6, 1.25e-6])
    assert rate == pytest.approx(500e3)


def test_list_without_rate():
    assert units.values("65n,95n,130n") == pytest.approx([65e-9, 95e-9, 130e-9])


@pytest.mark.parametrize("text", ["65x", "abc", "1..2n", "1e", "meg", "65nA", "nan", "inf", "1u@", "@500k",
                                  "", "65 n"])
def test_garbled_values_fail(text):
    with pytest.raises(units.UnitError):
        units.values(text)


@pytest.mark.parametrize("text", ["-65n", "0", "0n", "65n,-1u", "-0"])
def test_negative_or_zero_fails(text):
    with pytest.raises(units.UnitError, match="not above zero"):
        units.values(text)


@pytest.mark.parametrize("text", ["65n,,95n", ",65n", "65n,", " , "])
def test_empty_item_fails(text):
    with pytest.raises(units.UnitError, match="empty"):
        units.values(text)


def test_rate_is_required_or_refused():
    with pytest.raises(units.UnitError, match="needs exactly one @"):
        units.values("1u,2u", rate=True)
    with pytest.raises(units.UnitError, match="needs exactly one @"):
        units.values("1u@5k@6k", rate=True)
    with pytest.raises(units.UnitError, match="takes no @"):
        units.values("65n@1k")
    with pytest.raises(units.UnitError, match="not above zero"):
        units.values("1u@0", rate=True)


def test_labels():
    assert units.label(65e-9, "A") == "65 nA"
    assert units.label(1.25e-6, "A") == "1.25 uA"
    assert units.label(10e6, "Hz") == "10 MHz"
    assert units.label(0.1, "V") == "100 mV"


# COMMAND LINE
# Every refusal is one line on stderr, exit 2, and no work folder.
@pytest.mark.parametrize("arguments, said", [
    (["lif", "--dc", "65n,,95n"], "empty"),
    (["lif", "--dc", "65q"], "garbled"),
    (["lif", "--dc=-65n"], "not above zero"),
    (["lif", "--pulses", "750n,1u"], "@ rate"),
    (["lif", "--pulses", "1u@100meg"], "half the period"),
    (["lif", "--ripple", "100m,50m@10meg"], "one amplitude"),
    (["lif", "--corner", "nokit"], "unknown corner 'nokit'"),
    (["lif", "--corner", "tt,nokit"], "unknown corner 'nokit'"),
    (["lif", "--workers", "two"], "whole number"),
    (["lif", "--workers", "0"], "at least 1"),
    (["nosuchblock"], "unknown block 'nosuchblock'"),
])
def test_refused_before_any_folder(tmp_path, capsys, arguments, said):
    workdir = tmp_path / "bench"
    code = cli.main(["bench"] + arguments + ["--workdir", str(workdir)])
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert code == 2
    assert len(lines) == 1 and said in lines[0]
    assert captured.out == ""
    assert not workdir.exists()
    assert list(tmp_path.iterdir()) == []
