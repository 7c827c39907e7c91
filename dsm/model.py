import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dsm import noise, offset, post, spectrum, stepfit, trim
from dsm.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "dsm_model.sv", ROOT / "model" / "dsm_model_run.sv"]
PARALLEL = 3             # block simulations at once, each let in by the core gate
OFFSET_SEED = 1
OFFSET_SAMPLES = 20
OSR = 128
SNDR_BITS = 2 ** 17
SNDR_SEEDS = tuple(range(1, 9))
MODEL_JOBS = 4           # Icarus runs at once
SNDR_AMPLITUDE = 0.5      # -6 dBFS
STEP_INPUT = 1.5          # u - v of the settle step, +0.5 against -1
RESIDUE_TIMES_NS = (10, 20, 30, 40, 50, 60, 70)
INTEGER_PARAMETERS = {"SEED"}
CORNER_PARAMETERS = ("OTA_GAIN_DB", "INTEGRATOR1_GAIN", "WINDOW_NS",
                     "KICK_POS", "SLEW_POS_V_PER_US", "TAU_POS_NS", "TAIL_POS", "TAIL_TAU_POS_NS",
                     "KICK_NEG", "SLEW_NEG_V_PER_US", "TAU_NEG_NS", "TAIL_NEG", "TAIL_TAU_NEG_NS",
                     "OFFSET_MV", "NOISE_V2")

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
ERRORS = re.compile(r"^\s*error|fatal|aborted|singular matrix|timestep too small|no convergence",
                    re.IGNORECASE)


class ModelError(MeasureError):
    pass


@dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    vrefp: float
    vrefn: float

    @property
    def full_scale(self):
        return self.vrefp - self.vrefn


@dataclass
class Parameter:
    name: str
    value: float
    unit: str
    source: str


# Infinite gain, no settling error, offset or noise: the loop of the plan.
IDEAL_PARAMETERS = [
    Parameter("OTA_GAIN_DB", 400.0, "dB", ""), Parameter("INTEGRATOR1_GAIN", 0.25, "V/V", ""),
    Parameter("WINDOW_NS", 75.0, "ns", ""),
    Parameter("KICK_POS", 0.0, "", ""), Parameter("SLEW_POS_V_PER_US", 1e9, "V/us", ""),
    Parameter("TAU_POS_NS", 1e-3, "ns", ""), Parameter("TAIL_POS", 0.0, "", ""),
    Parameter("TAIL_TAU_POS_NS", 1.0, "ns", ""),
    Parameter("KICK_NEG", 0.0, "", ""), Parameter("SLEW_NEG_V_PER_US", 1e9, "V/us", ""),
    Parameter("TAU_NEG_NS", 1e-3, "ns", ""), Parameter("TAIL_NEG", 0.0, "", ""),
    Parameter("TAIL_TAU_NEG_NS", 1.0, "ns", ""),
    Parameter("OFFSET_MV", 0.0, "mV", ""), Parameter("NOISE_V2", 0.0, "V^2", "")]


@dataclass
class Blocks:
    """The block simulations of one corner and the model parameters taken from them."""
    parameters: list
    code: int
    trim: object            # trim.Figures at the code
    settle: dict            # dsm.post settle figures
    records: dict           # polarity to stepfit.Record
    steps: dict             # polarity to stepfit.Step
    integrator_gain: float
    offsets: list           # mV, one a mismatch sample
    estimate: noise.Estimate
    cpu_s: float            # user and system time of every simulation


# DECKS
# The project's decks reach their includes through $ROOT, which only signoff expands, so the
# bench inlines them and adds the corner's header and netlist under the title line.

def expand(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += expand(ROOT / match.group(1))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def deck_text(path, header, netlist):
    title, *body = expand(path)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def mismatch_header(text, seed):
    """The corner's header with mismatch switched on and the sample's seed."""
    text, switched = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1",
                             text, flags=re.MULTILINE | re.IGNORECASE)
    text, seeded = re.subn(r"^\.option\s+seed\s*=\s*\S+[ \t]*$", f".option seed={seed}",
                           text, flags=re.MULTILINE | re.IGNORECASE)
    if switched != 1 or seeded != 1:
        raise ModelError("the header must set MC_MM_SWITCH and the seed once each")
    return text


