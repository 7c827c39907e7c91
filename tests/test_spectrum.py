import math

import numpy as np
import pytest

from dsm import spectrum
from dsm.measure import MeasureError

N = 2 ** 16


def ideal_loop(n, amplitude, tone):
    # Boser-Wooley loop of the plan, delaying integrators, input in fractions of full scale
    u = amplitude * np.sin(2 * math.pi * tone * np.arange(n) / n)
    x1 = x2 = 0.0
    bits = np.empty(n)
    for i in range(n):
        v = 1.0 if x2 >= 0 else -1.0
        bits[i] = v
        x1, x2 = x1 + 0.25 * (u[i] - v), x2 + 0.5 * x1 - 0.25 * v
    return bits


# TONE BIN

def test_tone_bin_near_a_fifth_of_the_band():
    assert spectrum.tone_bin(N) == 51                # 256 band bins, a fifth is 51.2
    assert spectrum.tone_bin(2 ** 17) == 103         # 102.4, odd bins only


def test_tone_bin_clear_of_dc_in_a_short_record():
    # 4096 bits: a fifth of the band is bin 3.2, inside DC's window bins
    assert spectrum.tone_bin(4096) == 7


def test_tone_bin_without_room_fails():
    with pytest.raises(MeasureError):
        spectrum.tone_bin(512)


# SNDR

def test_sndr_of_a_sine_in_known_white_noise():
    rng = np.random.default_rng(7)
    tone = spectrum.tone_bin(N)
    amplitude, sigma = 0.5, 1e-3
    values = amplitude * np.sin(2 * math.pi * tone * np.arange(N) / N) + rng.normal(0, sigma, N)
    counted = spectrum.band_bins(N) + 1 - spectrum.LOBE_BINS - (2 * spectrum.LOBE_BINS - 1)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * counted / N))
    assert spectrum.record_sndr_db(values, tone) == pytest.approx(expected, abs=0.6)


def test_sndr_of_the_ideal_loop_at_minus_6_dbfs():
    tone = spectrum.tone_bin(N)
    bits = ideal_loop(N, 0.5, tone)
    assert spectrum.sndr_db(bits, tone) == pytest.approx(85.1, abs=2.0)


def test_sndr_reads_zero_one_bits_like_plus_minus_one():
    tone = spectrum.tone_bin(N)
    bits = ideal_loop(N, 0.5, tone)
    assert spectrum.sndr_db((bits + 1) / 2, tone) == pytest.approx(spectrum.sndr_db(bits, tone))


def test_sndr_falls_6_db_with_half_the_signal():
    tone = spectrum.tone_bin(N)
    full = spectrum.sndr_db(ideal_loop(N, 0.5, tone), tone)
    half = spectrum.sndr_db(ideal_loop(N, 0.25, tone), tone)
    assert full - half == pytest.approx(6.0, abs=2.5)


def test_sndr_at_a_wrong_tone_bin_is_low():
    tone = spectrum.tone_bin(N)
    bits = ideal_loop(N, 0.5, tone)
    assert spectrum.sndr_db(bits, tone + 20) < 0


@pytest.mark.parametrize("bits", [[], [0, 1, 2, 1] * 1024, [0.0, float("nan")] * 2048,
                                  [[0, 1]] * 2048])
def test_sndr_of_garbled_bits_fails(bits):
    with pytest.raises(MeasureError):
        spectrum.sndr_db(bits, 7)


def test_sndr_needs_a_power_of_two():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(np.ones(5000), 7)


def test_sndr_with_tone_outside_band_fails():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(ideal_loop(N, 0.5, 51), 300)
    with pytest.raises(MeasureError):
        spectrum.sndr_db(ideal_loop(N, 0.5, 51), 3)
