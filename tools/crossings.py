import argparse
import json
import math
import re
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/dsm_crossings.toml"
LOCKED_CONFIG = "signoff/dsm.toml"
LIMITS = ROOT / "signoff" / "dsm.limits.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
PROCESSES = 3

CROSSINGS = {
    "ff_low_supply_hot": "Fast transistors at 1.62 V and 85 C, low resistors and capacitors",
    "ss_low_rc_cold": "Slow transistors at 1.62 V and -20 C, low resistors and capacitors",
    "ss_low_rc_hot": "Slow transistors at 1.62 V and 85 C, low resistors and capacitors",
    "ff_high_rc_cold": "Fast transistors at 1.98 V and -20 C, high resistors and capacitors",
    "ff_high_rc_hot": "Fast transistors at 1.98 V and 85 C, high resistors and capacitors",
}
BLOCKS = {
    "startup": "dsm_bias",
    "trim": "dsm_ota, dsm_bias, dsm_refdiv",
    "settle": "integrator 1",
    "tgate": "dsm_tgate",
    "clkgen": "dsm_clkgen",
    "comparator": "dsm_comparator",
    "bias_trim": "dsm_bias trim DAC",
    "cmloop": "dsm_ota CM loop",
}
# The trim over supply and temperature, at each process with its locked resistors and capacitors
SWEPT = {"tt_nominal": "tt", "ss_nominal": "ss", "ff_nominal": "ff"}
SWEPT_SUPPLIES = (1.62, 1.98)
SWEPT_TEMPERATURES = (-20, 85)
SWEEP_AT = [f"vdd={','.join(f'{vdd:g}' for vdd in SWEPT_SUPPLIES)}",
            f"temp={','.join(f'{temp:g}' for temp in SWEPT_TEMPERATURES)}"]
TRIM_SAMPLES_AT = "ss_low_rc_hot"
CMLOOP_AT = "ff_high_rc_cold"
SAMPLES = 20

# Figures shown for each bench, in this order; the rest stay in the run folders.
SHOWN = {
    "startup": ["time_us", "i_final_1us_ua", "i_final_1ms_ua"],
    "trim": ["code", "deck_code", "gain_db", "ugbw_mhz", "pm_deg", "pm_phase1_deg", "pm_phase2_deg",
             "pm_trim_deg", "meets"],
    "settle": ["settle_ns", "window_ns"],
    "tgate": ["ron_ohm"],
    "clkgen": ["gap_min_ns", "gap_max_ns", "bpdelay_min_ns", "bpdelay_max_ns", "window_ns"],
    "comparator": ["resolve_ns", "decision_pos", "decision_neg", "dac_pos", "dac_neg",
                   "dout_delay_ns"],
    "bias_trim": ["k_code0", "k_code9", "k_code15", "i_tail_ua"],
    "cmloop": ["pm_deg", "cm_settle_ns"],
}

# Budgets of the plan's Timing section for the benches that carry no row (name, min, max, label).
TIMING = "timing budget"
BUDGETS = {
    "clkgen": [("gap_min_ns", 1.5, None, TIMING), ("gap_max_ns", None, 3.0, TIMING),
               ("bpdelay_min_ns", 0.5, None, TIMING), ("bpdelay_max_ns", None, 1.0, TIMING),
               ("window_ns", 70.0, None, TIMING)],
    "settle": [("window_ns", 70.0, None, TIMING)],
    "tgate": [("ron_ohm", None, 1000.0, TIMING)],
    "comparator": [("resolve_ns", None, 20.0, TIMING), ("decision_pos", 1, 1, TIMING),
                   ("decision_neg", 0, 0, TIMING), ("dac_pos", 1, 1, TIMING),
                   ("dac_neg", 1, 1, TIMING)],
    # k at or above 1 leaves a mirror diode without current
    "bias_trim": [("k_code0", None, 0.999, "k below 1"), ("k_code9", None, 0.999, "k below 1"),
                  ("k_code15", None, 0.999, "k below 1")],
}

SUMMARY = re.compile(r"^(\w+) (\S+): (.*)$")
SWEPT_SUMMARY = re.compile(r"^(\w+) (\S+) (temp=\S+ vdd=\S+): (.*)$")
FIGURE = re.compile(r"^([a-z]\w*)=(\S+)$")
LOG_FIGURE = re.compile(r"^([a-z]\w*) = (\S+)\s*$")


# JOBS

