import argparse
import sys

from dsm import measure, spectrum
from dsm.measure import MeasureError
from dsm.post import FIRST_BIT, env_float, read_columns, run_dir

BITS = 4096


def tone_bits(path, vdd, first=FIRST_BIT, count=BITS):
    data = read_columns(path, ["time", "clk", "dout"])
    edges = measure.crossings(data["time"], data["clk"], vdd / 2, "rise")
    if len(edges) != first + count:
        raise MeasureError(f"{len(edges)} rising clock edges, the record must hold exactly "
                           f"{first} + {count}")
    return measure.sampled_bits(data["time"], data["clk"], data["dout"], vdd, first, count)


def tone_figures(bits):
    tone = spectrum.tone_bin(len(bits))
    return {"sndr_db": spectrum.sndr_db(bits, tone), "tone_bin": tone, "bits": len(bits),
            "density_pct": 100.0 * bits.mean()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dsm.tone")
    parser.add_argument("kind", choices=["post"])
    parser.parse_args(argv)
    try:
        bits = tone_bits(run_dir() / "tone.txt", env_float("SIGNOFF_VDD"))
        figures = tone_figures(bits)
    except MeasureError as error:
        print(f"dsm.tone: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
