import argparse
import math
import os
import re
import sys
from pathlib import Path

from dsm import measure
from dsm.measure import MeasureError, column

FIRST_BIT = 96  # warmup of the loop decks
BITS = 256
MOD_COLUMNS = ["time", "clk", "dout", "ph1", "ph2", "o1p", "o1n", "o2p", "o2n",
               "ivdd", "ivrefp", "ivrefn"]
SETTLE_COLUMNS = ["time", "ph2", "ph2d", "o1p", "o1n"]
OFFSET_TRIALS = 10
OFFSET_RESOLUTION_MV = 0.1
OFFSET_TRIAL = re.compile(r"^offset_trial\b(.*)$")
WALL_TIME = re.compile(r"^Total elapsed time \(seconds\) = ([0-9]+(?:\.[0-9]*)?) *$", re.M)
TIME_POINTS = re.compile(r"^Transient timepoints = ([0-9]+) *$", re.M)


def env_float(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name}={text!r} is not finite")
    return value


def run_dir():
    text = os.environ.get("SIGNOFF_DIR")
    if not text:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(text)


def read_columns(path, names):
    table = measure.read_table(path)
    return {name: column(table, name) for name in names}


def counted_window(t, clk, vdd):
    edges = clock_edges(t, clk, vdd)
    return edges[FIRST_BIT], edges[FIRST_BIT + BITS - 1]


def clock_edges(t, clk, vdd):
    # A record longer than the warm-up and the counted bits means that the deck's cycle count
    # and FIRST_BIT disagree, so it fails rather than counting from the wrong cycle.
    edges = measure.crossings(t, clk, vdd / 2, "rise")
    if len(edges) != FIRST_BIT + BITS:
        raise MeasureError(f"{len(edges)} rising clock edges, the record must hold exactly "
                           f"{FIRST_BIT} + {BITS}")
    return edges


# MODULATOR RUNS

def mod_figures(path, vdd, vrefp, vrefn):
    data = read_columns(path, MOD_COLUMNS)
    t = data["time"]
    target = (vrefp + vrefn) / 2

    t0, t1 = counted_window(t, data["clk"], vdd)
    density = measure.density_pct(t, data["clk"], data["dout"], vdd, FIRST_BIT, BITS)
    ends = sorted([*measure.phase_ends(t, data["ph1"], vdd, t0, t1),
                   *measure.phase_ends(t, data["ph2"], vdd, t0, t1)])

    errors = []
    peaks = []
    for outp, outn in (("o1p", "o1n"), ("o2p", "o2n")):
        errors.append(measure.cm_error_mv(t, data[outp], data[outn], ends, target))
        peaks.append(measure.cm_peak_mv(t, data[outp], data[outn], t0, t1, target))

    pairs = [(vdd, data["ivdd"]), (vrefp, data["ivrefp"]), (vrefn, data["ivrefn"])]
    return {
        "density_pct": density,
        "cm_error_mv": max(errors),
        "cm_peak_mv": max(peaks),
        "power_mw": measure.power_mw(t, pairs, t0, t1),
    }


def dc_figures(path, log, vdd, u):
    data = read_columns(path, ["time", "clk", "dout"])
    clock_edges(data["time"], data["clk"], vdd)
    density = measure.density_pct(data["time"], data["clk"], data["dout"], vdd, FIRST_BIT, BITS)
    return {
        "density_pct": density,
        "density_error_pp": abs(density - 100 * (1 + u) / 2),
        **run_cost(log),
    }


