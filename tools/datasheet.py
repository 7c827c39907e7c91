import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from dsm import measure, model, spectrum

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LEVELS_DBFS = list(range(-80, 1, 10)) + [-6, -3]
BEGIN, END = "<!-- rows: begin -->", "<!-- rows: end -->"
SIZE = (5.6, 3.4)
DPI = 100


# ROWS

# A run in which no row gave a value writes the header alone, and its rows then read "not run".
def read_values(path, allow_empty=False):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SystemExit(f"{path}: no header with row, where and value")
        for record in reader:
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"{path}: unreadable line {record}")
            values.setdefault(record["row"], []).append((record["where"], value))
    if not values and not allow_empty:
        raise SystemExit(f"{path}: no rows")
    return values


def source_of(figure):
    bench = figure.split(".")[0]
    if figure == "modulator.density_diff_pp":
        return "model and extracted OTA"
    if bench == "model":
        return "model"
    if bench in ("decimator_bench", "decimator_reset"):
        return "RTL, Icarus"
    if bench == "decimator_flow":
        return "routed, OpenROAD"
    if bench == "startup":
        return "schematic"
    return "extracted OTA"


def corner_of(where):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if where == corner or where.startswith((corner + " ", corner + "_", corner + ",")):
            return corner
    return where


def worst(spec, values):
    if "max" in spec and "min" not in spec:
        return max(values)
    if "min" in spec and "max" not in spec:
        return min(values)
    middle = (spec["min"] + spec["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    return f"{spec['min']:g}{unit} min" if "min" in spec else f"{spec['max']:g}{unit} max"


def meets(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


# The condition under which a row's figure is taken, where the locked text does not name it.
SWITCH_STATES = "the worse of the two CMFB switch states"
CONDITIONS = {
    "ota_gain": SWITCH_STATES,
    "ota_ugbw": SWITCH_STATES,
    "ota_pm": SWITCH_STATES,
    "trim_yield": SWITCH_STATES,
    "ota_ugbw_stretch": SWITCH_STATES,
    "settling": "worst step at DC inputs up to +-0.5 of full scale (u = +0.5 against v = -1)",
}


def row_text(spec):
    condition = CONDITIONS.get(spec["name"])
    return f"{spec['about']}; {condition}" if condition else spec["about"]


def rows_table(runs, commit):
    pending = (ROOT / "signoff" / "pending").read_text()
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for config, folder in runs:
        limits = tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())
        values = read_values(folder / config / "spec" / "values.csv", allow_empty=True)
        for spec in limits.get("spec", []):
            found = values.get(spec["name"], [])
            by_corner = {}
            for where, value in found:
                by_corner.setdefault(corner_of(where), []).append(value)
            cells, status = [], "met"
            for corner in CORNERS:
                if corner not in by_corner:
                    cells.append("")
                    continue
                value = worst(spec, by_corner[corner]) if spec.get("statistic") != "mean" else \
                    float(np.mean(by_corner[corner]))
                cells.append(f"{value:.4g}")
                if not meets(spec, value):
                    status = "missed"
            if not by_corner:
                status = "not run"
            if spec.get("stretch"):
                status = f"stretch, {status}"
            elif status != "met" and re.search(rf"^{config}:spec:{spec['name']}\s", pending, re.M):
                status += ", pending"
            lines.append(f"| {row_text(spec)} | {limit_text(spec)} | " + " | ".join(cells)
                         + f" | {source_of(spec['figure'])} | {status} |")
    return "\n".join(lines)


def write_table(table, run_label):
    path = ROOT / "doc" / "datasheet.md"
    text = path.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{path} has no rows markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    note = (f"The table is written by `tools/datasheet.py` from {run_label}. "
            "Each figure is the worst of its corner; a blank corner is one that the row does not name.")
    path.write_text(f"{head}{BEGIN}\n{note}\n\n{table}\n{END}{tail}")


# PLOTS

def save(figure, name):
    figure.tight_layout()
    path = ROOT / "doc" / "plots" / name
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if path.stat().st_size > 150_000:
        raise SystemExit(f"{path} is over 150 kB")
    print(f"wrote {path.relative_to(ROOT)}")


def spectrum_plot(spec_folder, values):
    sndr = dict((corner_of(where), value) for where, value in values.get("sndr", []))
    if "tt" not in sndr:
        raise SystemExit("no model SNDR at tt in the run")
    worst_corner = min(sndr, key=sndr.get)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in dict.fromkeys(["tt", worst_corner]):
        bits = model.read_bits(spec_folder / "model" / corner / "model" / "sndr" / "bits.txt",
                               model.SNDR_BITS)
        values_pm = spectrum.as_levels(bits)
        window = spectrum.blackman_harris(len(values_pm))
        power = spectrum.power_spectrum(values_pm) / (window.sum() / 2) ** 2
        frequency = np.arange(len(power)) * spectrum.CLOCK_HZ / len(values_pm)
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6,
                      label=f"{corner}, SNDR {sndr[corner]:.1f} dB")
    axes.axvline(spectrum.BAND_HZ, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-180, 0)
    axes.set_title("Model output spectrum, -6 dBFS tone, 2^17 bits")
    axes.legend(fontsize=8)
    save(figure, "model_spectrum.png")


def level_plot(spec_folder, work):
    parameters = json.loads((spec_folder / "model" / "tt" / "model_parameters.json").read_text())
    listed = [model.Parameter(name, value, "", "") for name, value in parameters.items()]
    bits_count = 2 ** 16
    tone = spectrum.tone_bin(bits_count)
    levels, sndr = [], []
    for level in sorted(LEVELS_DBFS):
        bits = model.model_bits(work / f"level{level}", listed, bits_count,
                                INPUT_AMPLITUDE=10 ** (level / 20),
                                INPUT_FREQ_HZ=tone * spectrum.CLOCK_HZ / bits_count)
        levels.append(level)
        sndr.append(spectrum.sndr_db(bits, tone))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels, sndr, marker="o", markersize=3)
    axes.axhline(80, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("SNDR against input level, model at tt, 2^16 bits")
    axes.grid(True, linewidth=0.3)
    save(figure, "model_sndr_level.png")
    return dict(zip(levels, sndr))


def logged(log, name, value, meaning):
    """The value that a run's log prints as 'name = value'."""
    match = re.search(rf"^{name} = ({value})\s*$", log.read_text() if log.is_file() else "",
                      re.MULTILINE)
    if not match:
        raise SystemExit(f"{log}: no {name}, {meaning}")
    return match.group(1)


def ac_file(trim_folder, code):
    for label in ("corner", "trim"):
        path = trim_folder / f"trim_{label}_code{code}.ac.txt"
        if path.is_file():
            return path
    raise SystemExit(f"{trim_folder}: no AC record at code {code}")


def trim_plots(spec_folder):
    figure, (gain_axes, pm_axes) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    ac_figure, (mag_axes, phase_axes) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4),
                                                     sharex=True)
    corners = [corner for corner in CORNERS if (spec_folder / "trim" / corner).is_dir()]
    if "tt" not in corners:
        raise SystemExit(f"{spec_folder / 'trim'}: no run at tt")
    for corner in corners:
        folder = spec_folder / "trim" / corner
        codes, gains, margins = [], [], []
        for path in sorted(folder.glob("trim_trim_code*.ac.txt")):
            table = measure.read_table(path)
            h = measure.column(table, "hre") + 1j * measure.column(table, "him")
            try:
                figures = measure.ac_figures(measure.column(table, "frequency"), h)
            except measure.MeasureError:
                continue
            codes.append(int(re.search(r"code(\d+)", path.name).group(1)))
            gains.append(figures["gain_db"])
            margins.append(figures["pm_deg"])
        order = np.argsort(codes)
        gain_axes.plot(np.array(codes)[order], np.array(gains)[order], marker="o", markersize=3,
                       label=corner)
        pm_axes.plot(np.array(codes)[order], np.array(margins)[order], marker="o", markersize=3,
                     label=corner)

        picked = logged(folder / "command.log", "code", r"\d+", "the trimmed code")
        table = measure.read_table(ac_file(folder, int(picked)))
        h = measure.column(table, "hre") + 1j * measure.column(table, "him")
        frequency = measure.column(table, "frequency")
        mag_axes.semilogx(frequency, 20 * np.log10(np.abs(h)), linewidth=0.8, label=corner)
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(h))), linewidth=0.8)
    gain_axes.axhline(50, color="gray", linestyle="--", linewidth=0.8)
    pm_axes.axhline(58, color="gray", linestyle="--", linewidth=0.8)
    gain_axes.set_xlabel("trim code")
    pm_axes.set_xlabel("trim code")
    gain_axes.set_ylabel("DC gain (dB)")
    pm_axes.set_ylabel("phase margin (deg)")
    gain_axes.legend(fontsize=7)
    figure.suptitle("First OTA against trim code, 1.8 V and 27 C, each corner's process")
    save(figure, "trim_curve.png")
    mag_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    mag_axes.legend(fontsize=7)
    mag_axes.set_title("First OTA open-loop response at the trimmed code, 1 pF each output")
    save(ac_figure, "ota_ac.png")


