"""Spectral figures of a modulator bitstream: SNDR and HD3 in the audio band."""

import numpy as np

DC_BINS = 2       # DC and its Hann leakage into bin 1
SIGNAL_HALF = 1   # Hann main lobe is bin +-1


class SpectrumError(ValueError):
    pass


def _checked_records(samples, length):
    try:
        records = np.asarray(samples, dtype=float)
    except ValueError as error:
        raise SpectrumError(f"records of unequal length or not numbers: {error}") from error
    if records.ndim not in (1, 2) or records.size == 0:
        raise SpectrumError(f"a record, or a list of records, is needed, got shape {records.shape}")
    if records.shape[-1] != length:
        raise SpectrumError(f"record has {records.shape[-1]} samples, expected {length}")
    if not np.all(np.isfinite(records)):
        raise SpectrumError("record holds a value that is not finite")
    return records


def power_spectrum(samples, length):
    """One-sided Hann-windowed power spectrum; the bins of a sine of amplitude A sum to A^2 / 2.

    `samples` is one record, or several records of `length` each, whose spectra are averaged.
    """
    records = _checked_records(samples, length)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)  # periodic Hann
    spectrum = np.fft.rfft(records * window, axis=-1)
    power = np.abs(spectrum) ** 2 / (np.sum(window ** 2) * length / 2.0)
    return power if power.ndim == 1 else power.mean(axis=0)


def band_bins(length, rate, band_hz):
    last = int(np.floor(band_hz * length / rate))
    if last < DC_BINS + 2 * SIGNAL_HALF + 1:
        raise SpectrumError("band holds too few bins")
    return last


def sndr_db(samples, length, rate, signal_bin, band_hz=20e3):
    """SNDR of a coherent tone on `signal_bin`: noise and distortion summed over the in-band bins
    other than the signal's and DC's."""
    power = power_spectrum(samples, length)
    last = band_bins(length, rate, band_hz)
    if not DC_BINS + SIGNAL_HALF <= signal_bin <= last - SIGNAL_HALF:
        raise SpectrumError(f"signal bin {signal_bin} is not inside the band")

    signal_slice = slice(signal_bin - SIGNAL_HALF, signal_bin + SIGNAL_HALF + 1)
    signal = np.sum(power[signal_slice])
    noise_mask = np.zeros(power.size, dtype=bool)
    noise_mask[DC_BINS:last + 1] = True
    noise_mask[signal_slice] = False
    noise = np.sum(power[noise_mask])
    if signal <= 0 or noise <= 0:
        raise SpectrumError("signal or in-band noise is zero")
    return 10.0 * np.log10(signal / noise)


def harmonic_dbc(samples, length, signal_bin, order=3):
    """Level of the harmonic of `order` against the fundamental, in dBc."""
    power = power_spectrum(samples, length)
    harmonic_bin = order * signal_bin
    if harmonic_bin + SIGNAL_HALF >= power.size:
        raise SpectrumError(f"harmonic {order} of bin {signal_bin} is beyond Nyquist")
    fundamental = np.sum(power[signal_bin - SIGNAL_HALF:signal_bin + SIGNAL_HALF + 1])
    harmonic = np.sum(power[harmonic_bin - SIGNAL_HALF:harmonic_bin + SIGNAL_HALF + 1])
    if fundamental <= 0:
        raise SpectrumError("no signal in the signal bins")
    return 10.0 * np.log10(harmonic / fundamental)