def run_cost(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    wall = logged_value(text, WALL_TIME, path)
    points = logged_value(text, TIME_POINTS, path)
    if not math.isfinite(wall) or wall <= 0:
        raise MeasureError(f"{path}: wall time {wall} s")
    if points < 1 or points != int(points):
        raise MeasureError(f"{path}: {points} time points")
    return {"wall_s": wall, "time_points": points}


def logged_value(text, pattern, path):
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines match {pattern.pattern!r}, not one")
    return float(found[0])


# INTEGRATOR STEP

def settle_record(path, vdd):
    """Columns of a settle record and its whole integration phases, the step's and one before."""
    data = read_columns(path, SETTLE_COLUMNS)
    windows = integration_windows(data["time"], data["ph2d"], data["ph2"], vdd)
    if len(windows) < 2:
        raise MeasureError(f"{path}: {len(windows)} whole integration phases, need the step and one before it")
    return data, windows


def settle_one(path, vdd):
    data, windows = settle_record(path, vdd)
    t = data["time"]

    # The deck ends on the step cycle, whose phase 2 it holds open so that its end carries the
    # settled value. That phase must stand out from the normal ones, or the record is cut short.
    (t_start, t_end), normal = windows[-1], windows[:-1]
    shortest = min(end - start for start, end in normal)
    if t_end - t_start < 2 * shortest:
        raise MeasureError(f"{path}: the last phase 2 lasts {(t_end - t_start) * 1e9:.1f} ns, "
                           f"not held open against {shortest * 1e9:.1f} ns")

    settle = measure.settle_ns(t, data["o1p"] - data["o1n"], t_start, t_end - 1e-9)
    return settle, shortest * 1e9


def integration_windows(t, ph2d, ph2, vdd):
    """Each delayed phase 2 rising edge paired with the next phase 2 falling edge."""
    rises = measure.crossings(t, ph2d, vdd / 2, "rise")
    falls = measure.crossings(t, ph2, vdd / 2, "fall")
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            windows.append((rise, later[0]))
    return windows


def settle_figures(folder, vdd):
    positive, window_pos = settle_one(folder / "settle_pos.txt", vdd)
    negative, window_neg = settle_one(folder / "settle_neg.txt", vdd)
    return {
        "settle_ns": max(positive, negative),
        "settle_pos_ns": positive,
        "settle_neg_ns": negative,
        "window_ns": min(window_pos, window_neg),
    }


# COMPARATOR OFFSET

def offset_trials(text):
    """(mV after a 1, bit, mV after a 0, bit) of each trial that the deck echoed."""
    trials = []
    for line in text.splitlines():
        match = OFFSET_TRIAL.match(line.strip())
        if not match:
            continue
        fields = match.group(1).split()
        if len(fields) != 7:
            raise MeasureError(f"offset trial line with {len(fields)} fields, need 7: {line.strip()}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"not a number in offset trial line: {line.strip()}") from None
        trial, before_high, mv_high, bit_high, before_low, mv_low, bit_low = values
        if not all(map(math.isfinite, values)) or {before_high, bit_high, before_low, bit_low} - {0, 1}:
            raise MeasureError(f"offset trial line out of range: {line.strip()}")
        # Each test input must follow a decision of known sign, or the flip points mix the two cases.
        if (before_high, before_low) != (1, 0):
            raise MeasureError(f"trial {trial:g}: the decisions before the tests were "
                               f"{before_high:g} and {before_low:g}, not 1 and 0")
        trials.append((trial, mv_high, int(bit_high), mv_low, int(bit_low)))

    if [trial[0] for trial in trials] != list(range(OFFSET_TRIALS)):
        raise MeasureError(f"offset trials {[trial[0] for trial in trials]}, "
                           f"need 0 to {OFFSET_TRIALS - 1} in order")
    return [trial[1:] for trial in trials]


def flip_mv(points, label):
    """Midpoint and width of the gap between the inputs decided 0 and those decided 1."""
    zeros = [mv for mv, bit in points if bit == 0]
    ones = [mv for mv, bit in points if bit == 1]
    if not zeros or not ones:
        raise MeasureError(f"{label}: every trial decided {1 if ones else 0}, "
                           "so the offset is outside the bracket")
    below, above = max(zeros), min(ones)
    if below >= above:
        raise MeasureError(f"{label}: {below:g} mV decided 0 but {above:g} mV decided 1")
    if above - below > OFFSET_RESOLUTION_MV:
        raise MeasureError(f"{label}: bracket of {above - below:g} mV is wider than "
                           f"{OFFSET_RESOLUTION_MV:g} mV")
    return (below + above) / 2, above - below


def offset_figures(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    trials = offset_trials(path.read_text(errors="replace"))
    after_one, width_one = flip_mv([(mv, bit) for mv, bit, _, _ in trials], "after a 1")
    after_zero, width_zero = flip_mv([(mv, bit) for _, _, mv, bit in trials], "after a 0")
    return {
        "offset_mv": (after_one + after_zero) / 2,
        "offset_after_one_mv": after_one,
        "offset_after_zero_mv": after_zero,
        "hysteresis_mv": after_zero - after_one,
        "resolution_mv": max(width_one, width_zero),
    }


# COMMAND LINE

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dsm.post")
    parser.add_argument("kind", choices=["mod", "dc", "settle", "offset"])
    args = parser.parse_args(argv)

    try:
        folder = run_dir()
        if args.kind == "mod":
            figures = mod_figures(folder / "mod.txt", env_float("SIGNOFF_VDD"),
                                  env_float("SIGNOFF_VREFP"), env_float("SIGNOFF_VREFN"))
        elif args.kind == "dc":
            figures = dc_figures(folder / "mod.txt", folder / "run.log", env_float("SIGNOFF_VDD"),
                                 env_float("SIGNOFF_U"))
        elif args.kind == "settle":
            figures = settle_figures(folder, env_float("SIGNOFF_VDD"))
        else:
            figures = offset_figures(folder / "run.log")
    except MeasureError as error:
        print(f"dsm.post {args.kind}: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
