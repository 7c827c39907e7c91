import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from dsm import trim
from dsm.measure import MeasureError

BOLTZMANN = 1.380649e-23
OSR = 128
CLOCK_HZ = 6.4e6
BAND_LOW_HZ = 49.0      # lowest band frequency that a 2^17-bit record resolves
BAND_HZ = 25e3
TOP_HZ = 1e11           # far above every pole of the networks
CI1_F = 6.0e-12         # integrator 1's integrating capacitor, each side, as drawn
CS2_F = 0.5e-12         # integrator 2's sampling capacitor, each side, as drawn
ROOT = Path(__file__).resolve().parent.parent

NETWORK = """\
integrator 1 held in phase {phase}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/dsm_integrator1.sp"
.options num_threads=1

* SUPPLY AND REFERENCES
* The 20 ohm and 200 ohm source resistors stand for the drivers outside the macro.
vdd vdd 0 {vdd}
vrp vrefp_s 0 {vrefp} ac 0.5
rrp vrefp_s vrefp 20 noisy=0
vrn vrefn_s 0 {vrefn} ac -0.5
rrn vrefn_s vrefn 20 noisy=0
xref vrefp vrefn vcmo vcmi 0 dsm_refdiv
vt0 t0 0 {t0}
vt1 t1 0 {t1}
vt2 t2 0 {t2}
vt3 t3 0 {t3}
xbias vdd 0 t0 t1 t2 t3 vbn vbsh dsm_bias

* NOISE INPUT
* .noise needs an input source, and only the output noise is read.
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k noisy=0

* INPUT AT MID-SCALE
vip ip_s 0 {cm}
rip ip_s inp 200 noisy=0
vin in_s 0 {cm}
rin in_s inn 200 noisy=0

* PHASES HELD, v = +1
vph1 ph1 0 {ph1}
vph1b ph1b 0 {ph1b}
vph1d ph1d 0 {ph1}
vph1db ph1db 0 {ph1b}
vph2 ph2 0 {ph2}
vph2b ph2b 0 {ph2b}
vdacp dacp 0 {ph2}
vdacpb dacpb 0 {ph2b}
vdacn dacn 0 0
vdacnb dacnb 0 {vdd}
xint vdd 0 inp inn outp outn vrefp vrefn vcmo vcmi vbn vbsh
+ ph1 ph1b ph1d ph1db ph2 ph2b dacp dacpb dacn dacnb dsm_integrator1

* DIFFERENTIAL DC LOOP
* The summing nodes have no DC path in a held phase, so each output returns to the
* opposite OTA input below 1 mHz, about VCMI.
bf1 f1 0 v = v(vcmi) + 0.5*(v(outn) - v(outp))
lf1 f1 xint.sum_n 1e9
bf2 f2 0 v = v(vcmi) + 0.5*(v(outp) - v(outn))
lf2 f2 xint.sum_p 1e9

* CMFB NODE
vcm cmc 0 0.6
rc1 cmc xint.xota.ngp {hold:.6g}
rc2 cmc xint.xota.ngn {hold:.6g}

* CHARGE PROBE
* Phase 1: differential voltage across Cs1. Phase 2: differential voltage across Ci1, the
* charge that the phase leaves in the integrator.
bprobe probe 0 v = {probe}

.control
option temp={temp}
{cm_search}alter vcm dc = $vcmset
op
echo "noise_outp = $&v(outp)"
echo "noise_outn = $&v(outn)"
noise v(probe) vnoise dec 20 {low:g} {high:g} 1000
* the integrated plot is the current one after a noise run
print all
* An ac sweep before the noise run would cut the noise run to the ac's points.
ac lin 1 1k 1k
let gain = abs(v(probe))
let gain_1k = gain
echo "noise_gain = $&gain_1k"
echo "noise_done = 1"
.endc
.end
"""

