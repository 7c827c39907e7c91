import argparse
import subprocess
import sys

import numpy as np

from dsm import measure, trim
from dsm.measure import MeasureError

CODES = range(16)
PHASES = (1, 2)
STEP_UA = 10.0          # CM current pulse into each output, 5 ns long
SETTLE_FRACTION = np.exp(-1)

# The common-mode loop is opened at the NMOS output gates. Run A forces both gates and
# reads the output CM, run B forces both outputs and reads what the CMFB capacitors return
# to the gates. Each forcing source hangs on a resistor that is 1 mohm when it drives and
# 1 Tohm when it is out, so both runs share one operating point.
LOOP = """\
* LOOP BREAK
vfg fg 0 dc 0 ac 0
rfgp fg xota.ngp 1e12
rfgn fg xota.ngn 1e12
vfo fo 0 dc 0 ac 0
rfop fo outp 1e12
rfon fo outn 1e12

* CM CURRENT PULSE
istp 0 outp dc 0 pulse(0 {step}u 20n 0.5n 0.5n 5n 1)
istn 0 outn dc 0 pulse(0 {step}u 20n 0.5n 0.5n 5n 1)

.control
option temp={temp}
"""

TAIL = """\
* OPERATING POINT
alter vcm dc = $vcmset
op
let ngp = v(xota.ngp)
let outcm = (v(outp) + v(outn)) / 2
echo "trim_ngp = $&ngp"
echo "trim_outcm = $&outcm"
alter vfg dc = $&ngp
alter vfo dc = $&outcm

* RUN A, GATES FORCED
alter vfg ac = 1
alter rfgp = 1e-3
alter rfgn = 1e-3
ac dec 20 100k 10g
let a = (v(outp) + v(outn)) / 2
let are = real(a)
let aim = imag(a)
set wr_singlescale
set wr_vecnames
wrdata {stem}_a.txt are aim

* RUN B, OUTPUTS FORCED
alter vfg ac = 0
alter rfgp = 1e12
alter rfgn = 1e12
alter vfo ac = 1
alter rfop = 1e-3
alter rfon = 1e-3
ac dec 20 100k 10g
let b = (v(xota.ngp) + v(xota.ngn)) / 2
let bre = real(b)
let bim = imag(b)
wrdata {stem}_b.txt bre bim

* CM PULSE, LOOP CLOSED
alter vfo ac = 0
alter rfop = 1e12
alter rfon = 1e12
tran 0.1n 220n
let cm = (v(outp) + v(outn)) / 2
wrdata {stem}_step.txt cm
echo "trim_done = 1"
.endc
.end
"""


def deck_text(condition, code, phase, stem):
    text = trim.deck_text(condition, code, "unused", phase)
    head, rest = text.split("* AC DRIVE", 1)
    node, rest = rest.split("* CMFB NODE", 1)[1].split(".control", 1)
    head += "* CMFB NODE" + node
    search = rest.split("* OPERATING POINT", 1)[0]
    head = head.replace("trim ac bench", "cm loop bench")
    loop = LOOP.format(step=STEP_UA, temp=condition.temp)
    search = search.split(f"option temp={condition.temp}", 1)[-1]
    return head + loop + search + TAIL.format(stem=stem)


# FIGURES

def loop_gain(a_path, b_path):
    a = measure.read_table(a_path)
    b = measure.read_table(b_path)
    freq = measure.column(a, "frequency")
    if not np.array_equal(freq, measure.column(b, "frequency")):
        raise MeasureError("the two loop runs have different frequency grids")
    forward = measure.column(a, "are") + 1j * measure.column(a, "aim")
    back = measure.column(b, "bre") + 1j * measure.column(b, "bim")
    return freq, -forward * back


def settle_ns(t, cm, t_step, fraction=SETTLE_FRACTION):
    """Time from the step until the CM error last leaves fraction of its peak."""
    t = np.asarray(t, dtype=float)
    cm = np.asarray(cm, dtype=float)
    before = t < t_step
    if before.sum() < 2 or (~before).sum() < 2:
        raise MeasureError("the step record does not span the step")
    error = np.abs(cm - cm[before][-1])
    after = ~before
    peak = error[after].max()
    if peak <= 0:
        raise MeasureError("the CM step moved nothing")
    outside = np.nonzero(after & (error > fraction * peak))[0]
    if outside[-1] == len(t) - 1:
        raise MeasureError("the CM error has not settled by the end of the record")
    return 1e9 * (t[outside[-1] + 1] - t_step)


def worst(results):
    """Smallest phase margin and longest settling over (code, phase) results."""
    if not results:
        raise MeasureError("no loop results")
    pm_key = min(results, key=lambda key: results[key]["pm_deg"])
    settle_key = max(results, key=lambda key: results[key]["cm_settle_ns"])
    return {
        "pm_deg": results[pm_key]["pm_deg"],
        "pm_code": pm_key[0],
        "pm_phase": pm_key[1],
        "ugf_mhz": results[pm_key]["ugf_mhz"],
        "cm_settle_ns": results[settle_key]["cm_settle_ns"],
        "settle_code": settle_key[0],
    }


def run_one(condition, code, phase, folder):
    stem = f"cm_code{code}_ph{phase}"
    deck = folder / f"{stem}.sp"
    for suffix in ("_a.txt", "_b.txt", "_step.txt"):
        (folder / f"{stem}{suffix}").unlink(missing_ok=True)
    deck.write_text(deck_text(condition, code, phase, stem))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{stem}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {stem}.log")
    trim.check_log(log)
    values = trim.parse_echo(log)
    if values.get("cm_found") != 1 or values.get("done") != 1:
        raise MeasureError(f"code {code} phase {phase}: no operating point, see {stem}.log")

    freq, loop = loop_gain(folder / f"{stem}_a.txt", folder / f"{stem}_b.txt")
    figures = measure.ac_figures(freq, loop)
    step = measure.read_table(folder / f"{stem}_step.txt")
    settle = settle_ns(measure.column(step, "time"), measure.column(step, "cm"), 20e-9)
    return {"pm_deg": figures["pm_deg"], "ugf_mhz": figures["ugbw_mhz"], "cm_settle_ns": settle}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dsm.cmloop")
    parser.parse_args(argv)
    try:
        corner, _, folder = trim.environment()
        results = {(code, phase): run_one(corner, code, phase, folder)
                   for code in CODES for phase in PHASES}
        figures = worst(results)
    except MeasureError as error:
        print(f"dsm.cmloop: {error}", file=sys.stderr)
        return 1
    for (code, phase), item in sorted(results.items()):
        print(f"code {code} phase {phase}: {item['pm_deg']:.1f} deg at {item['ugf_mhz']:.1f} MHz, "
              f"{item['cm_settle_ns']:.1f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