def check_log(text, label):
    for line in text.splitlines():
        if ERRORS.search(line):
            raise ModelError(f"{label}: ngspice: {line.strip()}")


def ngspice(folder, deck, label):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{label}: ngspice exited with {result.returncode}, see {folder}/deck.log")
    check_log(log, label)
    return log


# BLOCK SIMULATIONS

def run_trim(corner, code):
    condition = trim.Condition(str(corner.header), str(corner.netlist), corner.vdd, corner.temp,
                               corner.vrefp, corner.vrefn)
    folder = corner.folder / "trim"
    folder.mkdir(parents=True, exist_ok=True)
    figures, reason = trim.run_code(condition, code, folder, "model")
    if figures is None:
        raise ModelError(f"trim at code {code}: broken operating point, {reason}")
    return figures


def run_settle(corner):
    folder = corner.folder / "settle"
    ngspice(folder, deck_text(ROOT / "benches" / "settle.sp", corner.header, corner.netlist), "settle")
    figures = post.settle_figures(folder, corner.vdd)
    records = {polarity: stepfit.record_from(folder / f"settle_{polarity}.txt", corner.vdd)
               for polarity in ("pos", "neg")}
    return figures, records


def run_offset(corner):
    # Every comparator of the deck draws its own mismatch under one fixed seed, so one run of
    # each bisection trial gives all samples.
    folder = corner.folder / "offset"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(mismatch_header(corner.header.read_text(), OFFSET_SEED))
    offsets, _ = offset.run(folder, header, corner.netlist, corner.vdd, OFFSET_SAMPLES)
    return offsets


def run_noise(corner, code):
    folder = corner.folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    condition = trim.Condition(str(corner.header), str(corner.netlist), corner.vdd, corner.temp,
                               corner.vrefp, corner.vrefn)
    return noise.simulate(folder, code, condition)


# MODEL IN ICARUS

def model_bits(folder, parameters, bits, warmup=post.FIRST_BIT, **inputs):
    """Output bits of the model run in Icarus with every corner parameter of the list."""
    check_names(parameters)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    given = {**inputs, **{parameter.name: parameter.value for parameter in parameters}}
    values = {"WARMUP": int(warmup), "BITS": int(bits),
              **{name: int(value) if name in INTEGER_PARAMETERS else float(value)
                 for name, value in given.items()}}
    options = [f"-Pdsm_model_run.{name}={value!r}" for name, value in values.items()]
    program = folder / "model.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(program), *options,
                                  *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if compile_run.returncode != 0 or compile_run.stderr.strip():
        raise ModelError(f"iverilog: {compile_run.stderr.strip() or f'exit {compile_run.returncode}'}")
    record = folder / "bits.txt"
    record.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+bits={record}"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        unset = re.findall(r"parameter (\S+) has no value", result.stdout)
        raise ModelError(f"vvp exited with {result.returncode}"
                         + (f", no value for {', '.join(unset)}" if unset else "")
                         + f", see {folder}/vvp.log")
    check_parameters(result.stdout, values)
    return read_bits(record, bits)


def check_names(parameters):
    """A parameter list must name every corner parameter once and nothing else."""
    names = [parameter.name for parameter in parameters]
    missing = [name for name in CORNER_PARAMETERS if name not in names]
    unknown = sorted(set(names) - set(CORNER_PARAMETERS))
    repeated = sorted({name for name in names if names.count(name) > 1})
    if missing or unknown or repeated:
        raise ModelError("model parameters: " + "; ".join(
            f"{label} {', '.join(found)}" for label, found in
            (("missing", missing), ("unknown", unknown), ("repeated", repeated)) if found))