BAND_CONTROL = """\
* IN-BAND NOISE
noise v(outp,outn) vac dec 50 {low:g} {high:g} 1000
* the integrated plot is the current one after a noise run
print all
echo "trim_done = 1"
.endc
.end
"""

TOTAL = re.compile(r"^(onoise|inoise)_total(?:[._](\S+))? = (\S+)\s*$")
ECHO = re.compile(r"^noise_(\w+) = (\S+)\s*$")
ERRORS = re.compile(r"error|aborted|singular|timestep too small|no convergence|without convergence", re.IGNORECASE)


class NoiseError(MeasureError):
    pass


@dataclass
class Readings:
    """What the .noise runs read, before the sampled terms take their kT/C floor."""
    sampling_v2: float          # across Cs1 in phase 1
    sampling_blocks: dict
    integration_v2: float       # charge left on Ci1 in phase 2, referred to the input
    integration_blocks: dict
    network_gain: float         # Cs1/Ci1 as the phase 2 network transfers charge
    band_v2: float              # OTA 1 in band, referred to the input
    band_blocks: dict


@dataclass
class Estimate:
    terms: dict = field(default_factory=dict)       # term name to V^2, input-referred, in band
    blocks: dict = field(default_factory=dict)      # term name to {block: V^2}
    readings: dict = field(default_factory=dict)    # term name to (.noise reading, kT/C), V^2
    capacitors: dict = field(default_factory=dict)  # name to (F, where it comes from)

    @property
    def total_v2(self):
        return sum(self.terms.values())

    def lines(self):
        out = ["noise estimate: .noise of held networks, sampled terms over their whole bandwidth "
               "divided by OSR, flicker and refresh integrated over the band",
               f"noise_v2 = {self.total_v2:.4g}"]
        for term, value in self.terms.items():
            out.append(f"noise_{term}_v2 = {value:.4g}")
        for name, (farads, source) in self.capacitors.items():
            out.append(f"noise {name}: {farads * 1e12:.4g} pF, {source}")
        for term, (reading, floor) in self.readings.items():
            out.append(f"noise {term}: .noise reads {reading:.4g} V^2 before sampling, "
                       f"kT/C is {floor:.4g} V^2")
        for term, blocks in self.blocks.items():
            share = ", ".join(f"{block} {value:.3g}" for block, value in
                              sorted(blocks.items(), key=lambda item: -item[1]))
            out.append(f"noise breakdown {term}: {share} V^2")
        return out


# NGSPICE OUTPUT

def parse_totals(text, kind="onoise"):
    """Integrated noise of the last noise2 plot: total and per device, in V^2."""
    total, devices = None, {}
    for line in text.splitlines():
        match = TOTAL.match(line.strip())
        if not match or match.group(1) != kind:
            continue
        try:
            rms = float(match.group(3))
        except ValueError:
            raise NoiseError(f"unparsable ngspice line: {line.strip()}") from None
        if not math.isfinite(rms) or rms < 0:
            raise NoiseError(f"integrated noise is not a finite positive number: {line.strip()}")
        if match.group(2) is None:
            total = rms ** 2
        else:
            devices[match.group(2)] = rms ** 2
    if total is None:
        raise NoiseError(f"ngspice printed no {kind}_total")

    # a device's parts (thermal, flicker, channel, drain resistance) follow its own total
    whole = {name: value for name, value in devices.items()
             if not any(name.startswith((other + "_", other + ".")) for other in devices
                        if other != name)}
    return total, whole


def block_of(device):
    path = device.split(".")
    names = [part for part in path[1:] if part]
    if any(part == "xota" for part in names):
        return "ota1"
    if any(part == "xbias" for part in names):
        return "bias"
    if any(part == "xref" for part in names):
        return "reference"
    if any(part.startswith(("xbottom", "xtop")) for part in names):
        return "switches"
    if path[0] in ("rc1", "rc2"):
        return "refresh"
    return "other"


