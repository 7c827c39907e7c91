import math

import numpy as np
import pytest

from dsm import tone
from dsm.measure import MeasureError

VDD = 1.8
PERIOD = 156.25e-9


def write_record(path, bits, edges):
    """CLK rising at 10 ns + k PERIOD for k < edges, DOUT moving 80 ns after each rise."""
    rows = []
    for cycle in range(edges):
        start = 10e-9 + cycle * PERIOD
        level = VDD * bits[cycle - 1] if cycle >= 1 else 0.0
        nxt = VDD * bits[cycle] if cycle < len(bits) else level
        rows += [(start - 1e-9, 0.0, level), (start, VDD, level), (start + 80e-9, VDD, level),
                 (start + 81e-9, 0.0, nxt)]
    lines = [" time clk dout"] + [f" {t:.9e} {c:.4f} {d:.4f}" for t, c, d in rows]
    path.write_text("\n".join(lines) + "\n")


def test_bits_are_read_on_rising_clock(tmp_path):
    pattern = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1]
    write_record(tmp_path / "tone.txt", pattern, 11)
    bits = tone.tone_bits(tmp_path / "tone.txt", VDD, first=3, count=8)
    assert list(bits) == pattern[2:10]


def test_edge_count_must_match(tmp_path):
    write_record(tmp_path / "tone.txt", [1, 0] * 6, 12)
    with pytest.raises(MeasureError):
        tone.tone_bits(tmp_path / "tone.txt", VDD, first=3, count=8)
    with pytest.raises(MeasureError):
        tone.tone_bits(tmp_path / "missing.txt", VDD, first=3, count=8)


def test_figures_of_a_sine_record():
    n = tone.BITS
    values = np.sin(2 * math.pi * 7 * np.arange(n) / n) * 0.5
    bits = (np.random.default_rng(1).random(n) < (1 + values) / 2).astype(int)
    figures = tone.tone_figures(bits)
    assert figures["tone_bin"] == 7
    assert figures["bits"] == n
    assert figures["density_pct"] == pytest.approx(50, abs=2)
    with pytest.raises(MeasureError):
        tone.tone_figures(np.array([0, 1, 2]))
