import math
import re
import subprocess
from pathlib import Path

from dsm.measure import MeasureError

SAMPLES = 20
TRIALS = 4             # halves the +-24 mV bracket down to 3 mV
BRACKET_MV = 24.0
BIG_V = 0.1

HEAD = """\
dsm_comparator input offset of {samples} mismatch samples, {trials} bisection trials in one run
.include "{header}"
.include "{netlist}"
{options}

* SUPPLIES
vddck vddck 0 {vdd}
vdd vdd 0 {vdd}
vcm mid 0 0.9

* CLOCK AND PHASES
* CLK rises at 10 ns and every 156.25 ns after, and each rise starts a decision.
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

* TEST PATTERN
* Each test input follows a decision of known sign: +100 mV, the test after a 1, -100 mV,
* the test after a 0. The inputs step in phase 2. prime carries the sign of the known
* decisions and each gate the span of one test, and the pattern repeats every trial of four
* clock cycles, so the trials run on in one transient.
vprime prime 0 pwl(0 1 120n 1 121n 0 280n 0 281n -1 430n -1 431n 0 624n 0 625n 1) r=0
vgate_high gate_high 0 pwl(0 0 120n 0 121n 1 280n 1 281n 0 625n 0) r=0
vgate_low gate_low 0 pwl(0 0 430n 0 431n 1 580n 1 581n 0 625n 0) r=0

* SAMPLES
* Every comparator draws its own mismatch. The run parses the circuit once, so every trial
* meets the same draw. The transient stops after each trial, while both gates are closed,
* and resumes with the next test levels of each sample.
"""

SAMPLE = """\
vtest_high{i} test_high{i} 0 0
vtest_low{i} test_low{i} 0 0
bp{i} srcp{i} 0 v='0.9 + ({big}*v(prime) + v(gate_high)*v(test_high{i}) + v(gate_low)*v(test_low{i}))/2'
bn{i} srcn{i} 0 v='0.9 - ({big}*v(prime) + v(gate_high)*v(test_high{i}) + v(gate_low)*v(test_low{i}))/2'
rinp{i} srcp{i} inp{i} 200
rinn{i} srcn{i} inn{i} 200
xcinp{i} inp{i} 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcinn{i} inn{i} 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xdut{i} vdd 0 inp{i} inn{i} ph1d ph2d dout{i} dacp{i} dacpb{i} dacn{i} dacnb{i} dsm_comparator
xloadp{i} dacp{i} dacpb{i} vdd mid dac_load
xloadn{i} dacn{i} dacnb{i} vdd mid dac_load
xcdout{i} dout{i} 0 sky130_fd_pr__cap_mim_m3_1 W=4.9 L=4.9 MF=1
"""

TRIAL_NS = 625.0        # four clock cycles
STOP_NS = 590.0         # after the last decision is read, with both gates closed
# A 1 ns step cap in place of 200 ps cut a trial of 20 samples from 210 s to 130 s at tt and
# flipped 2 of 40 decisions taken at 0 mV. KLU solves the 20 samples' matrix faster than the
# default solver, and one transient spares the operating point of every trial after the first.
OPTIONS = ".options num_threads=1 klu"
STEP_CAP_NS = 1.0
WINDOWS = {"before_high": (75e-9, 85e-9), "bit_high": (230e-9, 240e-9),
           "before_low": (385e-9, 395e-9), "bit_low": (540e-9, 550e-9)}
TRIAL = re.compile(r"^offset_trial\s+(.*)$")


class OffsetError(MeasureError):
    pass


def deck_text(header, netlist, vdd, samples, trials=TRIALS):
    """One transient that bisects the flip point after a 1 and after a 0 of every sample. The
    brackets live in shell variables, since vectors do not outlive the plot of their
    transient, and each trial echoes its test levels and the decisions' mean voltages."""
    parts = [HEAD.format(samples=samples, trials=trials, header=header, netlist=netlist,
                         vdd=vdd, options=OPTIONS)]
    parts += [SAMPLE.format(i=i, big=BIG_V) for i in range(samples)]
    parts.append("\n.control\n")
    parts.append("save " + " ".join(f"v(xdut{i}.decision)" for i in range(samples)) + "\n")
    for i in range(samples):
        for side in ("high", "low"):
            parts.append(f"set below_{side}{i} = {-BRACKET_MV:g}\nset above_{side}{i} = {BRACKET_MV:g}\n")
    end_ns = (trials - 1) * TRIAL_NS + max(stop for _, stop in WINDOWS.values()) * 1e9 + 5
    for trial in range(trials):
        start_ns = trial * TRIAL_NS
        parts.append(f"\n* TRIAL {trial}\n")
        for i in range(samples):
            for side in ("high", "low"):
                parts.append(f"alter vtest_{side}{i} dc = (($below_{side}{i}) + ($above_{side}{i})) / 2000\n")
        if trial < trials - 1:
            parts.append(f"stop when time > {start_ns + STOP_NS:g}n\n")
        parts.append(f"tran 10p {end_ns:g}n 0 {STEP_CAP_NS:g}n\n" if trial == 0 else "resume\n")
        for i in range(samples):
            for name, (begin, stop) in WINDOWS.items():
                parts.append(f"meas tran d{i}_{name} avg v(xdut{i}.decision) "
                             f"from={start_ns + begin * 1e9:g}n to={start_ns + stop * 1e9:g}n\n")
            for side in ("high", "low"):
                parts.append(f"let mv_{side}{i} = (($below_{side}{i}) + ($above_{side}{i})) / 2\n")
            parts.append(f'echo "offset_trial {trial} {i} $&mv_high{i} $&d{i}_before_high $&d{i}_bit_high '
                         f'$&mv_low{i} $&d{i}_before_low $&d{i}_bit_low"\n')
            for side in ("high", "low"):
                parts.append(f"if d{i}_bit_{side} > {vdd / 2:g}\n  set above_{side}{i} = \"$&mv_{side}{i}\"\n"
                             f"else\n  set below_{side}{i} = \"$&mv_{side}{i}\"\nend\n")
        parts.append("delete all\n")
    parts.append(".endc\n.end\n")
    return "".join(parts)