def by_block(devices, scale=1.0):
    blocks = {}
    for device, value in devices.items():
        block = block_of(device)
        blocks[block] = blocks.get(block, 0.0) + scale * value
    return blocks


def check_log(text):
    for line in text.splitlines():
        if ERRORS.search(line):
            raise NoiseError(f"ngspice: {line.strip()}")


def run_deck(text, folder, name):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise NoiseError(f"ngspice exited with {result.returncode}, see {deck.with_suffix('.log')}")
    check_log(log)
    return log


def echoes(text):
    values = {}
    for line in text.splitlines():
        match = ECHO.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"unparsable ngspice line: {line.strip()}") from None
    return values


# TERMS

def sampled_v2(total_v2, osr=OSR):
    """A sampled white noise of total power total_v2 spreads over half the clock, so the band
    holds 1/OSR of it."""
    return total_v2 / osr


def network_term(condition, code, folder, phase):
    bits = {f"t{bit}": condition.vdd if code >> bit & 1 else 0.0 for bit in range(4)}
    phases = trim.phase_levels(phase, condition.vdd)
    if phase == 1:
        probe = "(v(xint.top_p) - v(xint.bottom_p)) - (v(xint.top_n) - v(xint.bottom_n))"
        low = 1.0
    else:
        probe = "(v(outp) - v(xint.sum_p)) - (v(outn) - v(xint.sum_n))"
        low = BAND_HZ     # the band's own part is the in-band term
    text = NETWORK.format(header=condition.header, netlist=condition.netlist, root=ROOT,
                          vdd=condition.vdd, vrefp=condition.vrefp, vrefn=condition.vrefn,
                          cm=(condition.vrefp + condition.vrefn) / 2, temp=condition.temp,
                          hold=trim.HOLD_OHM, cm_search=trim.cm_search("noise"), probe=probe,
                          phase=phase, low=low, high=TOP_HZ,
                          **bits, **phases)
    log = run_deck(text, folder, f"noise_phase{phase}")
    values = echoes(log)
    if values.get("cm_found") != 1:
        raise NoiseError(f"phase {phase}: no CMFB voltage gives the output common mode")
    if values.get("done") != 1 or "gain" not in values:
        raise NoiseError(f"phase {phase}: ngspice output lacks the gain or the end marker")
    total, devices = parse_totals(log)

    # Phase 1 reads the sampled voltage itself. Phase 2 reads the charge left on Ci1, which a
    # full-scale bottom-plate step sets to Cs1/Ci1 of the step.
    referral = 1.0 if phase == 1 else 1.0 / values["gain"] ** 2
    if phase == 2 and not 0.05 < values["gain"] < 1.0:
        raise NoiseError(f"phase 2: Cs1/Ci1 reads {values['gain']:.4g}, not a charge gain")
    return total * referral, by_block(devices, referral / OSR), values["gain"]


def kt_c_floor(temp_c, capacitance):
    """Differential kT/C of one sampling capacitor on each side."""
    if not capacitance > 0:
        raise NoiseError(f"sampling capacitor of {capacitance:.4g} F")
    return 2 * BOLTZMANN * (temp_c + 273.15) / capacitance


def sampling_capacitor(integrator_gain, ci1=CI1_F):
    """Cs1 from the measured step gain of integrator 1 (Cs1/Ci1) and the drawn Ci1."""
    if not 0.01 < integrator_gain < 1.0:
        raise NoiseError(f"integrator 1's gain of {integrator_gain:.4g} is not a capacitor ratio")
    return integrator_gain * ci1


