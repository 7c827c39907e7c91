import math

import numpy as np

from dsm.measure import MeasureError

CLOCK_HZ = 6.4e6
BAND_HZ = 25e3
LOBE_BINS = 4          # first null of the 4-term Blackman-Harris window, in bins
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


def blackman_harris(n):
    x = 2 * math.pi * np.arange(n) / n
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(x) + a2 * np.cos(2 * x) - a3 * np.cos(3 * x)


def band_bins(n, fs_hz=CLOCK_HZ, band_hz=BAND_HZ):
    return int(math.floor(band_hz * n / fs_hz + 1e-9))


def tone_bin(n, fs_hz=CLOCK_HZ, band_hz=BAND_HZ, fraction=0.2):
    # The tone sits on an odd bin, so that the record exercises every phase of it, and its
    # window bins must stay clear of those of DC.
    top = band_bins(n, fs_hz, band_hz)
    lowest = 2 * LOBE_BINS - 1
    candidates = [b for b in range(lowest, top - LOBE_BINS + 1) if b % 2 == 1]
    if not candidates:
        raise MeasureError(f"{n} bits leave no bin in the band clear of DC's window bins")
    target = fraction * band_hz * n / fs_hz
    return min(candidates, key=lambda b: (abs(b - target), b))


def as_levels(bits):
    values = np.asarray(bits, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no output bits")
    if not np.all(np.isfinite(values)):
        raise MeasureError("output bits hold a value that is not a number")
    levels = set(np.unique(values).tolist())
    if levels <= {0.0, 1.0}:
        return 2 * values - 1
    if levels <= {-1.0, 1.0}:
        return values
    raise MeasureError(f"output bits must be 0/1 or -1/+1, found {sorted(levels)[:4]}")


def power_spectrum(values):
    spectrum = np.fft.rfft(values * blackman_harris(len(values)))
    return np.abs(spectrum) ** 2


def sndr_db(bits, tone, fs_hz=CLOCK_HZ, band_hz=BAND_HZ):
    return record_sndr_db(as_levels(bits), tone, fs_hz, band_hz)


def record_sndr_db(values, tone, fs_hz=CLOCK_HZ, band_hz=BAND_HZ):
    values = np.asarray(values, dtype=float)
    n = len(values)
    if n & (n - 1):
        raise MeasureError(f"{n} bits is not a power of two")
    top = band_bins(n, fs_hz, band_hz)
    if tone - LOBE_BINS + 1 < LOBE_BINS or tone + LOBE_BINS - 1 > top:
        raise MeasureError(f"tone bin {tone} and its window bins do not lie inside the band "
                           f"clear of DC (bins {2 * LOBE_BINS - 1} to {top - LOBE_BINS + 1})")

    power = power_spectrum(values)
    signal_bins = range(tone - LOBE_BINS + 1, tone + LOBE_BINS)
    noise_bins = [b for b in range(LOBE_BINS, top + 1) if b not in signal_bins]
    signal = power[list(signal_bins)].sum()
    noise = power[noise_bins].sum()
    if signal <= 0:
        raise MeasureError(f"no signal at tone bin {tone}")
    if noise <= 0:
        raise MeasureError("no noise in the band, the record cannot be a modulator's")
    return 10 * math.log10(signal / noise)