def jobs():
    single = [{"name": f"{bench}/{corner}", "config": CONFIG, "bench": bench,
               "corner": corner, "samples": 0}
              for corner in CROSSINGS for bench in BLOCKS if bench != "cmloop"]
    single.append({"name": f"cmloop/{CMLOOP_AT}", "config": CONFIG, "bench": "cmloop",
                   "corner": CMLOOP_AT, "samples": 0})
    sampled = [
        {"name": f"trim_samples/{TRIM_SAMPLES_AT}", "config": CONFIG, "bench": "trim",
         "corner": TRIM_SAMPLES_AT, "samples": SAMPLES},
        {"name": "comparator_offset/tt", "config": LOCKED_CONFIG, "bench": "comparator_offset",
         "corner": "tt", "samples": SAMPLES},
    ]
    swept = [{"name": f"trim_supply_temp/{corner}", "config": CONFIG, "bench": "trim",
              "corner": corner, "samples": 0, "at": SWEEP_AT} for corner in SWEPT]
    return single + swept, sampled


def run_job(job, cores, tree):
    folder = OUT / job["name"]
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", job["config"], job["bench"], "--corner", job["corner"],
               "-j", str(cores), "--out", str(folder / "sim")]
    # --samples 0 keeps a single run single even where a row would add samples
    command += ["--samples", str(job["samples"])]
    for sweep in job.get("at", []):
        command += ["--at", sweep]

    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / "sim.log").write_text(result.stdout + result.stderr)

    record = dict(job, command=" ".join(command), seconds=seconds, returncode=result.returncode,
                  commit=tree[0], dirty=tree[1])
    if job["samples"]:
        record["figures"] = sample_figures(folder / "sim" / "spec" / job["bench"], job["corner"])
    elif job.get("at"):
        record["figures"] = swept_figures(result.stdout, job["bench"], job["corner"])
    else:
        record["figures"] = summary_figures(result.stdout, job["bench"], job["corner"])
    (folder / "job.json").write_text(json.dumps(record, indent=1))
    print(f"{job['name']}: {seconds:.0f} s, exit {result.returncode}", flush=True)
    return record


def listed_figures(listing):
    """Figures of a summary line's 'name=value, ...' part."""
    figures = {}
    for item in listing.split(", "):
        found = FIGURE.match(item.strip())
        if found:
            figures[found.group(1)] = number(found.group(2))
    return figures


def summary_figures(text, bench, corner):
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            return listed_figures(match.group(3))
    return {}


def swept_figures(text, bench, corner):
    """Figures of each supply and temperature of a swept run, by 'temp=T vdd=V'."""
    swept = {}
    for line in text.splitlines():
        match = SWEPT_SUMMARY.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            swept[match.group(3)] = listed_figures(match.group(4))
    return swept


def sample_figures(folder, corner):
    """Figures of each sample, from the post script's or the command's log."""
    samples = {}
    for path in sorted(folder.glob(f"{corner}_sample_*")):
        index = int(path.name.rsplit("_", 1)[1])
        logs = [path / name for name in ("post.log", "command.log") if (path / name).is_file()]
        figures = {}
        for log in logs[:1]:
            for line in log.read_text(errors="replace").splitlines():
                match = LOG_FIGURE.match(line.strip())
                if match:
                    figures[match.group(1)] = number(match.group(2))
        samples[index] = figures
    return samples


def number(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def run_all(names=None):
    single, sampled = jobs()
    if names:
        single = [job for job in single if job["name"] in names]
        sampled = [job for job in sampled if job["name"] in names]
    # Taken before the first run, so that edits made while it runs do not relabel the figures.
    tree = commit()
    with ThreadPoolExecutor(PROCESSES) as pool:
        list(pool.map(lambda job: run_job(job, 1, tree), single))
    for job in sampled:
        run_job(job, PROCESSES, tree)


# JUDGING

def spec_rows():
    rows = {}
    for row in tomllib.loads(LIMITS.read_text())["spec"]:
        bench, _, figure = row["figure"].partition(".")
        rows.setdefault(bench, []).append(dict(row, bench=bench, name_in_bench=figure))
    return rows


def within(value, low, high):
    if value is None or math.isnan(value):
        return False
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high, unit=""):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"= {low:g}" if low == high else f"{low:g} to {high:g}{unit}"
    return f">= {low:g}{unit}" if low is not None else f"<= {high:g}{unit}"