def check_parameters(text, values):
    """Every value that the run printed must be the one asked for."""
    printed = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "parameter":
            printed[fields[1]] = float(fields[2])
    for name, value in values.items():
        if name not in printed:
            raise ModelError(f"the model run did not print parameter {name}")
        if not math.isclose(printed[name], value, rel_tol=1e-12, abs_tol=1e-300):
            raise ModelError(f"the model ran with {name} = {printed[name]:.6g}, not {value:.6g}")


def read_bits(path, count):
    if not Path(path).is_file():
        raise ModelError(f"{path}: no such file")
    text = Path(path).read_text().split()
    if len(text) != count or set(text) - {"0", "1"}:
        raise ModelError(f"{path}: need {count} bits of 0 or 1, found {len(text)} "
                         f"({', '.join(sorted(set(text) - {'0', '1'})[:3]) or 'no other values'})")
    return np.array([int(bit) for bit in text])


# FIGURES

def step_parameters(records, full_scale, window_ns=None):
    gain = np.mean([abs(record.step) for record in records.values()]) / (STEP_INPUT * full_scale)
    steps = {polarity: stepfit.fit(record, window_ns) for polarity, record in records.items()}
    return float(gain), steps


def sndr_over_seeds(records, tone):
    """SNDR of each seed's record, their mean and their spread (largest less smallest), dB."""
    if len(records) < 2:
        raise ModelError(f"{len(records)} seed records, need two or more for a mean and a spread")
    by_seed = {seed: spectrum.sndr_db(bits, tone) for seed, bits in records.items()}
    values = list(by_seed.values())
    return by_seed, sum(values) / len(values), max(values) - min(values)


def model_seeds(folder, parameters, seeds=SNDR_SEEDS, bits=SNDR_BITS, jobs=None):
    """Bit records of the model at -6 dBFS, one for each noise seed, runs in parallel."""
    tone = spectrum.tone_bin(bits)

    def one(seed):
        return model_bits(Path(folder) / f"seed{seed}", parameters, bits, SEED=seed,
                          INPUT_AMPLITUDE=SNDR_AMPLITUDE, INPUT_FREQ_HZ=tone * spectrum.CLOCK_HZ / bits)

    with ThreadPoolExecutor(max_workers=jobs or min(len(seeds), MODEL_JOBS)) as pool:
        return dict(zip(seeds, pool.map(one, seeds))), tone


def density_difference_pp(model_pct, transistor_pct):
    if set(model_pct) != set(transistor_pct) or not model_pct:
        raise ModelError("model and transistor densities are not given for the same inputs")
    return max(abs(model_pct[key] - transistor_pct[key]) for key in model_pct)


def worst_offset_mv(offsets):
    """The sample of largest magnitude, with its sign."""
    if not offsets:
        raise ModelError("no comparator offset samples")
    return max(offsets, key=lambda value: (abs(value), value))


def parameter_list(gain_db, code, integrator_gain, window_ns, steps, offset_mv, noise_v2):
    listed = [
        Parameter("OTA_GAIN_DB", gain_db, "dB", f"trim bench at code {code}"),
        Parameter("INTEGRATOR1_GAIN", integrator_gain, "V/V", "final value of the settle step"),
        Parameter("WINDOW_NS", window_ns, "ns", "settle bench, shortest integration window"),
    ]
    for polarity, label in (("pos", "POS"), ("neg", "NEG")):
        step = steps[polarity]
        source = f"fit to the {'rising' if polarity == 'pos' else 'falling'} settle step"
        listed += [
            Parameter(f"KICK_{label}", step.kick, "of the step", source),
            Parameter(f"SLEW_{label}_V_PER_US", step.slew_v_per_us, "V/us", source),
            Parameter(f"TAU_{label}_NS", step.tau_ns, "ns", source),
            Parameter(f"TAIL_{label}", step.tail, "of the travel", source),
            Parameter(f"TAIL_TAU_{label}_NS", step.tail_tau_ns, "ns", source),
        ]
    listed += [
        Parameter("OFFSET_MV", offset_mv, "mV", f"comparator, largest of {OFFSET_SAMPLES} mismatch samples"),
        Parameter("NOISE_V2", noise_v2, "V^2", ".noise estimate, in band, referred to the input"),
    ]
    return listed


