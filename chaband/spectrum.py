"""Spectrum of a modulator record"""

from dataclasses import dataclass

import numpy as np

SAMPLE_RATE = 160e6
CHANNEL = (39e6, 41e6)
FULL_SCALE_LEVELS = 1.82


class SpectrumError(ValueError):
    """A record that cannot give a figure."""


@dataclass(frozen=True)
class ToneResult:
    sndr_db: float
    signal_dbfs: float
    noise_dbfs: float
    tone_bin: int
    band_bins: tuple


def band_bins(points, band=CHANNEL, sample_rate=SAMPLE_RATE):
    """FFT bins whose centre lies inside the band, ends included."""
    resolution = sample_rate / points
    first = int(np.ceil(band[0] / resolution - 1e-9))
    last = int(np.floor(band[1] / resolution + 1e-9))
    if first < 1 or last >= points // 2 or last < first:
        raise SpectrumError(f"band {band} has no bins below Nyquist for {points} points")
    return first, last


def power_spectrum(record, points):
    """One-sided power per bin of a rectangular-window FFT, in level squared (a tone of amplitude A gives A^2/2)."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise SpectrumError("the record must be one-dimensional")
    if len(record) != points:
        raise SpectrumError(f"the record holds {len(record)} samples, not {points}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not a number")
    spectrum = np.fft.rfft(record) / points
    power = 2 * np.abs(spectrum) ** 2
    power[0] /= 2
    return power


def tone_sndr(record, points, tone_bin, band=CHANNEL, sample_rate=SAMPLE_RATE, full_scale=FULL_SCALE_LEVELS):
    """In-band SNDR of a coherent tone: the tone bin against every other bin of the band."""
    power = power_spectrum(record, points)
    first, last = band_bins(points, band, sample_rate)
    if not first <= tone_bin <= last:
        raise SpectrumError(f"tone bin {tone_bin} lies outside the band bins {first} to {last}")
    signal = power[tone_bin]
    noise = power[first:last + 1].sum() - signal
    if signal <= 0:
        raise SpectrumError("the tone bin holds no power")
    if noise <= 0:
        raise SpectrumError("the band holds no power besides the tone")
    reference = full_scale ** 2 / 2
    return ToneResult(
        sndr_db=10 * np.log10(signal / noise),
        signal_dbfs=10 * np.log10(signal / reference),
        noise_dbfs=10 * np.log10(noise / reference),
        tone_bin=tone_bin,
        band_bins=(first, last),
    )


def window_noise(record, points, tone_bin, band, sample_rate=SAMPLE_RATE, exclude=1):
    """Power in a band without the tone bin and its neighbours, in level squared."""
    power = power_spectrum(record, points)
    first, last = band_bins(points, band, sample_rate)
    kept = np.ones(last - first + 1, dtype=bool)
    for offset in range(-exclude, exclude + 1):
        if first <= tone_bin + offset <= last:
            kept[tone_bin + offset - first] = False
    return power[first:last + 1][kept].sum()


def tone_level(dbfs, full_scale=FULL_SCALE_LEVELS):
    """Amplitude in quantizer levels of a tone at dbfs."""
    return full_scale * 10 ** (dbfs / 20)
