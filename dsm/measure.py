import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


class NoUnityCrossing(MeasureError):
    pass


# TABLES

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of column names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in {names}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {fields}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or inf in the data")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name!r} (columns: {', '.join(table)})")
    return table[name]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# CHECKS

def _series(t, *values):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("a record needs at least 2 time points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("time is not finite and non-decreasing")
    arrays = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != t.shape:
            raise MeasureError(f"signal has {value.size} points, time has {t.size}")
        if not np.all(np.isfinite(value)):
            raise MeasureError("NaN or inf in a signal")
        arrays.append(value)
    return t, arrays


def _inside(t, *times):
    for time in times:
        if not (t[0] <= time <= t[-1]):
            raise MeasureError(f"time {time:.4g} s is outside the record {t[0]:.4g} .. {t[-1]:.4g} s")


def _finite(*numbers):
    for number in numbers:
        if not math.isfinite(number):
            raise MeasureError(f"not a finite number: {number}")


# EDGES

def crossings(t, v, level, edge):
    t, (v,) = _series(t, v)
    _finite(level)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_ends(t, phase, vdd, t0, t1):
    falls = crossings(t, phase, vdd / 2, "fall")
    falls = falls[(falls >= t0) & (falls <= t1)]
    if len(falls) == 0:
        raise MeasureError(f"no falling phase edge between {t0:.4g} and {t1:.4g} s")
    return falls - 1e-9


# BIT DENSITY

def sampled_bits(t, clk, dout, vdd, first, bits):
    """DOUT read on rising CLK edges first to first + bits - 1, as 0 and 1."""
    t, (clk, dout) = _series(t, clk, dout)
    _finite(vdd)
    if vdd <= 0 or first < 0 or bits < 1:
        raise MeasureError(f"bad arguments vdd={vdd} first={first} bits={bits}")

    edges = crossings(t, clk, vdd / 2, "rise")
    if len(edges) < first + bits:
        raise MeasureError(f"{len(edges)} rising clock edges, need {first + bits}")
    samples = np.interp(edges[first:first + bits], t, dout)

    ones = samples > 0.7 * vdd
    zeros = samples < 0.3 * vdd
    undecided = np.nonzero(~ones & ~zeros)[0]
    if len(undecided):
        bit = first + undecided[0]
        raise MeasureError(f"{len(undecided)} undecided bits, first at edge {bit} "
                           f"({samples[undecided[0]]:.3f} V)")
    return ones.astype(int)


def density_pct(t, clk, dout, vdd, first=128, bits=256):
    return 100.0 * np.mean(sampled_bits(t, clk, dout, vdd, first, bits))


# COMMON MODE

def cm_error_mv(t, outp, outn, times, target):
    t, (outp, outn) = _series(t, outp, outn)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    _finite(target, *times)
    if len(times) == 0:
        raise MeasureError("no sample times")
    _inside(t, times.min(), times.max())
    common = np.interp(times, t, (outp + outn) / 2)
    return 1e3 * np.max(np.abs(common - target))


def cm_peak_mv(t, outp, outn, t0, t1, target):
    t, (outp, outn) = _series(t, outp, outn)
    _finite(target)
    times, common = _window(t, (outp + outn) / 2, t0, t1)
    return 1e3 * np.max(np.abs(common - target))


def _window(t, y, t0, t1):
    _finite(t0, t1)
    if not t0 < t1:
        raise MeasureError(f"empty window {t0:.4g} .. {t1:.4g} s")
    _inside(t, t0, t1)
    keep = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[keep], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[keep], [np.interp(t1, t, y)]))
    return times, values


# SETTLING

def settle_ns(t, v, t_start, t_final, tol=1e-3, min_step=1e-6):
    t, (v,) = _series(t, v)
    _finite(t_start, t_final, tol)
    if not t_start < t_final:
        raise MeasureError(f"final time {t_final:.4g} s is not after the start {t_start:.4g} s")
    _inside(t, t_start, t_final)

    initial = np.interp(t_start, t, v)
    final = np.interp(t_final, t, v)
    step = final - initial
    if abs(step) < min_step:
        raise MeasureError(f"step of {step:.3g} V is too small to time")
    band = tol * abs(step)

    # The final point closes the record, so the last excursion always has a point after it.
    keep = (t > t_start) & (t < t_final)
    times = np.concatenate((t[keep], [t_final]))
    error = np.concatenate((np.abs(v[keep] - final), [0.0]))
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    settled = times[last] + fraction * (times[last + 1] - times[last])
    return 1e9 * (settled - t_start)


# OPEN-LOOP AC

def ac_figures(freq, h):
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or len(freq) < 2 or h.shape != freq.shape:
        raise MeasureError("frequency and gain must be equal 1-D arrays of 2 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise MeasureError("NaN or inf in the AC data")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency grid is not positive and rising")
    if np.any(h == 0):
        raise MeasureError("zero gain in the AC data")

    log_freq = np.log10(freq)
    gain_db = 20 * np.log10(np.abs(h))
    phase = np.degrees(np.unwrap(np.angle(h)))

    # An inverted h has its phase near 180 deg at DC and would show a large false margin.
    # A dominant pole below the first frequency brings at most 90 deg, so more than that
    # at the first point means an inverted gain or no DC gain.
    if abs(phase[0]) > 90:
        raise MeasureError(f"phase at {freq[0]:.3g} Hz is {phase[0]:.1f} deg, beyond one pole "
                           "(inverted gain or no DC gain)")

    above = gain_db >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    if len(index) == 0:
        raise NoUnityCrossing(f"|h| does not cross 1 between {freq[0]:.3g} and {freq[-1]:.3g} Hz")

    # Interpolate each crossing on log frequency, and keep the worst margin if there are several.
    fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    cross_log = log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index])
    cross_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return {
        "gain_db": float(gain_db[0]),
        "ugbw_mhz": float(10 ** cross_log[0] / 1e6),
        "pm_deg": float(np.min(180 + cross_phase)),
    }


def gain_at_db(freq, h, f):
    """|h| in dB at f, interpolated on log frequency."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or len(freq) < 2 or h.shape != freq.shape:
        raise MeasureError("frequency and gain must be equal 1-D arrays of 2 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))) or np.any(h == 0):
        raise MeasureError("NaN, inf or zero in the AC data")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency grid is not positive and rising")
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:.3g} Hz is outside the sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    return float(np.interp(np.log10(f), np.log10(freq), 20 * np.log10(np.abs(h))))


# POWER

def power_mw(t, pairs, t0, t1):
    t = np.asarray(t, dtype=float)
    if not pairs:
        raise MeasureError("no supplies given")
    total = np.zeros_like(t)
    for volts, amps in pairs:
        volts = np.broadcast_to(np.asarray(volts, dtype=float), t.shape)
        t, (volts, amps) = _series(t, volts, amps)
        total = total + volts * amps
    times, watts = _window(t, total, t0, t1)
    energy = np.sum(np.diff(times) * (watts[1:] + watts[:-1]) / 2)
    return 1e3 * energy / (t1 - t0)