def print_parameters(parameters):
    print("MODEL PARAMETERS")
    for parameter in parameters:
        print(f"  {parameter.name:<22} {parameter.value:>12.5g}  {parameter.unit:<14} {parameter.source}")


def print_residue(records, steps, window_ns):
    times = np.array([*RESIDUE_TIMES_NS, window_ns])
    print("STEP RESIDUE OF INTEGRATOR 1 (% of the step, from delayed phase 2 rising)")
    print(f"  {'time_ns':>8} {'rising_model':>14} {'rising_transistors':>19} "
          f"{'falling_model':>14} {'falling_transistors':>20}")
    columns = {polarity: (stepfit.model_residue(steps[polarity], records[polarity], times),
                          stepfit.residue(records[polarity], times)) for polarity in ("pos", "neg")}
    for index, time_ns in enumerate(times):
        (pos_model, pos_record), (neg_model, neg_record) = columns["pos"], columns["neg"]
        print(f"  {time_ns:>8.1f} {100 * pos_model[index]:>14.4f} {100 * pos_record[index]:>19.4f} "
              f"{100 * neg_model[index]:>14.4f} {100 * neg_record[index]:>20.4f}")
    for polarity in ("pos", "neg"):
        model, record = columns[polarity]
        print(f"step_residue_{polarity}_pct = {100 * record[-1]:.4g}")
        print(f"model_step_residue_{polarity}_pct = {100 * model[-1]:.4g}")


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


# BENCH

def environment():
    condition, _, folder = trim.environment()
    return Corner(header=Path(condition.header), netlist=Path(condition.netlist), folder=folder,
                  vdd=condition.vdd, temp=condition.temp, vrefp=condition.vrefp,
                  vrefn=condition.vrefn)


def running_ngspice(proc=Path("/proc")):
    """ngspice processes running on the machine, from their command names."""
    count = 0
    for comm in proc.glob("[0-9]*/comm"):
        try:
            count += comm.read_text().strip() == "ngspice"
        except OSError:
            pass            # the process ended while it was read
    return count


class CoreGate:
    """Lets a simulation start while the machine runs fewer ngspice processes than it has
    cores, and always lets one of the bench's own run. In a whole run the bench then fills the
    cores that the other benches leave, and alone it runs all its simulations at once. Each
    admission waits for its ngspice to appear before the next is judged."""

    def __init__(self, cores=None, count=running_ngspice, poll_s=1.0):
        self.cores = cores or os.cpu_count() or 1
        self.count = count
        self.poll_s = poll_s
        self.own = 0
        self.lock = threading.Lock()

    def __enter__(self):
        while True:
            with self.lock:
                if self.own == 0 or self.count() < self.cores:
                    self.own += 1
                    time.sleep(self.poll_s)
                    return self
            time.sleep(self.poll_s)

    def __exit__(self, *exc):
        with self.lock:
            self.own -= 1
        return False


def gated(gate, function, *args):
    with gate:
        return function(*args)


def simulate_blocks(corner, code, jobs=PARALLEL, gate=None):
    """Every transistor simulation of the corner, at most jobs at once and each let in by the
    core gate, longest first."""
    gate = gate or CoreGate()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        offsets = pool.submit(gated, gate, run_offset, corner)
        settle = pool.submit(gated, gate, run_settle, corner)
        readings = pool.submit(gated, gate, run_noise, corner, code)
        trimmed = pool.submit(gated, gate, run_trim, corner, code)
        submitted = [settle, offsets, readings, trimmed]

        failures = [job.exception() for job in submitted if job.exception() is not None]
        if failures:
            for error in failures:
                print(f"dsm.model: {error}", file=sys.stderr)
            raise ModelError(f"{len(failures)} of {len(submitted)} simulations failed")
        return settle.result(), offsets.result(), readings.result(), trimmed.result()


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def corner_blocks(corner, code, jobs=PARALLEL):
    """The block simulations of one corner and every figure that the model takes from them."""
    start = children_cpu_s()
    (settle, records), offsets, readings, figures = simulate_blocks(corner, code, jobs)
    cpu_s = children_cpu_s() - start

    integrator_gain, steps = step_parameters(records, corner.full_scale, settle["window_ns"])
    estimate = noise.estimate(readings, corner.temp, integrator_gain)
    offset_mv = worst_offset_mv(offsets)
    parameters = parameter_list(figures.gain_db, code, integrator_gain, settle["window_ns"],
                                steps, offset_mv, estimate.total_v2)
    return Blocks(parameters, code, figures, settle, records, steps, integrator_gain, offsets,
                  estimate, cpu_s)


