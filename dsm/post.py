import argparse
import math
import os
import sys
from pathlib import Path

from dsm import measure
from dsm.measure import MeasureError, column

FIRST_BIT = 128
BITS = 256
MOD_COLUMNS = ["time", "clk", "dout", "ph1", "ph2", "o1p", "o1n", "o2p", "o2n",
               "ivdd", "ivrefp", "ivrefn"]
SETTLE_COLUMNS = ["time", "ph2", "ph2d", "o1p", "o1n"]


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
    edges = measure.crossings(t, clk, vdd / 2, "rise")
    if len(edges) < FIRST_BIT + BITS:
        raise MeasureError(f"{len(edges)} rising clock edges, need {FIRST_BIT + BITS}")
    return edges[FIRST_BIT], edges[FIRST_BIT + BITS - 1]


# MODULATOR RUNS

def mod_figures(path, vdd, vrefp, vrefn):
    data = read_columns(path, MOD_COLUMNS)
    t = data["time"]
    target = (vrefp + vrefn) / 2

    density = measure.density_pct(t, data["clk"], data["dout"], vdd, FIRST_BIT, BITS)
    t0, t1 = counted_window(t, data["clk"], vdd)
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


def dc_figures(path, vdd, u):
    data = read_columns(path, ["time", "clk", "dout"])
    density = measure.density_pct(data["time"], data["clk"], data["dout"], vdd, FIRST_BIT, BITS)
    return {
        "density_pct": density,
        "density_error_pp": abs(density - 100 * (1 + u) / 2),
    }


# INTEGRATOR STEP

def settle_one(path, vdd, step_ns):
    data = read_columns(path, SETTLE_COLUMNS)
    t = data["time"]
    t_step = step_ns * 1e-9
    rises = measure.crossings(t, data["ph2d"], vdd / 2, "rise")
    falls = measure.crossings(t, data["ph2"], vdd / 2, "fall")

    starts = rises[rises > t_step]
    if len(starts) == 0:
        raise MeasureError(f"{path}: no delayed phase 2 edge after {step_ns} ns")
    t_start = starts[0]

    # The deck holds this phase 2 open for 300 ns, so its end carries the settled value.
    ends = falls[falls > t_start]
    if len(ends) == 0:
        raise MeasureError(f"{path}: phase 2 does not end after {t_start * 1e9:.1f} ns")
    t_final = ends[0] - 1e-9

    settle = measure.settle_ns(t, data["o1p"] - data["o1n"], t_start, t_final)
    return settle, integration_window_ns(rises, falls, t_step)


def integration_window_ns(rises, falls, t_before):
    """Shortest time from delayed phase 2 rising to phase 2 falling, over the normal cycles before t_before."""
    windows = []
    for rise in rises[rises < t_before]:
        later = falls[falls > rise]
        if len(later) and later[0] < t_before:
            windows.append(later[0] - rise)
    if not windows:
        raise MeasureError("no whole integration phase before the step")
    return min(windows) * 1e9


def settle_figures(folder, vdd, step_ns):
    positive, window_pos = settle_one(folder / "settle_pos.txt", vdd, step_ns)
    negative, window_neg = settle_one(folder / "settle_neg.txt", vdd, step_ns)
    return {
        "settle_ns": max(positive, negative),
        "settle_pos_ns": positive,
        "settle_neg_ns": negative,
        "window_ns": min(window_pos, window_neg),
    }


# COMMAND LINE

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dsm.post")
    parser.add_argument("kind", choices=["mod", "dc", "settle"])
    parser.add_argument("--step-ns", type=float, help="time of the input step (settle)")
    args = parser.parse_args(argv)

    try:
        folder = run_dir()
        vdd = env_float("SIGNOFF_VDD")
        if args.kind == "mod":
            figures = mod_figures(folder / "mod.txt", vdd,
                                  env_float("SIGNOFF_VREFP"), env_float("SIGNOFF_VREFN"))
        elif args.kind == "dc":
            figures = dc_figures(folder / "mod.txt", vdd, env_float("SIGNOFF_U"))
        else:
            if args.step_ns is None:
                raise MeasureError("settle needs --step-ns")
            figures = settle_figures(folder, vdd, args.step_ns)
    except MeasureError as error:
        print(f"dsm.post {args.kind}: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
