import math
from dataclasses import dataclass, fields

import numpy as np

from dsm import measure
from dsm.measure import MeasureError

GRID_NS = 0.1
KICK_NS = 5.0
TAIL_NS = (50.0, 100.0)   # about the window end
ARRIVAL = 0.1           # share of the step
DECAY_FLOOR = 2e-3
DECAY_SPAN_NS = 2.0
TAIL_FLOOR = 1e-5        # share of the step
TAIL_SPAN_NS = 5.0
POLE_SHARE = 0.1         # the tail is read where the decay left is at most this share of the residue
NO_TAIL_TAU_NS = 1.0
SLEW_RANGE_V_PER_US = (1.0, 1e4)
FIT_ROUNDS = 3           # the tail and the decay are each fitted with the other taken out
TAIL_OVER_POLE = 2.0     # a tail decays at least this much slower than the pole
MATCH_SPAN_NS = 10.0
MATCH_RANGES = (1e-4, 1e-3, 1e-2, 0.2)   # share of the travel
RESIDUE_TIMES_NS = (10, 20, 30, 40, 50, 60, 70)


@dataclass
class Step:
    kick: float             # wrong-way output kick over the step
    slew_v_per_us: float    # differential
    tau_ns: float
    tail: float             # bias-line tail over the travel
    tail_tau_ns: float


@dataclass
class Record:
    time_ns: np.ndarray     # from delayed phase 2 rising
    output: np.ndarray      # differential output, V
    start: float
    final: float

    @property
    def step(self):
        return self.final - self.start


# WAVEFORM

def pole_left(travel, tau_ns, slew_v_per_ns, time_ns):
    """Travel left after time_ns of a single pole that slews while it would ask for more."""
    time_ns = np.asarray(time_ns, dtype=float)
    size = abs(travel)
    sign = math.copysign(1.0, travel)
    if size <= slew_v_per_ns * tau_ns:
        return travel * np.exp(-time_ns / tau_ns)
    linear_ns = (size - slew_v_per_ns * tau_ns) / slew_v_per_ns
    return np.where(time_ns <= linear_ns,
                    sign * (size - slew_v_per_ns * time_ns),
                    sign * slew_v_per_ns * tau_ns * np.exp(-np.maximum(time_ns - linear_ns, 0) / tau_ns))


def left(step, travel, time_ns):
    """Output still to travel after time_ns: the pole's share and the bias-line tail."""
    main = pole_left((1 - step.tail) * travel, step.tau_ns, step.slew_v_per_us * 1e-3, time_ns)
    return main + step.tail * travel * np.exp(-np.asarray(time_ns, dtype=float) / step.tail_tau_ns)


def waveform(step, start, final, time_ns):
    travel = final - (start - step.kick * (final - start))
    return final - left(step, travel, time_ns)


# RECORD

def record_from(path, vdd):
    """The last integration phase of a settle record, held open, as a Record."""
    from dsm.post import settle_record

    data, windows = settle_record(path, vdd)
    t = data["time"]
    t_start, t_end = windows[-1]
    if (t_end - t_start) * 1e9 < 2 * TAIL_NS[1]:
        raise MeasureError(f"{path}: the last phase 2 lasts {(t_end - t_start) * 1e9:.1f} ns, "
                           f"the fit needs {2 * TAIL_NS[1]:g} ns")
    return record_between(t, data["o1p"] - data["o1n"], t_start, t_end - 1e-9)


def record_between(t, output, t_start, t_final):
    t, (output,) = measure._series(t, output)
    measure._inside(t, t_start, t_final)
    time_ns = np.arange(0.0, (t_final - t_start) * 1e9, GRID_NS)
    values = np.interp(t_start + time_ns * 1e-9, t, output)
    start = float(np.interp(t_start, t, output))
    final = float(np.interp(t_final, t, output))
    if abs(final - start) < 1e-3:
        raise MeasureError(f"step of {final - start:.3g} V is too small to fit")
    return Record(time_ns, values, start, final)


# FIT
# Each part is read off the record in turn: the kick is the largest wrong-way excursion, the
# tail a single exponential about the window end, where the pole has died away, and the time
# constant the decay of what is left after the output first comes within ARRIVAL of its step.
# The tail and the decay are fitted in turn, each with the other taken out, and the slew rate
# is then the one that brings the model to ARRIVAL when the record gets there. The transistor
# step rings once on arrival, which a single pole cannot follow, so the model meets it on
# the arrival time and the decay instead of a least-squares fit over the whole step.

def kick_from(record):
    early = record.time_ns <= KICK_NS
    wrong_way = np.min((record.output[early] - record.start) / record.step)
    return max(-wrong_way, 0.0)


def window(record):
    """(time in ns, residue as a share of the step) over TAIL_NS."""
    first, last = TAIL_NS
    if record.time_ns[-1] < last:
        raise MeasureError(f"the record ends at {record.time_ns[-1]:.0f} ns, before {last:g} ns")
    inside = (record.time_ns >= first) & (record.time_ns <= last)
    return record.time_ns[inside], (record.output[inside] - record.final) / record.step


