"""Modulator post-processing on synthetic runs"""

import numpy as np
import pytest

from chaband import post
from chaband.loop import Loop, simulate
from chaband.ngspice import OutputError
from chaband.spectrum import tone_sndr

PERIOD = 6.25e-9
FIRST_EDGE = 2e-9
SUPPLY = 1.8
TONE_FREQUENCY = 129 / 512 * 160e6


def waveforms(levels, hold_from=0.5, edge=50e-12, step=50e-12):
    """d0..d3 of a run in which decision n, taken at FIRST_EDGE + n T, appears on d hold_from periods later."""
    end = FIRST_EDGE + (len(levels) + 0.2) * PERIOD
    time = np.arange(0, end, step)
    columns = {"time": time}
    for bit in range(4):
        value = np.zeros_like(time)
        for n, level in enumerate(levels):
            change = FIRST_EDGE + (n + hold_from) * PERIOD
            high = SUPPLY if level + 2 > bit else 0.0
            value = np.where(time >= change, high, value)
        # Ramp each change over one edge time
        value = np.convolve(value, np.ones(int(edge / step) + 1) / (int(edge / step) + 1), mode="same")
        columns[f"d{bit}"] = value
    return columns


@pytest.fixture(scope="module")
def ideal_levels():
    return simulate(Loop.ideal(), 0.91, TONE_FREQUENCY, 560, phase=0.4)


def test_codes_are_recovered_exactly(ideal_levels):
    levels, bubbles = post.sample_codes(waveforms(ideal_levels), SUPPLY, PERIOD, FIRST_EDGE, 512)
    assert bubbles == 0
    assert np.array_equal(levels, ideal_levels[-512:])


def test_ideal_loop_sndr_through_the_post(ideal_levels):
    levels, _ = post.sample_codes(waveforms(ideal_levels), SUPPLY, PERIOD, FIRST_EDGE, 512)
    assert tone_sndr(levels, 512, 129).sndr_db > 45


def test_sampling_on_the_wrong_edge_fails(ideal_levels):
    # d that changes at the rising edge is caught mid-transition
    with pytest.raises(OutputError, match="between the rails"):
        post.sample_codes(waveforms(ideal_levels, hold_from=1.0), SUPPLY, PERIOD, FIRST_EDGE, 512)


def test_short_run_fails(ideal_levels):
    with pytest.raises(OutputError, match="fewer than 512"):
        post.sample_codes(waveforms(ideal_levels[:400]), SUPPLY, PERIOD, FIRST_EDGE, 512)


def test_deck_value_must_be_printed_once():
    assert post.deck_value("clock_period_ns = 6.25\n", "clock_period_ns") == 6.25
    with pytest.raises(OutputError):
        post.deck_value("clock_period_ns = 6.25\nclock_period_ns = 6.25\n", "clock_period_ns")
    with pytest.raises(OutputError):
        post.deck_value("first_edge_ns = 2\n", "clock_period_ns")
    with pytest.raises(OutputError):
        post.deck_value("clock_period_ns = six\n", "clock_period_ns")


def test_main_reports_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["modulator.txt", "--points", "512", "--tone-bin", "129"]) == 1
    assert "error:" in capsys.readouterr().out


def test_peak_swing_takes_the_larger_side_within_the_record():
    time = np.linspace(0, 4e-6, 40001)
    columns = {"time": time, "vop": 0.9 + 0.42 * np.sin(2 * np.pi * 40e6 * time),
               "von": 0.9 - 0.35 * np.sin(2 * np.pi * 40e6 * time)}
    columns["von"][time < 1e-6] = 0.1
    assert post.peak_swing(columns, 1e-6 + 1e-9) == pytest.approx(0.42, rel=1e-3)
    columns["vop"], columns["von"] = columns["von"].copy(), columns["vop"].copy()
    assert post.peak_swing(columns, 1e-6 + 1e-9) == pytest.approx(0.42, rel=1e-3)
    assert post.peak_swing(columns, 0.0) == pytest.approx(0.8)


def test_peak_swing_needs_the_record():
    time = np.linspace(0, 1e-6, 11)
    columns = {"time": time, "vop": np.full(11, 0.9), "von": np.full(11, 0.9)}
    with pytest.raises(OutputError, match="no output samples"):
        post.peak_swing(columns, 2e-6)
