"""Tuning-code pick"""

import math

import pytest

from chaband.trim import TrimError, centre_error_pct, largest_step_pct, pick_code


def test_nearest_code_wins_in_either_order():
    assert pick_code({3: 39.5e6, 4: 40.2e6}) == 4
    assert pick_code({3: 40.2e6, 4: 39.5e6}) == 3


def test_nearest_below_and_above():
    assert pick_code({10: 40.9e6, 11: 40.3e6, 12: 39.8e6, 13: 39.2e6}) == 12
    assert pick_code({10: 40.6e6, 11: 40.15e6, 12: 39.8e6, 13: 39.2e6}) == 11


def test_tie_goes_to_the_lower_code():
    assert pick_code({7: 40.5e6, 6: 39.5e6}) == 6


def test_empty_or_broken_sweep_fails():
    with pytest.raises(TrimError):
        pick_code({})
    with pytest.raises(TrimError):
        pick_code({1: math.nan, 2: 40e6})
    with pytest.raises(TrimError):
        pick_code({-1: 40e6})


def test_centre_error_sign():
    assert centre_error_pct(40.4e6) == pytest.approx(1.0)
    assert centre_error_pct(39.6e6) == pytest.approx(-1.0)


def test_step_takes_the_larger_neighbour():
    peaks = {4: 41.0e6, 5: 40.0e6, 6: 39.6e6}
    assert largest_step_pct(peaks, 5) == pytest.approx(2.5)
    peaks = {4: 40.4e6, 5: 40.0e6, 6: 39.0e6}
    assert largest_step_pct(peaks, 5) == pytest.approx(2.5)
    with pytest.raises(TrimError):
        largest_step_pct({5: 40e6}, 5)
