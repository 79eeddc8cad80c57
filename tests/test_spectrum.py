import numpy as np
import pytest

from scripts.spectrum import SpectrumError, harmonic_dbc, power_spectrum, sndr_db

LENGTH = 4096
RATE = 2.56e6


def tone(amplitude, bin_index, phase=0.3):
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * bin_index * n / LENGTH + phase)


def test_sine_power_is_half_its_square():
    power = power_spectrum(tone(0.8, 3), LENGTH)
    assert np.sum(power[2:5]) == pytest.approx(0.32, rel=1e-9)


def test_sndr_of_tone_against_inband_spur():
    record = tone(0.5, 3) + tone(0.5e-3, 11)
    assert sndr_db(record, LENGTH, RATE, 3) == pytest.approx(60.0, abs=0.01)


def test_sndr_moves_6db_for_twice_the_amplitude():
    small = sndr_db(tone(0.25, 3) + tone(1e-3, 17), LENGTH, RATE, 3)
    large = sndr_db(tone(0.5, 3) + tone(1e-3, 17), LENGTH, RATE, 3)
    assert large - small == pytest.approx(20 * np.log10(2), abs=0.01)


def test_out_of_band_spur_is_ignored():
    record = tone(0.5, 3) + tone(0.5e-3, 11) + tone(0.4, 200)
    assert sndr_db(record, LENGTH, RATE, 3) == pytest.approx(60.0, abs=0.01)


def test_dc_offset_is_not_noise():
    record = tone(0.5, 3) + tone(0.5e-3, 11) + 0.1
    assert sndr_db(record, LENGTH, RATE, 3) == pytest.approx(60.0, abs=0.01)


def test_white_noise_sndr():
    generator = np.random.default_rng(20261220)
    sigma = 1e-2
    record = tone(0.5, 3) + generator.normal(0.0, sigma, LENGTH)
    counted_bins = 33 - 2 - 3
    expected = 10 * np.log10(0.125 / (sigma ** 2 * counted_bins / (LENGTH / 2)))
    assert sndr_db(record, LENGTH, RATE, 3) == pytest.approx(expected, abs=1.5)


def test_hd3_level_and_sign():
    record = tone(0.5, 3) + tone(5e-3, 9)
    assert harmonic_dbc(record, LENGTH, 3) == pytest.approx(-40.0, abs=0.01)


def test_hd3_moves_6db_for_twice_the_harmonic():
    small = harmonic_dbc(tone(0.5, 3) + tone(5e-3, 9), LENGTH, 3)
    large = harmonic_dbc(tone(0.5, 3) + tone(10e-3, 9), LENGTH, 3)
    assert large - small == pytest.approx(20 * np.log10(2), abs=0.01)


def test_truncated_record_fails():
    with pytest.raises(SpectrumError, match="4095 samples"):
        sndr_db(tone(0.5, 3)[:-1], LENGTH, RATE, 3)


def test_garbled_record_fails():
    record = tone(0.5, 3)
    record[100] = np.nan
    with pytest.raises(SpectrumError, match="not finite"):
        sndr_db(record, LENGTH, RATE, 3)
    with pytest.raises(SpectrumError, match="2048 samples"):
        sndr_db(tone(0.5, 3).reshape(2, -1), LENGTH, RATE, 3)
    with pytest.raises(SpectrumError, match="list of records"):
        sndr_db(tone(0.5, 3).reshape(1, 2, -1), LENGTH, RATE, 3)


def test_averaged_records_share_their_noise():
    first = tone(0.5, 3) + tone(0.5e-3, 11)
    second = tone(0.5, 3, phase=1.1) + tone(1e-3, 11)
    # signal 0.125 in both, spur power (1.25e-7 + 5e-7) / 2 on average
    assert sndr_db([first, second], LENGTH, RATE, 3) == pytest.approx(56.02, abs=0.01)
    assert sndr_db([second, first], LENGTH, RATE, 3) == pytest.approx(56.02, abs=0.01)
    assert sndr_db([first, first], LENGTH, RATE, 3) == pytest.approx(60.0, abs=0.01)
    assert harmonic_dbc([tone(0.5, 3) + tone(5e-3, 9), tone(0.5, 3)], LENGTH, 3) == pytest.approx(
        -40.0 - 10 * np.log10(2), abs=0.01)


def test_averaged_records_of_unequal_length_fail():
    with pytest.raises(SpectrumError, match="unequal length"):
        sndr_db([tone(0.5, 3), tone(0.5, 3)[:-1]], LENGTH, RATE, 3)
    with pytest.raises(SpectrumError, match="not finite"):
        sndr_db([tone(0.5, 3), np.full(LENGTH, np.inf)], LENGTH, RATE, 3)


def test_signal_outside_band_fails():
    with pytest.raises(SpectrumError, match="not inside the band"):
        sndr_db(tone(0.5, 40), LENGTH, RATE, 40)


def test_silent_record_fails():
    with pytest.raises(SpectrumError, match="zero"):
        sndr_db(np.zeros(LENGTH), LENGTH, RATE, 3)
