import numpy as np
import pytest

from sigma import spectrum

FS = 3.072e6
COUNT = 2 ** 16
TONE_BIN = 65
FREQUENCY = TONE_BIN * FS / COUNT


def tone(amplitude=0.5, harmonics=(), noise=0.0, seed=11):
    n = np.arange(COUNT)
    phase = 2 * np.pi * TONE_BIN * n / COUNT + 0.3
    record = amplitude * np.sin(phase)
    for order, level_dbc in harmonics:
        record += amplitude * 10 ** (level_dbc / 20) * np.sin(order * phase)
    record += np.random.default_rng(seed).normal(0.0, noise, COUNT) if noise else 0.0
    return record + 0.01


def expected_snr_db(amplitude, sigma):
    noise_bins = len(spectrum.band_bins(COUNT, FS)) - 3
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * noise_bins / COUNT))


# KNOWN ANSWERS
def test_band_holds_bins_1_to_512():
    bins = spectrum.band_bins(COUNT, FS)
    assert bins[0] == 1 and bins[-1] == 512


@pytest.mark.parametrize("sigma", [2e-4, 2e-5, 4e-5])
def test_noise_floor_within_half_db(sigma):
    measured = spectrum.sndr_db(tone(noise=sigma), FREQUENCY, FS, COUNT)
    assert measured == pytest.approx(expected_snr_db(0.5, sigma), abs=0.5)


def test_doubled_amplitude_reads_6_db_more():
    low = spectrum.sndr_db(tone(0.25, noise=2e-5), FREQUENCY, FS, COUNT)
    high = spectrum.sndr_db(tone(0.5, noise=2e-5), FREQUENCY, FS, COUNT)
    assert high - low == pytest.approx(6.02, abs=0.5)


def test_harmonics_count_as_distortion():
    record = tone(harmonics=[(2, -70.0), (3, -80.0)], noise=1e-8)
    expected = -10 * np.log10(10 ** -7 + 10 ** -8)
    assert spectrum.sndr_db(record, FREQUENCY, FS, COUNT) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("harmonics", [
    [(2, -70.0), (3, -80.0)],
    [(2, -80.0), (3, -70.0)],
])
def test_worst_harmonic_in_both_orders(harmonics):
    record = tone(harmonics=harmonics, noise=1e-8)
    assert spectrum.worst_harmonic_dbc(record, FREQUENCY, FS, COUNT) == pytest.approx(-70.0, abs=0.1)


def test_harmonic_beyond_band_is_ignored():
    # the 9th harmonic of bin 65 sits at bin 585, past 24 kHz
    record = tone(harmonics=[(2, -100.0), (9, -40.0)], noise=1e-9)
    assert spectrum.worst_harmonic_dbc(record, FREQUENCY, FS, COUNT) == pytest.approx(-100.0, abs=0.5)


# BROKEN RECORDS
def test_truncated_record_raises():
    record = tone()
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record[:-1], FREQUENCY, FS, COUNT)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record[:COUNT // 2], FREQUENCY, FS, COUNT)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record[:-1], FREQUENCY, FS)


def test_half_record_without_length_is_not_coherent():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone()[:COUNT // 2], FREQUENCY, FS)


def test_garbled_record_raises():
    record = tone()
    record[1000] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record, FREQUENCY, FS, COUNT)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(["0.1", "x"] * (COUNT // 2), FREQUENCY, FS, COUNT)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.zeros((2, COUNT // 2)), FREQUENCY, FS)


def test_tone_off_bin_raises():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(), FREQUENCY * 1.001, FS, COUNT)
