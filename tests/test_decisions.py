"""Decision records of short modulator runs"""

import numpy as np
import pytest

from chaband import decisions
from chaband.ngspice import OutputError

PERIOD = 6.25e-9
FIRST_EDGE = 3.125e-9
SUPPLY = 1.8
LEVELS = [0, 1, 0, 0, 1, 1, 0, -1, 1, 1, 0, 0, 2, -2, -1, 0]


def waveforms(levels, step=25e-12, edge=50e-12, extra=0.5):
    """d0..d3 of a run whose decision n appears on d half a period after it is taken."""
    end = FIRST_EDGE + (len(levels) + extra) * PERIOD
    time = np.arange(0, end, step)
    columns = {"time": time}
    for bit in range(4):
        value = np.zeros_like(time)
        for n, level in enumerate(levels):
            change = FIRST_EDGE + (n + 0.5) * PERIOD
            value = np.where(time >= change, SUPPLY if level + 2 > bit else 0.0, value)
        width = int(edge / step) + 1
        columns[f"d{bit}"] = np.convolve(value, np.ones(width) / width, mode="same")
    return columns


def test_levels_come_back_in_order():
    levels = decisions.run_levels(waveforms(LEVELS), SUPPLY, PERIOD, FIRST_EDGE, len(LEVELS))
    assert levels.tolist() == LEVELS


def test_only_the_first_decisions_are_kept():
    levels = decisions.run_levels(waveforms(LEVELS), SUPPLY, PERIOD, FIRST_EDGE, 5)
    assert levels.tolist() == LEVELS[:5]


def test_short_run_fails():
    with pytest.raises(OutputError, match="fewer than"):
        decisions.run_levels(waveforms(LEVELS), SUPPLY, PERIOD, FIRST_EDGE, len(LEVELS) + 1)


def test_bubble_fails():
    columns = waveforms(LEVELS)
    # d2 high while d1 is low in the decision read at the sixth rising edge
    at = FIRST_EDGE + 5 * PERIOD
    window = np.abs(columns["time"] - at) < PERIOD / 4
    columns["d2"] = np.where(window, SUPPLY, columns["d2"])
    columns["d1"] = np.where(window, 0.0, columns["d1"])
    with pytest.raises(OutputError, match="bubble"):
        decisions.run_levels(columns, SUPPLY, PERIOD, FIRST_EDGE, len(LEVELS))


def test_first_difference_finds_each_position():
    assert decisions.first_difference(LEVELS, LEVELS) is None
    for where in (0, 7, len(LEVELS) - 1):
        other = list(LEVELS)
        other[where] += 1 if other[where] < 2 else -1
        assert decisions.first_difference(LEVELS, other) == where
        assert decisions.first_difference(other, LEVELS) == where


def test_records_of_other_lengths_fail():
    with pytest.raises(OutputError):
        decisions.first_difference(LEVELS, LEVELS[:-1])


def test_fingerprint_ignores_options_and_control():
    deck = "title\nR1 a b 1k\n.option klu noopiter\n.control\ntran 1n 1u\n.endc\n.end\n"
    same = "title\nR1 a b 1k\n* note\n.option reltol=1e-4\n.control\noption reltol=1e-4\ntran 1n 1u\n.endc\n.end\n"
    other = "title\nR1 a b 2k\n.option klu noopiter\n.control\ntran 1n 1u\n.endc\n.end\n"
    assert decisions.netlist_fingerprint(deck, "") == decisions.netlist_fingerprint(same, "")
    assert decisions.netlist_fingerprint(deck, "") != decisions.netlist_fingerprint(other, "")
    assert decisions.netlist_fingerprint(deck, "X1 a b c\n") != decisions.netlist_fingerprint(deck, "")


def test_tight_deck_drops_the_solver_options_and_tightens_the_transient():
    deck = "title\n.option seed=1 reltol=1e-3\n.option klu noopiter\n.control\nsave v(d0)\ntran 500p 1u\n.endc\n.end\n"
    tight = decisions.tight_deck(deck)
    assert "klu" not in tight and "noopiter" not in tight
    assert ".option seed=1 reltol=1e-3" in tight
    assert "option reltol=1e-4\ntran 500p 1u" in tight
    with pytest.raises(OutputError):
        decisions.tight_deck("title\n.control\nop\n.endc\n")


def test_record_round_trip(tmp_path):
    path = tmp_path / "record.txt"
    decisions.write_record(path, LEVELS, "0123abcd", 12, "test record")
    levels, fingerprint, code = decisions.read_record(path)
    assert levels.tolist() == LEVELS
    assert (fingerprint, code) == ("0123abcd", 12)


@pytest.mark.parametrize("text", [
    "# netlist 0123\n# tuning code 12\n1\nx\n",
    "# netlist 0123\n# tuning code 12\n3\n",
    "# tuning code 12\n1\n",
    "# netlist 0123\n# tuning code 12\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(OutputError):
        decisions.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OutputError, match="does not exist"):
        decisions.read_record(tmp_path / "none.txt")
