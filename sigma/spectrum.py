import numpy as np

BAND = (20.0, 24e3)


class SpectrumError(ValueError):
    """The record cannot give a spectrum: wrong length, not finite, or not coherent."""


def check_record(record, length=None):
    """The record as a float array, after checking that it is whole and finite."""
    try:
        data = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"record is not numeric: {error}") from error
    if data.ndim != 1:
        raise SpectrumError(f"record has {data.ndim} dimensions, expected 1")
    if length is not None and len(data) != length:
        raise SpectrumError(f"record holds {len(data)} samples, expected {length}")
    if len(data) < 1024 or len(data) & (len(data) - 1):
        raise SpectrumError(f"record length {len(data)} is not a power of two of at least 1024")
    if not np.all(np.isfinite(data)):
        raise SpectrumError("record holds values that are not finite")
    return data


def power_spectrum(record, length=None):
    """One-sided power per bin after removing the mean and applying a periodic Hann window."""
    data = check_record(record, length)
    count = len(data)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft((data - data.mean()) * window)
    return np.abs(spectrum) ** 2


def tone_bin(frequency, count, fs):
    """Bin of a coherent tone. A tone between bins means a wrong rate or a cut record."""
    exact = frequency * count / fs
    nearest = int(round(exact))
    if abs(exact - nearest) > 1e-6 or nearest < 2:
        raise SpectrumError(f"tone at {frequency} Hz sits at bin {exact:.4f}, not on a bin")
    return nearest


def band_bins(count, fs, band=BAND):
    low = max(1, int(np.ceil(band[0] * count / fs)))
    high = int(np.floor(band[1] * count / fs))
    return np.arange(low, high + 1)


def sndr_db(record, frequency, fs, length=None, band=BAND):
    """SNDR in the band, the tone taken as its bin and the two beside it (Hann main lobe)."""
    power = power_spectrum(record, length)
    count = 2 * (len(power) - 1)
    tone = tone_bin(frequency, count, fs)
    signal_bins = np.arange(tone - 1, tone + 2)
    noise_bins = np.setdiff1d(band_bins(count, fs, band), signal_bins)
    signal = power[signal_bins].sum()
    noise = power[noise_bins].sum()
    if noise <= 0 or signal <= 0:
        raise SpectrumError("no signal or no noise in the band")
    return 10 * np.log10(signal / noise)


def worst_harmonic_dbc(record, frequency, fs, length=None, band=BAND, orders=range(2, 10)):
    """Largest in-band harmonic against the tone, each taken over its own three bins."""
    power = power_spectrum(record, length)
    count = 2 * (len(power) - 1)
    tone = tone_bin(frequency, count, fs)
    inside = band_bins(count, fs, band)
    signal = power[tone - 1:tone + 2].sum()
    worst = None
    for order in orders:
        centre = order * tone
        if centre + 1 > inside[-1]:
            break
        level = 10 * np.log10(power[centre - 1:centre + 2].sum() / signal)
        worst = level if worst is None else max(worst, level)
    if worst is None:
        raise SpectrumError("no harmonic falls in the band")
    return worst
