import math
from pathlib import Path

import numpy as np
import pytest

from dsm import measure
from dsm.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def clock(period=156.25e-9, cycles=400, step=0.125e-9, edge=1e-9, delay=10e-9):
    t = np.arange(0, delay + cycles * period, step)
    phase = np.mod(t - delay, period)
    v = np.where(phase < edge, phase / edge,
                 np.where(phase < period / 2, 1.0,
                          np.where(phase < period / 2 + edge, 1 - (phase - period / 2) / edge, 0.0)))
    v[t < delay] = 0.0
    return t, VDD * v


# TABLE READER

def test_read_table_recorded_ngspice_file():
    table = measure.read_table(CASES / "wrdata_pulse.txt")
    assert list(table) == ["time", "clk", "vb"]
    assert len(table["time"]) == 147
    rises = measure.crossings(table["time"], table["clk"], 0.9, "rise")
    falls = measure.crossings(table["time"], table["clk"], 0.9, "fall")
    assert rises == pytest.approx([10.5e-9, 60.5e-9], abs=1e-12)
    assert falls == pytest.approx([31.5e-9, 81.5e-9], abs=1e-12)


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "0 1\n2 3\n4 5\n",
    "time a\n0 1\n",
    "time a\n0 1\n1 2 3\n",
    "time a\n0 1\n1 x\n",
    "time a\n0 1\n1 nan\n",
    "time a\n0 1\n1 inf\n",
    "time a a\n0 1 2\n1 2 3\n",
])
def test_read_table_rejects_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path, text))


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_missing_column():
    with pytest.raises(MeasureError):
        measure.column({"time": np.zeros(2)}, "clk")


# CROSSINGS

def test_crossings_interpolate_and_tell_edges_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.75])
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5, "both")


def test_phase_ends_are_one_ns_early():
    t, clk = clock(cycles=4)
    ends = measure.phase_ends(t, clk, VDD, 0, t[-1])
    expected = 10e-9 + 156.25e-9 / 2 + 0.5e-9 + 156.25e-9 * np.arange(4) - 1e-9
    assert ends == pytest.approx(expected, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.phase_ends(t, clk, VDD, 0, 50e-9)


# BIT DENSITY

def bits_at_edges(t, clk, pattern):
    # DOUT holds each bit from half a period before the edge that samples it
    edges = measure.crossings(t, clk, VDD / 2, "rise")
    index = np.searchsorted(edges - 78e-9, t) - 1
    return VDD * np.asarray(pattern)[np.clip(index, 0, len(pattern) - 1)]


def test_density_counts_the_right_bits():
    t, clk = clock(cycles=400)
    pattern = np.zeros(400)
    pattern[128:128 + 256:4] = 1
    pattern[:128] = 1
    assert measure.density_pct(t, clk, bits_at_edges(t, clk, pattern), VDD) == pytest.approx(25.0)
    assert measure.density_pct(t, clk, VDD - bits_at_edges(t, clk, pattern), VDD) == pytest.approx(75.0)


def test_density_fails_on_undecided_bit():
    t, clk = clock(cycles=400)
    dout = np.full_like(t, VDD)
    dout[(t > 128 * 156.25e-9) & (t < 140 * 156.25e-9)] = 0.5 * VDD
    with pytest.raises(MeasureError, match="undecided"):
        measure.density_pct(t, clk, dout, VDD)


def test_density_fails_on_too_few_edges():
    t, clk = clock(cycles=383)
    with pytest.raises(MeasureError, match="edges"):
        measure.density_pct(t, clk, np.full_like(t, VDD), VDD)


# COMMON MODE

def test_cm_error_and_peak():
    t = np.linspace(0, 1e-6, 1001)
    outp = 0.9 + 0.2 * np.sin(2e7 * t) + 0.010
    outn = 0.9 - 0.2 * np.sin(2e7 * t) - 0.030 * (t > 0.5e-6)
    assert measure.cm_error_mv(t, outp, outn, [0.1e-6, 0.2e-6], 0.9) == pytest.approx(5.0)
    assert measure.cm_error_mv(t, outp, outn, [0.2e-6, 0.7e-6], 0.9) == pytest.approx(10.0)
    assert measure.cm_error_mv(t, outp, outn, [0.7e-6, 0.2e-6], 0.9) == pytest.approx(10.0)
    assert measure.cm_peak_mv(t, outp, outn, 0.0, 0.4e-6, 0.9) == pytest.approx(5.0)
    assert measure.cm_peak_mv(t, outp, outn, 0.0, 1e-6, 0.9) == pytest.approx(10.0)
    assert measure.cm_error_mv(t, outp, outn, [0.1e-6], 0.95) == pytest.approx(45.0)
    with pytest.raises(MeasureError):
        measure.cm_error_mv(t, outp, outn, [2e-6], 0.9)
    with pytest.raises(MeasureError):
        measure.cm_error_mv(t, outp, outn, [], 0.9)


# SETTLING

def test_settle_of_exponential_step():
    tau = 5e-9
    t = np.linspace(0, 400e-9, 40001)
    v = np.where(t < 100e-9, 0.3, 0.3 - 0.5 * (1 - np.exp(-(t - 100e-9) / tau)))
    result = measure.settle_ns(t, v, 100e-9, 390e-9)
    assert result == pytest.approx(tau * math.log(1000) * 1e9, rel=1e-3)
    assert measure.settle_ns(t, v, 100e-9, 390e-9, tol=1e-2) == pytest.approx(
        tau * math.log(100) * 1e9, rel=1e-3)


def test_settle_counts_the_last_excursion():
    t = np.linspace(0, 100e-9, 10001)
    v = np.where(t <= 10e-9, 0.0, 1.0)
    v = np.where((t > 40e-9) & (t < 45e-9), 1.01, v)
    assert measure.settle_ns(t, v, 10e-9, 90e-9) == pytest.approx(35.0, abs=0.02)


def test_settle_rejects_bad_input():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError, match="small"):
        measure.settle_ns(t, np.full_like(t, 0.9), 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        measure.settle_ns(t, t * 1e7, 10e-9, 200e-9)
    with pytest.raises(MeasureError):
        measure.settle_ns(t, t * 1e7, 50e-9, 20e-9)


# OPEN-LOOP AC

def two_pole(a0, p1, p2, sign=1.0):
    freq = np.logspace(-3, 10, 20 * 13 + 1)
    h = sign * a0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))
    y = np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2])
    unity = math.sqrt(max(y.real))
    margin = 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2))
    return freq, h, unity, margin