def decay_overshoots(record, decay):
    """Whether the first decay, taken out over TAIL_NS, leaves a residue that changes sign: it
    was timed over the few ns between arrival and the window start, while it was still under
    way there, and takes out more than is left (ss_hot, within 10 % only at 44 to 46 ns)."""
    scale, tau = decay
    time_ns, residue = window(record)
    return changes_sign(residue - scale * np.exp(-time_ns / tau))


def tail_from(record, kick, decay=None, clear=False):
    """(share of the travel, time constant in ns) of the residue between TAIL_NS, less the
    decay after arrival (share of the step at 0 ns, time constant) where one is given. With
    clear, the stretch starts where the decay is at most POLE_SHARE of the residue, for a step
    whose first decay overshoots the window. Only the stretch where the residue stays above
    TAIL_FLOOR counts, because smaller residues are the simulator's tolerance. A tail that
    stays below it over TAIL_SPAN_NS is set to zero."""
    first = TAIL_NS[0]
    time_ns, residue = window(record)
    if decay is not None:
        scale, tau = decay
        pole = scale * np.exp(-time_ns / tau)
        if clear:
            start = np.nonzero(np.abs(pole) <= POLE_SHARE * np.abs(residue))[0]
            start = start[0] if len(start) else len(residue)
            time_ns, residue, pole = time_ns[start:], residue[start:], pole[start:]
        residue = residue - pole

    below = np.nonzero(np.abs(residue) < TAIL_FLOOR)[0]
    count = below[0] if len(below) else len(residue)
    if count < 2 or time_ns[count - 1] - time_ns[0] < TAIL_SPAN_NS:
        return 0.0, NO_TAIL_TAU_NS
    time_ns, residue = time_ns[:count], residue[:count]
    if changes_sign(residue):
        raise MeasureError(f"the residue changes sign from {first:g} ns on, so it holds no single tail")
    slope, intercept = np.polyfit(time_ns, np.log(np.abs(residue)), 1)
    if slope >= 0:
        raise MeasureError(f"the residue grows from {first:g} ns on")
    amplitude = math.copysign(math.exp(intercept), residue[0])
    return -amplitude / (1 + kick), -1.0 / slope


def changes_sign(residue):
    """Whether the residue changes sign before it first falls below TAIL_FLOOR."""
    below = np.nonzero(np.abs(residue) < TAIL_FLOOR)[0]
    above = residue[:below[0]] if len(below) else residue
    return bool(len(above)) and bool(np.any(np.sign(above) != np.sign(above[0])))


def arrival_ns(time_ns, residue):
    """First time the residue comes within ARRIVAL of the final value after the kick."""
    inside = np.nonzero(np.abs(residue) <= ARRIVAL)[0]
    if len(inside) == 0 or inside[0] == 0:
        raise MeasureError(f"the output never comes within {ARRIVAL:g} of its step from outside")
    index = inside[0]
    a, b = abs(residue[index - 1]), abs(residue[index])
    return float(time_ns[index - 1] + (a - ARRIVAL) / (a - b) * (time_ns[index] - time_ns[index - 1]))


def decay_from(record, kick, tail, tail_tau):
    """(share of the step at 0 ns, time constant in ns) of the residue less the tail, from
    arrival to the tail window. A residue that rings gives the envelope through its peaks
    above DECAY_FLOOR, and one that does not its decay from the largest value down to it."""
    travel = (1 + kick) * record.step
    residue = (record.output - record.final) / record.step
    pole = residue + tail * travel * np.exp(-record.time_ns / tail_tau) / record.step
    after = np.nonzero((record.time_ns >= arrival_ns(record.time_ns, residue))
                       & (record.time_ns <= TAIL_NS[0]))[0]
    size = np.abs(pole[after])
    inner = (size[1:-1] >= size[:-2]) & (size[1:-1] > size[2:]) & (size[1:-1] >= DECAY_FLOOR)
    peaks = after[1:-1][inner]

    if len(peaks) >= 2:
        slope, intercept = np.polyfit(record.time_ns[peaks], np.log(np.abs(pole[peaks])), 1)
        sign = pole[peaks[-1]]
    else:
        start = peaks[0] if len(peaks) else after[0]
        stretch = [start]
        for index in range(start + 1, after[-1] + 1):
            if abs(pole[index]) < DECAY_FLOOR or np.sign(pole[index]) != np.sign(pole[start]):
                break
            stretch.append(index)
        if abs(pole[start]) <= DECAY_FLOOR or len(stretch) < 2:
            raise MeasureError(f"the residue after arrival never stands above {DECAY_FLOOR:g} "
                               "of the step long enough to time its decay")
        times = record.time_ns[stretch]
        if times[-1] - times[0] >= DECAY_SPAN_NS:
            slope, intercept = np.polyfit(times, np.log(np.abs(pole[stretch])), 1)
        else:
            slope = math.log(abs(pole[stretch[-1]]) / abs(pole[start])) / (times[-1] - times[0])
            intercept = math.log(abs(pole[start])) - slope * times[0]
        sign = pole[start]
    if slope >= 0:
        raise MeasureError("the residue does not decay after arrival")
    return math.copysign(math.exp(intercept), sign), -1.0 / slope