def dc_plot(spec_folder):
    from dsm import post
    points = []
    for path in sorted((spec_folder / "dc").glob("*/mod.txt")):
        applied = logged(path.parent / "run.log", "u_applied", r"\S+",
                         "the input that the deck applied")
        table = measure.read_table(path)
        t, clk, dout = (measure.column(table, name) for name in ("time", "clk", "dout"))
        vdd = float(os.environ.get("DATASHEET_VDD", "1.8"))
        points.append((float(applied),
                       measure.density_pct(t, clk, dout, vdd, post.FIRST_BIT, post.BITS)))
    if len(points) < 2:
        raise SystemExit(f"{spec_folder / 'dc'}: fewer than two DC runs")
    points.sort()
    u = np.array([point[0] for point in points])
    density = np.array([point[1] for point in points])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(u, 50 * (1 + u), color="gray", linestyle="--", linewidth=0.8, label="(1 + u)/2")
    axes.plot(u, density, marker="o", linestyle="none", label="transistors, tt")
    axes.set_xlabel("DC input u (fraction of full scale)")
    axes.set_ylabel("mean of 256 bits (%)")
    axes.set_title("DC transfer, whole modulator on transistors")
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, "dc_transfer.png")


def layout_plot():
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, str(ROOT / "tools" / "render_layout.py"), "--gds",
                    str(ROOT / "build" / "layout" / "dsm_ota.gds"), "--png",
                    str(ROOT / "doc" / "dsm_ota_layout.png")], check=True)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="signoff's output folder, for example build/signoff")
    parser.add_argument("--label", required=True, help="the run, for example 'the CI run at abc1234'")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "datasheet")
    args = parser.parse_args(argv)

    runs = [("dsm", args.run), ("dsm_ota", args.run)]
    write_table(rows_table(runs, args.label), args.label)
    spec_folder = args.run / "dsm" / "spec"
    values = read_values(spec_folder / "values.csv")
    spectrum_plot(spec_folder, values)
    levels = level_plot(spec_folder, args.work)
    print("model SNDR at tt by level: " + ", ".join(f"{k} dBFS {v:.1f} dB" for k, v in levels.items()))
    trim_plots(spec_folder)
    dc_plot(spec_folder)
    layout_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