def test_ac_figures_two_pole():
    freq, h, unity, margin = two_pole(1000, 100e3, 150e6)
    figures = measure.ac_figures(freq, h)
    assert figures["gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert figures["ugbw_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, rel=0.01)
    assert 50 < margin < 65


def test_ac_figures_low_margin():
    freq, h, unity, margin = two_pole(3000, 30e3, 20e6)
    figures = measure.ac_figures(freq, h)
    assert figures["pm_deg"] == pytest.approx(margin, rel=0.01)
    assert margin < 30


def test_ac_figures_grid_above_the_first_pole():
    # the CM loop is swept from 100 kHz, above its dominant pole at some corners
    freq, h, unity, margin = two_pole(60, 80e3, 60e6)
    keep = freq >= 100e3
    figures = measure.ac_figures(freq[keep], h[keep])
    assert figures["ugbw_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, rel=0.01)


def test_ac_figures_rejects_inverted_gain_above_the_first_pole():
    freq, h, _, _ = two_pole(60, 80e3, 60e6, sign=-1.0)
    keep = freq >= 100e3
    with pytest.raises(MeasureError, match="inverted"):
        measure.ac_figures(freq[keep], h[keep])


def test_ac_figures_rejects_inverted_gain():
    freq, h, _, _ = two_pole(1000, 100e3, 150e6, sign=-1.0)
    with pytest.raises(MeasureError, match="inverted"):
        measure.ac_figures(freq, h)


def test_ac_figures_rejects_bad_input():
    freq, h, _, _ = two_pole(1000, 100e3, 150e6)
    with pytest.raises(measure.NoUnityCrossing):
        measure.ac_figures(freq, h / 1e4)
    with pytest.raises(MeasureError):
        measure.ac_figures(freq[::-1], h[::-1])
    bad = h.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        measure.ac_figures(freq, bad)


# POWER

def test_power_of_supply_and_references():
    t = np.linspace(0, 1e-6, 1001)
    ivdd = np.where(t < 0.5e-6, 100e-6, 300e-6)
    iref = np.full_like(t, 10e-6)
    pairs = [(1.8, ivdd), (1.4, iref), (0.4, -iref)]
    assert measure.power_mw(t, pairs, 0, 1e-6) == pytest.approx(0.36 + 0.01, rel=1e-3)
    assert measure.power_mw(t, pairs, 0.6e-6, 1e-6) == pytest.approx(0.54 + 0.01, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.power_mw(t, pairs, 0, 2e-6)
    with pytest.raises(MeasureError):
        measure.power_mw(t, [], 0, 1e-6)


# GAIN IN BAND

def test_gain_at_band_edge_of_one_pole():
    freq = np.logspace(-3, 9, 12 * 40 + 1)
    h = 1000 / (1 + 1j * freq / 10e3)
    assert measure.gain_at_db(freq, h, 25e3) == pytest.approx(60 - 10 * np.log10(1 + 2.5 ** 2), abs=0.02)
    assert measure.gain_at_db(freq, 2 * h, 25e3) - measure.gain_at_db(freq, h, 25e3) == pytest.approx(6.02, abs=0.01)
    assert measure.gain_at_db(freq, h, 1e-3) == pytest.approx(60, abs=1e-3)


def test_gain_at_outside_or_garbled_fails():
    freq = np.logspace(0, 6, 61)
    h = 10 / (1 + 1j * freq / 1e3)
    with pytest.raises(MeasureError):
        measure.gain_at_db(freq, h, 1e7)
    with pytest.raises(MeasureError):
        measure.gain_at_db(freq[::-1], h, 1e3)
    bad = h.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        measure.gain_at_db(freq, bad, 1e3)