def trial_lines(text, samples, trials, vdd):
    """{(trial, sample): (mV after a 1, bit, mV after a 0, bit)} from the echoed trials, each
    test checked to follow a decision of known sign."""
    found = {}
    for line in text.splitlines():
        match = TRIAL.match(line.strip())
        if not match:
            continue
        fields = match.group(1).split()
        try:
            trial, sample = int(fields[0]), int(fields[1])
            mv_high, before_high, bit_high, mv_low, before_low, bit_low = map(float, fields[2:])
        except ValueError:
            raise OffsetError(f"unparsable trial line: {line.strip()}") from None
        values = (mv_high, before_high, bit_high, mv_low, before_low, bit_low)
        if not all(map(math.isfinite, values)):
            raise OffsetError(f"trial line with a value that is not a number: {line.strip()}")
        before = (int(before_high > vdd / 2), int(before_low > vdd / 2))
        # each test must follow a decision of known sign, or the two flip points mix
        if before != (1, 0):
            raise OffsetError(f"sample {sample}, trial {trial}: decisions before the tests were "
                              f"{before[0]} and {before[1]}, not 1 and 0")
        if (trial, sample) in found:
            raise OffsetError(f"sample {sample}, trial {trial}: echoed twice")
        found[(trial, sample)] = (mv_high, int(bit_high > vdd / 2), mv_low, int(bit_low > vdd / 2))
    missing = [key for key in ((trial, sample) for trial in range(trials) for sample in range(samples))
               if key not in found]
    if missing:
        raise OffsetError(f"{len(missing)} of {trials * samples} trial lines missing, first "
                          f"trial {missing[0][0]} of sample {missing[0][1]}")
    return found


def offsets_from(found, samples, trials):
    """Replays the bisection on the echoed decisions, so a test level that the run's script
    got wrong fails, and returns each sample's offset in mV."""
    high = [(-BRACKET_MV, BRACKET_MV)] * samples
    low = [(-BRACKET_MV, BRACKET_MV)] * samples
    for trial in range(trials):
        rows = [found[(trial, sample)] for sample in range(samples)]
        for sample, (mv_high, _, mv_low, _) in enumerate(rows):
            expected = (midpoints([high[sample]])[0], midpoints([low[sample]])[0])
            if abs(mv_high - expected[0]) > 1e-3 or abs(mv_low - expected[1]) > 1e-3:
                raise OffsetError(f"sample {sample}, trial {trial}: tested {mv_high:g} and "
                                  f"{mv_low:g} mV where the bisection asks {expected[0]:g} and {expected[1]:g}")
        high = bisect(high, [row[1] for row in rows])
        low = bisect(low, [row[3] for row in rows])
    # a bracket still touching an end saw one bit in every trial
    for i, (below, above) in enumerate(high + low):
        if below <= -BRACKET_MV + 1e-9 or above >= BRACKET_MV - 1e-9:
            raise OffsetError(f"sample {i % samples}: the flip point may lie outside +-{BRACKET_MV:g} mV")
    return [(a + b) / 2 for a, b in zip(midpoints(high), midpoints(low))]


def bisect(brackets, bits):
    """Narrow each [below, above] bracket on its decision at the midpoint."""
    out = []
    for (below, above), bit in zip(brackets, bits):
        middle = (below + above) / 2
        out.append((below, middle) if bit else (middle, above))
    return out


def midpoints(brackets):
    return [(below + above) / 2 for below, above in brackets]


def run(folder, header, netlist, vdd, samples=SAMPLES, trials=TRIALS):
    """Offsets in mV, the mean of the flip points after a 1 and after a 0, and the resolution."""
    folder = Path(folder)
    deck = folder / "offset.sp"
    deck.write_text(deck_text(header, netlist, vdd, samples, trials))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise OffsetError(f"ngspice exited with {result.returncode}, see {deck.with_suffix('.log')}")
    for line in log.splitlines():
        # a failed measure keeps the value of the trial before, so it must stop the run
        if re.search(r"error|aborted|singular|timestep too small|^\s*\.?meas\w*\s.*failed", line,
                     re.IGNORECASE):
            raise OffsetError(f"ngspice: {line.strip()}")
    found = trial_lines(log, samples, trials, vdd)
    return offsets_from(found, samples, trials), 2 * BRACKET_MV / 2 ** trials