def corner_parameters(corner, code, jobs=PARALLEL):
    """Runs the block simulations of one corner, prints the model parameters with their units
    and sources, and returns them as a list for model_bits.

    A command bench gets its corner from environment() and the decks' trim code from
    trim.deck_code(). The list holds every parameter that the model needs, each from these
    simulations at that corner, and model_bits refuses a list that lacks one:

        corner = model.environment()
        parameters = model.corner_parameters(corner, trim.deck_code())
        bits = model.model_bits(corner.folder / "model" / "pos", parameters, post.BITS,
                                INPUT_DC=0.5)

    The simulations write under corner.folder (offset/, settle/, noise/, trim/) and took
    15.5 CPU-minutes at tt on a loaded machine. A failed simulation raises ModelError."""
    blocks = corner_blocks(corner, code, jobs)
    print_parameters(blocks.parameters)
    return blocks.parameters


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dsm.model")
    parser.add_argument("--jobs", type=int, choices=range(1, PARALLEL + 1), default=PARALLEL,
                        help="most simulations at once, one thread each, while cores are idle")
    args = parser.parse_args(argv)
    start = time.monotonic()

    try:
        corner = environment()
        code = trim.deck_code()
        blocks = corner_blocks(corner, code, args.jobs)

        # BLOCK FIGURES
        print_parameters(blocks.parameters)
        for line in blocks.estimate.lines():
            print(line)
        print_residue(blocks.records, blocks.steps, blocks.settle["window_ns"])
        print_figure("gain_db", blocks.trim.gain_db)
        print_figure("integrator1_gain", blocks.integrator_gain)
        print_figure("window_ns", blocks.settle["window_ns"])
        for polarity, step in blocks.steps.items():
            print_figure(f"kick_{polarity}", step.kick)
            print_figure(f"slew_{polarity}_v_per_us", step.slew_v_per_us)
            print_figure(f"tau_{polarity}_ns", step.tau_ns)
            print_figure(f"tail_{polarity}", step.tail)
            print_figure(f"tail_tau_{polarity}_ns", step.tail_tau_ns)
        print_figure("offset_mv", worst_offset_mv(blocks.offsets))
        print_figure("offset_sigma_mv", float(np.std(blocks.offsets, ddof=1)))
        print_figure("block_cpu_min", blocks.cpu_s / 60)
        (corner.folder / "model_parameters.json").write_text(
            json.dumps({p.name: p.value for p in blocks.parameters}, indent=1) + "\n")

        # MODEL RUNS
        folder = corner.folder / "model" / "sndr"
        model_start = time.monotonic()
        records, tone = model_seeds(folder, blocks.parameters)
        sndr, mean, spread = sndr_over_seeds(records, tone)
        print(f"model SNDR at -6 dBFS, {SNDR_BITS} bits, tone bin {tone}, by seed: "
              + ", ".join(f"{seed}: {value:.2f} dB" for seed, value in sndr.items()))
        print_figure("sndr_db", mean)
        print(f"sndr_spread_db is the largest less the smallest of the {len(sndr)} seeds")
        print_figure("sndr_spread_db", spread)
        print_figure("model_wall_s", time.monotonic() - model_start)
        # the datasheet plots the first seed's record
        shutil.copyfile(folder / f"seed{SNDR_SEEDS[0]}" / "bits.txt", folder / "bits.txt")
    except MeasureError as error:
        print(f"dsm.model: {error}", file=sys.stderr)
        return 1
    print(f"wall time {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
