import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dsm.measure import MeasureError

SAMPLES = 20
TRIALS = 4             # halves the +-24 mV bracket down to 3 mV
BRACKET_MV = 24.0
BIG_V = 0.1

HEAD = """\
dsm_comparator input offset of {samples} mismatch samples in one run, trial {trial}
.include "{header}"
.include "{netlist}"
.options num_threads=1

* SUPPLIES
vddck vddck 0 {vdd}
vdd vdd 0 {vdd}
vcm mid 0 0.9

* CLOCK AND PHASES
* CLK rises at 10.0, 166.25, 322.5 and 478.75 ns, and each rise starts a decision.
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 77.125n 156.25n)
rclk clksrc clk 50
xclk vddck 0 clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dsm_clkgen
.subckt phase_load en enb vdd mid
x1 mid mid en enb vdd 0 dsm_tgate
x2 mid mid en enb vdd 0 dsm_tgate
x3 mid mid en enb vdd 0 dsm_tgate
x4 mid mid en enb vdd 0 dsm_tgate
x5 mid mid en enb vdd 0 dsm_tgate
x6 mid mid en enb vdd 0 dsm_tgate
x7 mid mid en enb vdd 0 dsm_tgate
x8 mid mid en enb vdd 0 dsm_tgate
x9 mid mid en enb vdd 0 dsm_tgate
x10 mid mid en enb vdd 0 dsm_tgate
x11 mid mid en enb vdd 0 dsm_tgate
x12 mid mid en enb vdd 0 dsm_tgate
xcw1 en 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
xcw2 enb 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
.ends
xload1 ph1 ph1b vddck mid phase_load
xload1d ph1d ph1db vddck mid phase_load
xload2 ph2 ph2b vddck mid phase_load
xload2d ph2d ph2db vddck mid phase_load

.subckt dac_load en enb vdd mid
x1 mid mid en enb vdd 0 dsm_tgate
x2 mid mid en enb vdd 0 dsm_tgate
x3 mid mid en enb vdd 0 dsm_tgate
x4 mid mid en enb vdd 0 dsm_tgate
xcw1 en 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
xcw2 enb 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
.ends

* SAMPLES
* Every comparator draws its own mismatch. Each test input follows a decision of known sign:
* +100 mV, the test after a 1, -100 mV, the test after a 0. The inputs step in phase 2.
"""

SAMPLE = """\
vdiff{i} diff{i} 0 pwl(0 {big} 120n {big} 121n {high} 280n {high} 281n {low_big} 430n {low_big} 431n {low})
bp{i} srcp{i} 0 v='0.9 + v(diff{i})/2'
bn{i} srcn{i} 0 v='0.9 - v(diff{i})/2'
rinp{i} srcp{i} inp{i} 200
rinn{i} srcn{i} inn{i} 200
xcinp{i} inp{i} 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcinn{i} inn{i} 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xdut{i} vdd 0 inp{i} inn{i} ph1d ph2d dout{i} dacp{i} dacpb{i} dacn{i} dacnb{i} dsm_comparator
xloadp{i} dacp{i} dacpb{i} vdd mid dac_load
xloadn{i} dacn{i} dacnb{i} vdd mid dac_load
xcdout{i} dout{i} 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
"""

WINDOWS = {"before_high": (75e-9, 85e-9), "bit_high": (230e-9, 240e-9),
           "before_low": (385e-9, 395e-9), "bit_low": (540e-9, 550e-9)}
DECISION = re.compile(r"^d(\d+)_(before_high|bit_high|before_low|bit_low)\s*=\s*(\S+)")


class OffsetError(MeasureError):
    pass


def deck_text(header, netlist, vdd, trial, tests):
    """tests: (mV after a 1, mV after a 0) of each sample."""
    parts = [HEAD.format(samples=len(tests), trial=trial, header=header, netlist=netlist, vdd=vdd)]
    for i, (high_mv, low_mv) in enumerate(tests):
        parts.append(SAMPLE.format(i=i, big=BIG_V, low_big=-BIG_V, high=f"{high_mv / 1e3:.6g}",
                                   low=f"{low_mv / 1e3:.6g}"))
    # A 1 ns step cap in place of 200 ps cuts a trial of 20 samples
    # from 210 s to 130 s at tt and flipped 2 of 40 decisions taken at 0 mV.
    parts.append("\n.tran 10p 555n 0 1n\n.control\nrun\n")
    for i in range(len(tests)):
        for name, (start, stop) in WINDOWS.items():
            parts.append(f"meas tran d{i}_{name} avg v(xdut{i}.decision) from={start:g} to={stop:g}\n")
    parts.append(".endc\n.end\n")
    return "".join(parts)


def decisions(text, samples, vdd):
    """Decision bits of each sample: {name: 0 or 1} for the four windows."""
    found = {}
    for line in text.splitlines():
        match = DECISION.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise OffsetError(f"unparsable ngspice line: {line.strip()}") from None
        if not math.isfinite(value):
            raise OffsetError(f"decision is not a number: {line.strip()}")
        found[(int(match.group(1)), match.group(2))] = int(value > vdd / 2)
    result = []
    for i in range(samples):
        missing = [name for name in WINDOWS if (i, name) not in found]
        if missing:
            raise OffsetError(f"sample {i}: no decision for {', '.join(missing)}")
        bits = {name: found[(i, name)] for name in WINDOWS}
        # each test must follow a decision of known sign, or the two flip points mix
        if (bits["before_high"], bits["before_low"]) != (1, 0):
            raise OffsetError(f"sample {i}: decisions before the tests were "
                              f"{bits['before_high']} and {bits['before_low']}, not 1 and 0")
        result.append(bits)
    return result


def bisect(brackets, bits):
    """Narrow each [below, above] bracket on its decision at the midpoint."""
    out = []
    for (below, above), bit in zip(brackets, bits):
        middle = (below + above) / 2
        out.append((below, middle) if bit else (middle, above))
    return out


def midpoints(brackets):
    return [(below + above) / 2 for below, above in brackets]


def run_trial(folder, header, netlist, vdd, trial, tests):
    deck = folder / f"offset_trial{trial}.sp"
    deck.write_text(deck_text(header, netlist, vdd, trial, tests))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise OffsetError(f"ngspice exited with {result.returncode}, see {deck.with_suffix('.log')}")
    for line in log.splitlines():
        if re.search(r"error|aborted|singular|timestep too small", line, re.IGNORECASE):
            raise OffsetError(f"ngspice: {line.strip()}")
    return decisions(log, len(tests), vdd)


def run(folder, header, netlist, vdd, samples=SAMPLES, trials=TRIALS):
    """Offsets in mV, the mean of the flip points after a 1 and after a 0, and the resolution."""
    folder = Path(folder)
    high = [(-BRACKET_MV, BRACKET_MV)] * samples
    low = [(-BRACKET_MV, BRACKET_MV)] * samples
    for trial in range(trials):
        bits = run_trial(folder, header, netlist, vdd, trial,
                         list(zip(midpoints(high), midpoints(low))))
        high = bisect(high, [b["bit_high"] for b in bits])
        low = bisect(low, [b["bit_low"] for b in bits])
    for i, bracket in enumerate(high + low):
        if min(abs(bracket[0]), abs(bracket[1])) >= BRACKET_MV - 1e-9:
            raise OffsetError(f"sample {i % samples}: the flip point lies outside +-{BRACKET_MV:g} mV")
    offsets = [(a + b) / 2 for a, b in zip(midpoints(high), midpoints(low))]
    return offsets, 2 * BRACKET_MV / 2 ** trials
