"""Spectrum code against records of known SNDR"""

import numpy as np
import pytest

from chaband.spectrum import SpectrumError, band_bins, tone_sndr, tone_level, window_noise

POINTS = 512
TONE = 129


def tones(*parts, points=POINTS):
    n = np.arange(points)
    return sum(amplitude * np.cos(2 * np.pi * k * n / points + phase) for k, amplitude, phase in parts)


def test_band_bins_of_the_channel():
    assert band_bins(512) == (125, 131)
    assert band_bins(16384) == (3994, 4198)


def test_two_tone_record_gives_amplitude_ratio():
    record = tones((TONE, 0.91, 0.3), (127, 0.0091, 1.1))
    assert tone_sndr(record, POINTS, TONE).sndr_db == pytest.approx(40.0, abs=1e-6)


def test_halving_the_error_tone_adds_six_db():
    loud = tone_sndr(tones((TONE, 0.91, 0.0), (130, 0.02, 0.0)), POINTS, TONE).sndr_db
    quiet = tone_sndr(tones((TONE, 0.91, 0.0), (130, 0.01, 0.0)), POINTS, TONE).sndr_db
    assert quiet - loud == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_power_outside_the_band_is_not_counted():
    inside = tones((TONE, 0.91, 0.0), (126, 0.01, 0.0))
    outside = inside + tones((200, 0.5, 0.0), (60, 0.5, 0.0)) + 0.3
    assert tone_sndr(outside, POINTS, TONE).sndr_db == pytest.approx(tone_sndr(inside, POINTS, TONE).sndr_db, abs=1e-6)


def test_signal_level_in_dbfs():
    result = tone_sndr(tones((TONE, tone_level(-6.0), 0.0), (127, 1e-3, 0.0)), POINTS, TONE)
    assert result.signal_dbfs == pytest.approx(-6.0, abs=1e-6)
    assert tone_level(-6.0) == pytest.approx(0.912, abs=1e-3)


def test_white_noise_power_matches_its_variance():
    rng = np.random.default_rng(7)
    sigma = 0.01
    record = tones((TONE, 0.91, 0.0)) + rng.normal(0, sigma, (64, POINTS))
    first, last = band_bins(POINTS)
    expected = sigma ** 2 * (last - first) * 2 / POINTS
    measured = np.mean([window_noise(row, POINTS, TONE, (39e6, 41e6), exclude=0) for row in record])
    assert measured == pytest.approx(expected, rel=0.15)


def test_tone_outside_the_band_fails():
    record = tones((100, 0.91, 0.0), (127, 0.01, 0.0))
    with pytest.raises(SpectrumError, match="outside the band"):
        tone_sndr(record, POINTS, 100)


def test_truncated_record_fails():
    record = tones((TONE, 0.91, 0.0), (127, 0.01, 0.0))[:-1]
    with pytest.raises(SpectrumError, match="511 samples"):
        tone_sndr(record, POINTS, TONE)


def test_record_with_nan_fails():
    record = tones((TONE, 0.91, 0.0), (127, 0.01, 0.0))
    record[40] = np.nan
    with pytest.raises(SpectrumError):
        tone_sndr(record, POINTS, TONE)


def test_record_without_noise_fails():
    with pytest.raises(SpectrumError, match="no power besides"):
        tone_sndr(tones((TONE, 0.91, 0.0)), POINTS, TONE)