def slew_from(record, kick, tau, tail, tail_tau):
    """Slew rate that brings the model within ARRIVAL of its step when the record gets there."""
    target = arrival_ns(record.time_ns, (record.output - record.final) / record.step)
    time_ns = record.time_ns[record.time_ns <= 2 * target + 10]

    def model_arrival(slew):
        model = waveform(Step(kick, slew, tau, tail, tail_tau), record.start, record.final, time_ns)
        residue = (model - record.final) / record.step
        if np.all(np.abs(residue) > ARRIVAL):
            return math.inf
        return arrival_ns(time_ns, residue)

    low, high = SLEW_RANGE_V_PER_US
    # A small step at a fast corner (Cs1 drawn too small, ff_cold) arrives before the fitted
    # pole would bring even an unlimited slew there, so it never slews: it takes the top of
    # the range, where the slew limit no longer acts.
    if model_arrival(high) > target:
        return high
    if target > model_arrival(low):
        raise MeasureError(f"no slew rate within {SLEW_RANGE_V_PER_US} V/us arrives at {target:.1f} ns")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if model_arrival(middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit(record, window_ns=None):
    kick = kick_from(record)
    tail, tail_tau = 0.0, NO_TAIL_TAU_NS
    clear = None
    for _ in range(FIT_ROUNDS):
        scale, tau = decay_from(record, kick, tail, tail_tau)
        if clear is None:
            clear = decay_overshoots(record, (scale, tau))
        tail, tail_tau = tail_from(record, kick, (scale, tau), clear)

        # At slow corners the ring on arrival still decays in the tail window, and a "tail"
        # no slower than the pole is that ring. Taking it out of the decay makes the two fits
        # run away from each other, so the pole keeps it.
        if tail != 0.0 and tail_tau < TAIL_OVER_POLE * tau:
            tail, tail_tau = 0.0, NO_TAIL_TAU_NS
            scale, tau = decay_from(record, kick, tail, tail_tau)
            break
    slew = slew_from(record, kick, tau, tail, tail_tau)
    step = Step(float(kick), float(slew), float(tau), float(tail), float(tail_tau))
    if window_ns is not None:
        step = matched_at(step, record, window_ns)
    if not all(math.isfinite(getattr(step, field.name)) for field in fields(step)):
        raise MeasureError(f"the step fit gave a number that is not finite: {step}")
    return step


def matched_at(step, record, window_ns):
    """The step with its tail scaled so that the model leaves the record's residue at the
    window end, the one point that the loop feels. Where the fit found no tail slower than
    the pole, the tail takes the record's own decay over the last MATCH_SPAN_NS before the
    window end."""
    target = float(residue(record, window_ns))
    if abs(target) < TAIL_FLOOR:
        return step
    tail_tau = step.tail_tau_ns
    if step.tail == 0.0:
        earlier = float(residue(record, window_ns - MATCH_SPAN_NS))
        if earlier * target <= 0 or abs(earlier) <= abs(target):
            return step
        tail_tau = MATCH_SPAN_NS / math.log(earlier / target)

    def miss(tail):
        trial = Step(step.kick, step.slew_v_per_us, step.tau_ns, tail, tail_tau)
        return float(model_residue(trial, record, window_ns)) - target

    # The share is found by bisection in the smallest range that brackets it, since a large
    # share also slows the pole's slewing and turns the residue back. A ring that still decays
    # at the window end may need more than the largest, and the step is then left as fitted:
    # the bench prints the model's and the record's residue side by side.
    for size in MATCH_RANGES:
        low, high = -size, size
        if miss(low) * miss(high) <= 0:
            break
    else:
        return step
    for _ in range(60):
        middle = (low + high) / 2
        if (miss(middle) > 0) == (miss(low) > 0):
            low = middle
        else:
            high = middle
    return Step(step.kick, step.slew_v_per_us, step.tau_ns, (low + high) / 2, tail_tau)


# RESIDUE

def residue(record, time_ns):
    """Share of the step still to go at each time, from the record."""
    return (np.interp(time_ns, record.time_ns, record.output) - record.final) / record.step


def model_residue(step, record, time_ns):
    return (waveform(step, record.start, record.final, time_ns) - record.final) / record.step


def settle_ns(time_ns, output, final, step, tol=1e-3):
    """Time after which the output stays within tol of the step from its final value."""
    outside = np.nonzero(np.abs(output - final) > tol * abs(step))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(output) - 1:
        raise MeasureError("the output has not settled by the end of the record")
    return float(time_ns[outside[-1] + 1])
