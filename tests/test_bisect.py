import pytest

from nonfire import render, spice

TRIVIAL = """* trivial threshold: v(a) = I x 1 kohm
{% from "benches/bisect.j2" import bisect %}
Iin 0 a 0
R1 a 0 1k
C1 a 0 1p
.control
{{ before }}
{{ bisect("trip", "iin", low, high, 12, "tran 1n 20n", "v(a)", 0.3) }}
.endc
.end
"""


def run(tmp_path, low, high, before=""):
    deck = tmp_path / "trivial.sp"
    deck.write_text(render.environment().from_string(TRIVIAL).render(low=low, high=high, before=before))
    return spice.ngspice(deck, tmp_path)


def test_bisection_brackets_the_hand_threshold(tmp_path):
    # 0.3 V on 1 kohm needs 0.3 mA
    low, high = spice.bracket(run(tmp_path, "0", "1m"), "trip", 12, 0.0, 1e-3)
    assert low < 0.3e-3 < high
    assert high - low == pytest.approx(1e-3 / 2 ** 12, rel=1e-3)


def test_bisection_after_another_analysis(tmp_path):
    # an analysis before the loop leaves its own plot current
    low, high = spice.bracket(run(tmp_path, "0", "1m", before="op"), "trip", 12, 0.0, 1e-3)
    assert low < 0.3e-3 < high


def test_threshold_above_the_range_is_undecided(tmp_path):
    with pytest.raises(RuntimeError, match="not inside"):
        spice.bracket(run(tmp_path, "0", "0.2m"), "trip", 12, 0.0, 0.2e-3)


def test_threshold_below_the_range_is_undecided(tmp_path):
    with pytest.raises(RuntimeError, match="not inside"):
        spice.bracket(run(tmp_path, "0.5m", "1m"), "trip", 12, 0.5e-3, 1e-3)


def test_threshold_above_the_range_opens_the_top_when_asked(tmp_path):
    # 0.3 mA lies above 0.2 mA: every probe stays under the trip, so at least 0.2 mA is decided
    low, high = spice.bracket(run(tmp_path, "0", "0.2m"), "trip", 12, 0.0, 0.2e-3, open_high=True)
    assert low == pytest.approx(0.2e-3, rel=1e-3)
    assert high == float("inf")


def test_threshold_below_the_range_stays_undecided_with_the_top_open(tmp_path):
    with pytest.raises(RuntimeError, match="not inside"):
        spice.bracket(run(tmp_path, "0.5m", "1m"), "trip", 12, 0.5e-3, 1e-3, open_high=True)


def test_threshold_inside_the_range_is_the_same_with_the_top_open(tmp_path):
    stdout = run(tmp_path, "0", "1m")
    assert spice.bracket(stdout, "trip", 12, 0.0, 1e-3, open_high=True) == spice.bracket(stdout, "trip", 12, 0.0, 1e-3)


def test_missing_bisection_lines_fail():
    with pytest.raises(RuntimeError, match="0 of 7"):
        spice.bracket("rheobase_low = 1e-8\nrheobase_high = 2e-8\n", "rheobase", 7, 0.0, 1e-7)
    probes = "".join(f"probe rheobase {i}e-9 0.1\n" for i in range(7))
    with pytest.raises(RuntimeError, match="rheobase_high"):
        spice.bracket(probes + "rheobase_low = 1e-8\n", "rheobase", 7, 0.0, 1e-7)