def checks(bench, figures, rows):
    """(label, limit, value, met, gating) for every row and budget that applies."""
    found = []
    for row in rows.get(bench, []):
        if "corners" in row or "samples" in row:
            continue
        value = figures.get(row["name_in_bench"])
        met = within(value, row.get("min"), row.get("max"))
        found.append((f"row {row['name']}", limit_text(row.get("min"), row.get("max"), row.get("unit", "")),
                      row["name_in_bench"], value, met, not row.get("stretch", False)))
    if bench == "trim" and "code" in figures:
        # the decks hold one code, so a part that trims to another is not what they simulate
        found.append(("code as the decks", "= deck_code", "code", figures["code"],
                      figures["code"] == figures.get("deck_code"), True))
    for name, low, high, label in BUDGETS.get(bench, []):
        value = figures.get(name)
        found.append((label, limit_text(low, high), name, value, within(value, low, high), True))
    return found


# DOCUMENT

def fmt(value):
    if value is None:
        return "not printed"
    if math.isnan(value):
        return "unreadable"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def wall(seconds):
    return f"{seconds / 60:.1f} min" if seconds >= 90 else f"{seconds:.0f} s"


def shown_command(record):
    return record["command"].replace(f"{ROOT}/", "")


def load(name):
    path = OUT / name / "job.json"
    if not path.is_file():
        return None
    record = json.loads(path.read_text())
    # JSON keeps the sample numbers as strings
    if record["samples"]:
        record["figures"] = {int(index): figures for index, figures in record["figures"].items()}
    return record


def single_table(records, rows, misses):
    lines = ["| Bench | Block | Figures | Checks | Result | Wall time |", "|---|---|---|---|---|---|"]
    for record in records:
        bench, corner = record["bench"], record["corner"]
        figures = record["figures"]
        shown = ", ".join(f"{name} {fmt(figures.get(name))}" for name in SHOWN[bench])
        found = checks(bench, figures, rows)
        if record["returncode"] != 0 or not figures:
            result = f"run failed (exit {record['returncode']}), see build/crossings/{record['name']}/sim.log"
            misses.append(f"`{bench}` at `{corner}`: the run failed (exit {record['returncode']})")
        else:
            failed = [f"{name} {fmt(value)} against {limit} ({label})"
                      for label, limit, name, value, met, gating in found if gating and not met]
            stretch = [f"stretch {name} {fmt(value)} against {limit}"
                       for label, limit, name, value, met, gating in found if not gating and not met]
            if failed:
                result = "missed: " + "; ".join(failed)
                misses.extend(f"`{bench}` at `{corner}`: {text}" for text in failed)
            else:
                result = "met" if found else "no row or budget"
            if stretch:
                result += " (" + "; ".join(stretch) + ")"
        names = []
        for label, *_ in found:
            label = label.removeprefix("row ")
            if label not in names:
                names.append(label)
        lines.append(f"| `{bench}` | {BLOCKS[bench]} | {shown} | {', '.join(names) or 'none'} | "
                     f"{result} | {wall(record['seconds'])} |")
    return lines


