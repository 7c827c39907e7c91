import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dsm import model, post, spectrum, tone  # noqa: E402
from dsm.measure import MeasureError  # noqa: E402

OUT = ROOT / "build" / "tone"
MODEL_OUT = ROOT / "build" / "tone-model"
RUN = OUT / "spec" / "tone" / "tt"
MODEL_RUN = MODEL_OUT / "spec" / "model" / "tt"
WALL = OUT / "wall_s.txt"
COMMIT = OUT / "commit.txt"
DOC = ROOT / "doc" / "tone.md"
FIGURE = re.compile(r"^([a-z]\w*) = (\S+)\s*$")


# RUNS
# The transistor tone runs on one core at low priority, and the model bench at tt beside it
# gives the model's parameters.

def run():
    tone_command = ["nice", "-n", "10", "signoff", "sim", "tone/dsm_tone.toml", "tone",
                    "--corner", "tt", "-j", "1", "--out", str(OUT)]
    model_command = ["signoff", "sim", "signoff/dsm.toml", "model", "--corner", "tt",
                     "-j", "1", "--out", str(MODEL_OUT)]
    start = time.monotonic()
    OUT.mkdir(parents=True, exist_ok=True)
    COMMIT.write_text(commit() + "\n")
    transistors = subprocess.Popen(tone_command, cwd=ROOT)
    model_status = subprocess.run(model_command, cwd=ROOT).returncode
    tone_status = transistors.wait()
    OUT.mkdir(parents=True, exist_ok=True)
    WALL.write_text(f"{time.monotonic() - start:.0f}\n")
    if tone_status or model_status:
        print(f"tone: the transistor run exited {tone_status}, the model bench {model_status}")
        return 1
    return 0


# DOCUMENT

def figures(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def model_sndr(parameters):
    """SNDR of the model for the transistor run's input and record."""
    bits = tone.BITS
    tone_bin = spectrum.tone_bin(bits)
    record = model.model_bits(OUT / "model", parameters, bits, warmup=post.FIRST_BIT,
                              INPUT_AMPLITUDE=0.5, INPUT_FREQ_HZ=tone_bin * spectrum.CLOCK_HZ / bits)
    return spectrum.sndr_db(record, tone_bin)


def commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()


def doc():
    transistors = figures(RUN / "post.log")
    for name in ("sndr_db", "tone_bin", "bits"):
        if name not in transistors:
            raise MeasureError(f"{RUN / 'post.log'} has no {name}")
    values = json.loads((MODEL_RUN / "model_parameters.json").read_text())
    parameters = [model.Parameter(name, value, "", "") for name, value in values.items()]
    fitted = model_sndr(parameters)
    ideal = model_sndr(model.IDEAL_PARAMETERS)
    minutes = float(WALL.read_text()) / 60

    noiseless = model_sndr([model.Parameter(p.name, 0.0 if p.name == "NOISE_V2" else p.value, "", "")
                            for p in parameters])
    run_commit = COMMIT.read_text().strip() if COMMIT.is_file() else "an unrecorded commit"
    bits, tone_bin = int(transistors["bits"]), int(transistors["tone_bin"])

    DOC.write_text(f"""# Transistor tone

We run the whole modulator on transistors at tt with a -6 dBFS sine and count {bits} output bits from cycle {post.FIRST_BIT} on, as the loop decks do (`benches/tone.sp`, first OTA from its extracted layout). The tone sits on bin {tone_bin} ({tone_bin * spectrum.CLOCK_HZ / bits / 1e3:.2f} kHz). A fifth of the band is bin {spectrum.BAND_HZ / 5 * bits / spectrum.CLOCK_HZ:.1f} at this record length, and bin {tone_bin} is the nearest bin whose window bins stay clear of those of DC. The spectrum takes a 4-term Blackman-Harris window.

| Run | SNDR |
|---|---|
| Transistors, tt | {transistors['sndr_db']:.1f} dB |
| Model with the tt parameters of the model bench | {fitted:.1f} dB |
| The same model without its sampled noise | {noiseless:.1f} dB |
| Ideal loop (model with infinite gain, no settling error, offset or noise) | {ideal:.1f} dB |

The transistor simulation has no device noise, because ngspice devices are silent in transient, so its figure holds quantization, settling and distortion only and compares with the model without its noise. The model with its noise estimate ({values['NOISE_V2']:.3g} V^2 in band) is what the `sndr` row judges, with 2^17 bits. With {bits} bits a single record scatters by a few dB, so neither figure here holds a row.

The transistor run took {minutes:.0f} minutes of wall time on one core at low priority, on a machine shared with other simulations. The model runs take seconds. The transistor run was made at {run_commit}, and the model bench and this document at {commit()}.
""")
    print(f"wrote {DOC}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/tone.py")
    parser.add_argument("step", choices=["run", "doc"])
    args = parser.parse_args(argv)
    try:
        return run() if args.step == "run" else doc()
    except (MeasureError, OSError, ValueError) as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
