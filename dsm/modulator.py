import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from dsm import model, post, trim
from dsm.measure import MeasureError

INPUTS = {"pos": 0.5, "neg": -0.5}
MODEL_SEED = 1


class ModulatorError(MeasureError):
    pass


# TRANSISTOR RECORDS

def run_record(corner, polarity):
    """One whole-modulator record at +-0.5 of full scale, its figures and its wall time."""
    folder = corner.folder / f"mod_{polarity}"
    model.ngspice(folder, model.deck_text(model.ROOT / "benches" / f"mod_{polarity}.sp",
                                          corner.header, corner.netlist), f"mod_{polarity}")
    figures = post.mod_figures(folder / "mod.txt", corner.vdd, corner.vrefp, corner.vrefn)
    return figures, post.run_cost(folder / "deck.log")["wall_s"]


def simulate(corner, code, gate=None):
    """Both records and the model's block simulations, side by side."""
    gate = gate or model.CoreGate()
    with ThreadPoolExecutor(max_workers=len(INPUTS)) as pool:
        records = {polarity: pool.submit(model.gated, gate, run_record, corner, polarity)
                   for polarity in INPUTS}
        parameters = model.corner_parameters(corner, code)
        failures = [job.exception() for job in records.values() if job.exception() is not None]
        if failures:
            for error in failures:
                print(f"dsm.modulator: {error}", file=sys.stderr)
            raise ModulatorError(f"{len(failures)} of {len(records)} records failed")
        return {polarity: job.result() for polarity, job in records.items()}, parameters


# FIGURES

def model_densities(corner, parameters):
    densities = {}
    for polarity, u in INPUTS.items():
        bits = model.model_bits(corner.folder / "model" / f"density_{polarity}", parameters,
                                post.BITS, SEED=MODEL_SEED, INPUT_DC=u)
        densities[polarity] = 100.0 * bits.mean()
    return densities


def figure_lines(records, model_pct):
    transistor_pct = {polarity: figures["density_pct"] for polarity, (figures, _) in records.items()}
    difference = model.density_difference_pp(model_pct, transistor_pct)
    lines = []
    for polarity, (figures, wall_s) in records.items():
        lines += [
            f"density_{polarity}_pct = {figures['density_pct']:.6g}",
            f"cm_{polarity}_mv = {figures['cm_error_mv']:.6g}",
            f"cm_{polarity}_peak_mv = {figures['cm_peak_mv']:.6g}",
            f"model_density_{polarity}_pct = {model_pct[polarity]:.6g}",
            f"record_{polarity}_wall_s = {wall_s:.0f}",
        ]
    lines.append(f"power_mw = {records['pos'][0]['power_mw']:.6g}")
    lines.append(f"density_diff_pp = {difference:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dsm.modulator")
    parser.parse_args(argv)
    start = time.monotonic()

    try:
        corner = model.environment()
        code = trim.deck_code()
        records, parameters = simulate(corner, code)
        model_pct = model_densities(corner, parameters)
        for line in figure_lines(records, model_pct):
            print(line)
    except MeasureError as error:
        print(f"dsm.modulator: {error}", file=sys.stderr)
        return 1
    print(f"wall time {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