def swept_section(rows, misses):
    lines = ["## Trim over supply and temperature", "",
             "Each process trims at 1.8 V and 27 C and holds its code at both supply limits and both "
             "temperature limits, with the resistors and capacitors of its locked corners. Phase margin "
             "and every other figure are the worse of the two CMFB switch states; both margins are shown.",
             "", "| Process | Supply | Temperature | code | gain_db | ugbw_mhz | pm_phase1_deg | "
             "pm_phase2_deg | Result |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, process in SWEPT.items():
        record = load(f"trim_supply_temp/{corner}")
        if record is None:
            misses.append(f"`trim` over supply and temperature at {process}: not run")
            lines.append(f"| {process} | | | | | | | | not run |")
            continue
        for temp, vdd in ((temp, vdd) for temp in SWEPT_TEMPERATURES for vdd in SWEPT_SUPPLIES):
            figures = record["figures"].get(f"temp={float(temp):.1f} vdd={vdd:g}")
            if record["returncode"] != 0 or not figures:
                misses.append(f"`trim` at {process}, {vdd} V, {temp} C: no figures "
                              f"(exit {record['returncode']})")
                lines.append(f"| {process} | {vdd} V | {temp} C | | | | | | run failed |")
                continue
            failed = [f"{name} {fmt(value)} against {limit}"
                      for label, limit, name, value, met, gating in checks("trim", figures, rows)
                      if gating and not met]
            misses.extend(f"`trim` at {process}, {vdd} V, {temp} C: {text}" for text in failed)
            shown = " | ".join(fmt(figures.get(name)) for name in
                               ("code", "gain_db", "ugbw_mhz", "pm_phase1_deg", "pm_phase2_deg"))
            lines.append(f"| {process} | {vdd} V | {temp} C | {shown} | "
                         f"{'missed: ' + '; '.join(failed) if failed else 'met'} |")
    return lines + [""]


def trim_section(record, rows, misses):
    lines = [f"## Trim under mismatch at `{TRIM_SAMPLES_AT}`", ""]
    if record is None:
        misses.append(f"`trim` with {SAMPLES} samples at `{TRIM_SAMPLES_AT}`: not run")
        return lines + ["Not run.", ""]
    samples = record["figures"]
    yield_row = next(row for row in rows["trim"] if row["name"] == "trim_yield")
    meets = [figures.get("meets") for figures in samples.values()]
    usable = [value for value in meets if value is not None and not math.isnan(value)]
    share = sum(usable) / SAMPLES if usable else math.nan
    met = len(usable) == SAMPLES and share >= yield_row["min"]

    lines += [f"The trim ran on {len(samples)} of {SAMPLES} fixed-seed mismatch samples in "
              f"{wall(record['seconds'])} (`{shown_command(record)}`, exit {record['returncode']}).", ""]
    lines += ["| Figure | Least | Mean | Greatest |", "|---|---|---|---|"]
    for name in ["code", "gain_db", "ugbw_mhz", "pm_deg"]:
        values = [figures[name] for figures in samples.values() if name in figures]
        if values:
            lines.append(f"| {name} | {fmt(min(values))} | {fmt(statistics.mean(values))} | "
                         f"{fmt(max(values))} |")
        else:
            lines.append(f"| {name} | not printed | | |")
    lines.append("")
    failing = sorted(index for index, figures in samples.items() if figures.get("meets") != 1)
    verdict = "met" if met else "missed"
    lines.append(f"Row trim_yield ({limit_text(yield_row['min'], None)}): {fmt(share)} "
                 f"({int(sum(usable))} of {SAMPLES} samples meet), {verdict}."
                 + (f" Samples that miss: {', '.join(map(str, failing))}." if failing else ""))
    if not met:
        misses.append(f"`trim` with {SAMPLES} samples at `{TRIM_SAMPLES_AT}`: trim_yield {fmt(share)} "
                      f"against {limit_text(yield_row['min'], None)}")
    codes = [int(figures["code"]) for figures in samples.values() if "code" in figures]
    if codes:
        counts = ", ".join(f"code {code} in {codes.count(code)}" for code in sorted(set(codes)))
        lines.append(f"The samples trim to {counts}.")
    gains = [(figures["gain_db"], index) for index, figures in samples.items() if "gain_db" in figures]
    if gains:
        low, index = min(gains)
        lines.append(f"The lowest gain is {low:.2f} dB (sample {index}).")
    return lines + [""]


def offset_section(record, misses):
    lines = ["## Comparator offset under mismatch", ""]
    if record is None:
        misses.append(f"`comparator_offset` with {SAMPLES} samples at tt: not run")
        return lines + ["Not run.", ""]
    samples = record["figures"]
    offsets = {index: figures["offset_mv"] for index, figures in samples.items()
               if "offset_mv" in figures and not math.isnan(figures["offset_mv"])}
    lines += [f"`comparator_offset` finds the differential input (INP minus INN) at which "
              f"`dsm_comparator` turns from 0 to 1, by bisection in steps down to 0.098 mV, once "
              f"after a decision of 1 and once after a decision of 0. offset_mv is the mean of the "
              f"two. It ran at tt on the schematic netlists with {SAMPLES} fixed-seed mismatch "
              f"samples in {wall(record['seconds'])} (`{shown_command(record)}`, exit "
              f"{record['returncode']}).", ""]
    if len(offsets) != SAMPLES:
        missing = sorted(set(range(1, SAMPLES + 1)) - set(offsets))
        misses.append(f"`comparator_offset`: no offset from samples {', '.join(map(str, missing))}")
        lines += [f"Samples without a figure: {', '.join(map(str, missing))}.", ""]
    if offsets:
        values = list(offsets.values())
        worst = max(offsets, key=lambda index: abs(offsets[index]))
        hysteresis = [figures["hysteresis_mv"] for figures in samples.values() if "hysteresis_mv" in figures]
        lines += ["| Figure | Value |", "|---|---|",
                  f"| Samples with a figure | {len(values)} of {SAMPLES} |",
                  f"| Mean offset | {values and statistics.mean(values):.3f} mV |",
                  f"| Standard deviation (n - 1) | "
                  f"{statistics.stdev(values) if len(values) > 1 else math.nan:.3f} mV |",
                  f"| Worst offset | {offsets[worst]:+.3f} mV (sample {worst}) |"]
        if hysteresis and min(hysteresis) == max(hysteresis):
            lines.append(f"| Hysteresis, after a 0 less after a 1 | {hysteresis[0]:.3f} mV in every sample |")
        elif hysteresis:
            lines.append(f"| Hysteresis, after a 0 less after a 1 | "
                         f"{min(hysteresis):.3f} to {max(hysteresis):.3f} mV |")
        lines += ["", "| Sample | " + " | ".join(str(index) for index in sorted(offsets)) + " |",
                  "|---" * (len(offsets) + 1) + "|",
                  "| offset_mv | " + " | ".join(f"{offsets[index]:+.2f}" for index in sorted(offsets)) + " |"]
    return lines + [""]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head, bool(dirty)


def write_doc():
    rows = spec_rows()
    single, sampled = jobs()
    records = [load(job["name"]) for job in single + sampled]
    trees = sorted({record["commit"] + (" with uncommitted changes" if record["dirty"] else "")
                    for record in records if record})
    tree = "commit " + " and ".join(trees) if trees else "no commit yet"
    lines = ["# Crossings outside CI", ""]

    lines += [
        "Besides the five locked corners, we run each block's shortest bench once at the crossings "
        "that the specification's ranges allow. CI does not run them. Every figure here comes from "
        f"the extracted layout of the first OTA and the schematic netlists of the other cells (xschem, "
        f"estimated wire loads) at {tree}, through `signoff sim` on "
        f"`{CONFIG}`, which holds the crossing corners below and no rows. The comparator offset "
        f"runs on `{LOCKED_CONFIG}` at tt. Each figure is judged against the specification's rows "
        "that hold at every corner and, for the benches without a row, against the timing budgets "
        "of the plan (Plan of the audio delta-sigma modulator, Timing). The code that the trim "
        "picks must also equal the one that the loop decks hold, and the shunt ratio k must stay "
        "below 1 at every code. Wall times are for one "
        "ngspice thread each, three at once, on 8 cores shared with other work.",
        "",
        "This file was generated by `tools/crossings.py` (`make crossings`). The run folders are "
        "under `build/crossings/`.",
        "",
        "| Crossing | Process | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]}
    for name in CROSSINGS:
        corner = corners[name]
        lines.append(f"| `{name}` | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{corner['res']} |")
    lines.append("")

    misses = []
    for corner, title in CROSSINGS.items():
        records = [load(job["name"]) for job in single if job["corner"] == corner]
        lines += [f"## {title} (`{corner}`)", ""]
        done = [record for record in records if record]
        if not done:
            lines += ["Not run.", ""]
            misses.append(f"`{corner}`: not run")
            continue
        lines += single_table(done, rows, misses) + [""]
        for job in single:
            if job["corner"] == corner and load(job["name"]) is None:
                misses.append(f"`{job['bench']}` at `{corner}`: not run")

    lines += swept_section(rows, misses)
    lines += trim_section(load(f"trim_samples/{TRIM_SAMPLES_AT}"), rows, misses)
    lines += offset_section(load("comparator_offset/tt"), misses)

    lines += ["## Misses", ""]
    if misses:
        lines += [f"- {text}" for text in misses]
        lines += ["", "The circuit is not mended here. The design notes in `doc/notes/` describe what is "
                  "known of each miss."]
    else:
        lines.append("Every row and budget that applies was met.")
    DOC.write_text("\n".join(lines) + "\n")
    print(f"wrote {DOC.relative_to(ROOT)} with {len(misses)} misses")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/crossings.py")
    parser.add_argument("action", choices=["run", "doc"])
    parser.add_argument("jobs", nargs="*", help="run only these jobs (BENCH/CORNER)")
    args = parser.parse_args(argv)
    if args.action == "run":
        run_all(args.jobs)
        return 0
    return write_doc()


if __name__ == "__main__":
    sys.exit(main())