def band_term(condition, code, folder):
    text = trim.deck_text(condition, code, "unused.txt")
    for fixture in ("rrp vrefp_s vrefp 20", "rrn vrefn_s vrefn 20"):
        if fixture + "\n" not in text:
            raise NoiseError(f"the trim bench has no line '{fixture}'")
        text = text.replace(fixture + "\n", fixture + " noisy=0\n")
    start = text.find("* OPEN-LOOP GAIN")
    if start < 0:
        raise NoiseError("the trim bench has no open-loop gain section")
    text = text[:start] + BAND_CONTROL.format(low=BAND_LOW_HZ, high=BAND_HZ)
    log = run_deck(text, folder, "noise_band")
    values = trim.parse_echo(log)
    reason = trim.op_problem(values, condition.vdd)
    if reason:
        raise NoiseError(f"in-band noise bench: {reason}")

    # vac drives +1 on one input and -1 on the other, so the differential input is twice vac
    total, devices = parse_totals(log, "inoise")
    return 4 * total, by_block(devices, 4.0)


def cs2_term(temp_c, integrator_gain, osr=OSR):
    """kT/C of Cs2, both phases and sides, seen through integrator 1: in band the mean of
    |1 - z^-1|^2 is (pi/OSR)^2/3, and integrator 1 divides it by its gain squared."""
    sampled = 4 * BOLTZMANN * (temp_c + 273.15) / CS2_F / osr
    return sampled * (math.pi / osr) ** 2 / 3 / integrator_gain ** 2


def simulate(folder, code, condition):
    """The three .noise runs at the trim code."""
    folder = Path(folder)
    sampling, sampling_blocks, _ = network_term(condition, code, folder, 1)
    integration, integration_blocks, gain = network_term(condition, code, folder, 2)
    band, band_blocks = band_term(condition, code, folder)
    return Readings(sampling, sampling_blocks, integration, integration_blocks, gain,
                    band, band_blocks)


def estimate(readings, temp_c, integrator_gain, gain_source="the settle step's gain"):
    """The in-band estimate with Cs1 taken from integrator 1's measured gain, so that the
    kT/C floor and the Cs2 term follow the drawn capacitors."""
    cs1 = sampling_capacitor(integrator_gain)
    floor = kt_c_floor(temp_c, cs1)
    result = Estimate()
    result.capacitors["cs1"] = (cs1, f"{gain_source} {integrator_gain:.4g} times Ci1 of "
                                     f"{CI1_F * 1e12:g} pF (the phase 2 network reads Cs1/Ci1 "
                                     f"{readings.network_gain:.4g})")

    # The kit's switch model (tnoimod 1) gives a triode channel less thermal noise than
    # 4kT gds, so .noise can read the sampled noise below kT/C. The estimate never takes less.
    result.readings["cs1_sampling"] = (readings.sampling_v2, floor)
    result.terms["cs1_sampling"] = sampled_v2(max(readings.sampling_v2, floor))
    result.blocks["cs1_sampling"] = readings.sampling_blocks
    result.readings["cs1_integration"] = (readings.integration_v2, floor)
    result.terms["cs1_integration"] = sampled_v2(max(readings.integration_v2, floor))
    result.blocks["cs1_integration"] = readings.integration_blocks
    result.terms["ota1_band"], result.blocks["ota1_band"] = readings.band_v2, readings.band_blocks
    result.terms["cs2"] = cs2_term(temp_c, integrator_gain)
    return result


def run(folder, code, condition=None, integrator_gain=None):
    """The estimate at the trim code. Without integrator 1's gain from a settle step, the
    phase 2 network's own charge gain stands in for it."""
    if condition is None:
        condition, _, _ = trim.environment()
    readings = simulate(folder, code, condition)
    if integrator_gain is None:
        return estimate(readings, condition.temp, readings.network_gain,
                        "the phase 2 network's charge gain")
    return estimate(readings, condition.temp, integrator_gain)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dsm.noise")
    parser.add_argument("--code", type=int, choices=range(16), help="default: the decks' code")
    args = parser.parse_args(argv)
    try:
        condition, _, folder = trim.environment()
        code = trim.deck_code() if args.code is None else args.code
        for line in run(folder, code, condition).lines():
            print(line)
    except MeasureError as error:
        print(f"dsm.noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
