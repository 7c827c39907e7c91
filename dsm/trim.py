import argparse
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from dsm import measure
from dsm.measure import MeasureError

CODES = range(15, -1, -1)
PM_MIN_DEG = 55.0
GUARD_DEG = 3.0
GAIN_MIN_DB = 50.0
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
RAIL_MARGIN = 0.15     # V, outputs and mirror diodes
DIODE_OFF = 0.10       # V, mirror diode's gate drive below the replica's; k has then reached 1
BAND_HZ = 25e3
CLOCK_HZ = 6.4e6
REFRESH_F = 100e-15    # both refresh capacitors of one NMOS gate, 5 um x 5 um each
HOLD_OHM = 1 / (CLOCK_HZ * REFRESH_F)
ROOT = Path(__file__).resolve().parent.parent
DECK_CODE_FILE = ROOT / "spice" / "dsm_trim_code.sp"
LOCKED_LIMITS = ROOT / "signoff" / "dsm.limits.toml"

OP_NODES = ["outp", "outn", "inp", "inn", "vcmo", "vcmi", "dp", "dn", "rt", "vod"]

DECK = """\
trim ac bench
.include "{header}"
.include "{netlist}"
{includes}.options num_threads=1

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 20
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 20
xref vrefp vrefn vcmo vcmi 0 dsm_refdiv

* TRIM CODE {code}
vt0 t0 0 {t0}
vt1 t1 0 {t1}
vt2 t2 0 {t2}
vt3 t3 0 {t3}
xbias vdd 0 t0 t1 t2 t3 vbn vbsh dsm_bias

* OTA HELD IN PHASE {phase}
vph1 ph1 0 {ph1}
vph1b ph1b 0 {ph1b}
vph2 ph2 0 {ph2}
vph2b ph2b 0 {ph2b}
xota vdd 0 inp inn outp outn vcmo vcmi vbn vbsh ph1 ph1b ph2 ph2b dsm_ota
cl1 outp 0 1p
cl2 outn 0 1p

* DIFFERENTIAL DC LOOP
* Each output returns to the opposite input below 1 mHz. The returned level is taken
* about VCMI, not about the output common mode: a loop through the common mode has a
* second, dead operating point with both outputs at ground and the pair off.
bf1 f1 0 v = v(vcmi) + 0.5*(v(outn) - v(outp))
lf1 f1 inp 1e9
bf2 f2 0 v = v(vcmi) + 0.5*(v(outp) - v(outn))
lf2 f2 inn 1e9

* AC DRIVE
vac ac 0 dc 0 ac 1
ca1 ac inp 1
eneg acn 0 ac 0 -1
ca2 acn inn 1

* CMFB NODE
* The SC CMFB node has no DC path of its own, so a searched source sets it. The hold
* resistor stands for the refresh, 1/(fclk Cr) with both refresh capacitors of a gate, so
* the gate stops following the output where it does in the circuit.
vcm cmc 0 0.6
rc1 cmc xota.ngp {hold:.6g}
rc2 cmc xota.ngn {hold:.6g}

.control
option temp={temp}

* CM SEARCH
{cm_search}
* OPERATING POINT
alter vcm dc = $vcmset
op
echo "trim_outp = $&v(outp)"
echo "trim_outn = $&v(outn)"
echo "trim_inp = $&v(inp)"
echo "trim_inn = $&v(inn)"
echo "trim_vcmo = $&v(vcmo)"
echo "trim_vcmi = $&v(vcmi)"
echo "trim_dp = $&v(xota.dp)"
echo "trim_dn = $&v(xota.dn)"
echo "trim_rt = $&v(xota.rt)"
let vod = v(outp) - v(outn)
echo "trim_vod = $&vod"

* OPEN-LOOP GAIN
ac dec 20 1m 10g
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let hre = real(h)
let him = imag(h)
set wr_singlescale
set wr_vecnames
wrdata {acfile} hre him
echo "trim_done = 1"
.endc
.end
"""

# The output CM falls as vcm rises. The search checks that 0.2 V and 1.4 V bracket 0.9 V,
# halves the bracket 16 times with an operating point at each midpoint (18 uV of vcm), and
# takes the secant of the last bracket. Shell variables carry the bracket, because a vector
# made by let belongs to the plot of the last op. Against the two dc sweeps it replaced (10 mV,
# then 0.2 mV), at codes 0, 5, 8, 12 and 15 at tt, ss_cold and ff_hot, vcm agreed within 1 uV
# and gain and phase margin within 0.003, and a deck took 3 to 7 s in place of 22 to 58 s.
CM_SEARCH = """\
set cm_lo = 0.2
set cm_hi = 1.4
alter vcm dc = $cm_lo
op
let cm_e = (v(outp)+v(outn))/2 - v(vcmo)
set cm_elo = "$&cm_e"
alter vcm dc = $cm_hi
op
let cm_e = (v(outp)+v(outn))/2 - v(vcmo)
set cm_ehi = "$&cm_e"
let cm_bracket = ($cm_elo) > 0 and ($cm_ehi) < 0
if cm_bracket = 0
  echo "{prefix}_cm_found = 0"
  quit
end
repeat 16
  let cm_mid = ($cm_lo + $cm_hi)/2
  set cm_m = "$&cm_mid"
  alter vcm dc = $cm_m
  op
  let cm_e = (v(outp)+v(outn))/2 - v(vcmo)
  if cm_e > 0
    set cm_lo = $cm_m
    set cm_elo = "$&cm_e"
  else
    set cm_hi = $cm_m
    set cm_ehi = "$&cm_e"
  end
end
let cm_vcm = $cm_lo + ($cm_elo)*($cm_hi - $cm_lo)/(($cm_elo) - ($cm_ehi))
set vcmset = "$&cm_vcm"
echo "{prefix}_cm_found = 1"
echo "{prefix}_vcm = $vcmset"
"""


ERRORS = re.compile(r"error|aborted|singular|timestep too small|no convergence", re.IGNORECASE)
ECHO = re.compile(r"^trim_(\w+) = (\S+)\s*$")


class TrimError(MeasureError):
    pass


@dataclass
class Figures:
    gain_db: float
    gain_band_db: float
    ugbw_mhz: float
    pm_deg: float
    out_diff_mv: float
    pm_phase1_deg: float = None   # the margin in each CMFB switch state, where both were read
    pm_phase2_deg: float = None


@dataclass
class Condition:
    header: str
    netlist: str
    vdd: float
    temp: float
    vrefp: float
    vrefn: float
    includes: tuple = ()   # schematic netlists of the cells that the bench does not list


# SEARCH

def qualifies(figures, pm_min=PM_MIN_DEG, guard=GUARD_DEG):
    return figures is not None and figures.pm_deg >= pm_min + guard


def pick_code(table, pm_min=PM_MIN_DEG, guard=GUARD_DEG):
    """Largest code that meets the margin and guard band, else the best margin (qualified False)."""
    good = [code for code, figures in table.items() if qualifies(figures, pm_min, guard)]
    if good:
        return max(good), True
    measured = {code: figures for code, figures in table.items() if figures is not None}
    if not measured:
        return None, False
    best = max(measured, key=lambda code: (measured[code].pm_deg, code))
    return best, False


# ONE RUN

def cm_search(prefix):
    """Control lines that set vcm for 0.9 V output CM, echoing PREFIX_cm_found and PREFIX_vcm."""
    return CM_SEARCH.format(prefix=prefix)


def phase_levels(phase, vdd):
    """Levels of the four clock phases that hold the OTA's CMFB switches in phase 1 or 2."""
    if phase == 1:
        return {"ph1": vdd, "ph1b": 0.0, "ph2": 0.0, "ph2b": vdd}
    if phase == 2:
        return {"ph1": 0.0, "ph1b": vdd, "ph2": vdd, "ph2b": 0.0}
    raise TrimError(f"the OTA has no clock phase {phase!r}")


def deck_text(condition, code, acfile, phase=1):
    bits = {f"t{bit}": condition.vdd if code >> bit & 1 else 0.0 for bit in range(4)}
    includes = "".join(f'.include "{path}"\n' for path in condition.includes)
    return DECK.format(header=condition.header, netlist=condition.netlist, includes=includes,
                       vdd=condition.vdd,
                       temp=condition.temp, vrefp=condition.vrefp, vrefn=condition.vrefn,
                       code=code, acfile=acfile, hold=HOLD_OHM, cm_search=cm_search("trim"),
                       phase=phase, **phase_levels(phase, condition.vdd), **bits)


def check_log(text):
    for line in text.splitlines():
        if ERRORS.search(line):
            raise TrimError(f"ngspice: {line.strip()}")


def parse_echo(text):
    values = {}
    for line in text.splitlines():
        match = ECHO.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TrimError(f"unparsable ngspice line: {line.strip()}") from None
    return values


def op_problem(values, vdd):
    """Reason why the operating point is broken, or None."""
    if values.get("cm_found") == 0:
        return "no CMFB voltage gives the output common mode"
    missing = [node for node in OP_NODES if node not in values]
    if missing or values.get("done") != 1:
        raise TrimError(f"ngspice output lacks {', '.join(missing) or 'the end marker'}")

    for node in ("outp", "outn"):
        if min(values[node], vdd - values[node]) < RAIL_MARGIN:
            return f"{node} at {values[node]:.3f} V is within {RAIL_MARGIN} V of a rail"
    for node in ("dp", "dn"):
        if vdd - values[node] < RAIL_MARGIN:
            return f"mirror diode {node} at {values[node]:.3f} V is within {RAIL_MARGIN} V of VDD"
    # The shunt source can take the whole pair current under mismatch, and the diode node then
    # still sits some 0.6 V below VDD. The replica diode (rt) carries the nominal share, so a
    # diode whose gate drive is 0.1 V short of it carries well under a tenth of its current.
    for node in ("dp", "dn"):
        short = values[node] - values["rt"]
        if short > DIODE_OFF:
            return (f"mirror diode {node} has {1e3 * short:.0f} mV less gate drive than the "
                    "replica, k at or above 1")
    return None


def figures_from(values, acfile):
    table = measure.read_table(acfile)
    h = measure.column(table, "hre") + 1j * measure.column(table, "him")
    freq = measure.column(table, "frequency")
    ac = measure.ac_figures(freq, h)
    return Figures(
        gain_db=ac["gain_db"],
        gain_band_db=measure.gain_at_db(freq, h, BAND_HZ),
        ugbw_mhz=ac["ugbw_mhz"],
        pm_deg=ac["pm_deg"],
        out_diff_mv=1e3 * values["vod"],
    )


def evaluate(values, acfile, vdd):
    """(figures, reason): figures None with a reason when the operating point is broken."""
    reason = op_problem(values, vdd)
    if reason:
        return None, reason
    try:
        return figures_from(values, acfile), None
    except measure.NoUnityCrossing as error:
        return None, str(error)


def worse(phase1, phase2):
    """Figures of the worse of the two CMFB switch states, each figure on its own, with both
    margins kept."""
    return Figures(
        gain_db=min(phase1.gain_db, phase2.gain_db),
        gain_band_db=min(phase1.gain_band_db, phase2.gain_band_db),
        ugbw_mhz=min(phase1.ugbw_mhz, phase2.ugbw_mhz),
        pm_deg=min(phase1.pm_deg, phase2.pm_deg),
        out_diff_mv=max(phase1.out_diff_mv, phase2.out_diff_mv, key=abs),
        pm_phase1_deg=phase1.pm_deg,
        pm_phase2_deg=phase2.pm_deg,
    )


# The OTA works in both clock phases, and its CMFB switches connect other capacitors to the
# NMOS output gates in each, so the deck is read with the switches held in phase 1 and in
# phase 2, and every figure is the worse of the two.
def run_code(condition, code, folder, label):
    """(figures, reason) of one code: the worse of both switch states, or None with the reason
    of the first state whose operating point is broken."""
    states = []
    for phase in (1, 2):
        figures, reason = run_state(condition, code, folder, label, phase)
        if reason:
            return None, f"{reason} (switches in phase {phase})"
        states.append(figures)
    return worse(*states), None


def run_state(condition, code, folder, label, phase):
    stem = folder / f"trim_{label}_code{code}" if phase == 1 else \
        folder / f"trim_{label}_code{code}_phase{phase}"
    acfile = stem.with_suffix(".ac.txt")
    deck = stem.with_suffix(".sp")
    acfile.unlink(missing_ok=True)
    deck.write_text(deck_text(condition, code, acfile.name, phase))

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    stem.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise TrimError(f"ngspice exited with {result.returncode} at code {code}, see {stem}.log")
    check_log(log)
    return evaluate(parse_echo(log), acfile, condition.vdd)


# PROCEDURE

def environment():
    def value(name):
        text = os.environ.get(f"SIGNOFF_{name}")
        if not text:
            raise TrimError(f"SIGNOFF_{name} is not set")
        return text

    def number(name):
        try:
            return float(value(name))
        except ValueError:
            raise TrimError(f"SIGNOFF_{name} is not a number") from None

    corner = Condition(header=value("HEADER"), netlist=value("NETLIST"), vdd=number("VDD"),
                       temp=number("TEMP"), vrefp=number("VREFP"), vrefn=number("VREFN"))
    production = Condition(corner.header, corner.netlist, TRIM_VDD, TRIM_TEMP,
                           corner.vrefp, corner.vrefn)
    return corner, production, Path(value("DIR"))


def included_netlists(paths, root=ROOT):
    """Absolute paths of netlists given from the project's root; a missing one fails."""
    found = []
    for path in paths:
        full = (Path(root) / path).resolve()
        if not full.is_file():
            raise TrimError(f"netlist {path} to include is missing (make build writes it)")
        found.append(str(full))
    return tuple(found)


# RUN KIND
# The unsampled run at a locked corner must pick the decks' code. signoff sets SIGNOFF_SEED
# empty in an unsampled run and to the sample's number under mismatch, and its header sets
# MC_MM_SWITCH to 0 or 1 to match. Both are read, and a run where either is missing, garbled
# or disagrees with the other fails, because guessing "unsampled" would stop a sample and
# guessing "sampled" would let the locked corners drift from the decks.

def mismatch_switch(header):
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise TrimError(f"cannot read the header: {error}") from None
    found = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", text,
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise TrimError(f"{header} must set MC_MM_SWITCH once to 0 or 1")
    return found[0] == "1"


def sampled_run(environ, header):
    """True in a mismatch sample, False in the unsampled run."""
    if "SIGNOFF_SEED" not in environ:
        raise TrimError("SIGNOFF_SEED is not set, so the run is neither known sampled nor unsampled")
    seed = environ["SIGNOFF_SEED"].strip()
    if seed and not seed.isdigit():
        raise TrimError(f"SIGNOFF_SEED is {seed!r}, neither empty nor a sample number")
    switch = mismatch_switch(header)
    if bool(seed) != switch:
        raise TrimError(f"SIGNOFF_SEED is {seed!r} but the header sets MC_MM_SWITCH to "
                        f"{int(switch)}, so the run is neither known sampled nor unsampled")
    return switch


def locked_corner(environ, limits=LOCKED_LIMITS):
    """True at one of the locked corners, False at a crossing; a locked name under other
    conditions fails."""
    name = environ.get("SIGNOFF_CORNER", "").strip()
    if not name:
        raise TrimError("SIGNOFF_CORNER is not set")
    try:
        corners = {corner["name"]: corner for corner in tomllib.loads(Path(limits).read_text())["corner"]}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise TrimError(f"cannot read the locked corners from {limits}: {error}") from None
    if name not in corners:
        return False

    corner = corners[name]
    expected = {"PROCESS": corner.get("process"), "VDD": corner.get("vdd"),
                "TEMP": corner.get("temp"), "RES": corner.get("res", "typ"),
                "CAP": corner.get("cap", "typ")}
    for key, value in expected.items():
        text = environ.get(f"SIGNOFF_{key}", "").strip()
        if isinstance(value, (int, float)):
            try:
                same = abs(float(text) - value) < 1e-9
            except ValueError:
                same = False
        else:
            same = text == value
        if not same:
            raise TrimError(f"corner {name} is a locked corner's name, but SIGNOFF_{key} is "
                            f"{text!r} where the lock holds {value!r}")
    return True


def search(production, folder, report=print):
    table = {}
    for code in CODES:
        figures, reason = run_code(production, code, folder, "trim")
        table[code] = figures
        if reason:
            report(f"code {code} skipped because {reason}")
        elif qualifies(figures):
            break
    return table


def code_table(condition, folder, codes=range(16), label="table"):
    """Figures of every code at one condition, None where the operating point is broken."""
    return {code: run_code(condition, code, folder, label)[0] for code in codes}


def deck_code(path=DECK_CODE_FILE):
    """The trim code that the whole-modulator decks hold."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"cannot read the decks' trim code: {error}") from None
    found = re.findall(r"^\.param\s+trim_code\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1 or not found[0].isdigit() or int(found[0]) not in CODES:
        raise TrimError(f"{path} must set trim_code once to a code of 0 to 15")
    return int(found[0])


def same_condition(first, second):
    return abs(first.vdd - second.vdd) < 1e-9 and abs(first.temp - second.temp) < 1e-9


def check_deck_code(code, decks, strict, corner_name):
    if strict and code != decks:
        raise TrimError(f"the trim picks code {code} at {corner_name} while the decks hold code "
                        f"{decks}")


def print_figures(code, figures, pm_trim=None, qualified=True, decks=None):
    print(f"code = {code}")
    if decks is not None:
        print(f"deck_code = {decks}")
    if figures is None:
        print("meets = 0")
        return
    meets = qualified and figures.gain_db >= GAIN_MIN_DB and figures.pm_deg >= PM_MIN_DEG
    print(f"gain_db = {figures.gain_db:.4g}")
    print(f"gain_25k_db = {figures.gain_band_db:.4g}")
    print(f"ugbw_mhz = {figures.ugbw_mhz:.4g}")
    print(f"pm_deg = {figures.pm_deg:.4g}")
    print(f"out_diff_mv = {figures.out_diff_mv:.4g}")
    print(f"meets = {int(meets)}")
    if figures.pm_phase1_deg is not None:
        print(f"pm_phase1_deg = {figures.pm_phase1_deg:.4g}")
        print(f"pm_phase2_deg = {figures.pm_phase2_deg:.4g}")
    if pm_trim is not None:
        print(f"pm_trim_deg = {pm_trim:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dsm.trim")
    parser.add_argument("--code", type=int, choices=range(16), help="skip the search")
    parser.add_argument("--include", action="append", default=[], metavar="NETLIST",
                        help="a schematic netlist of a cell that the bench does not list")
    args = parser.parse_args(argv)

    try:
        corner, production, folder = environment()
        includes = included_netlists(args.include)
        corner = replace(corner, includes=includes)
        production = replace(production, includes=includes)
        decks = deck_code()

        if args.code is not None:
            figures, reason = run_code(corner, args.code, folder, "corner")
            if reason:
                print(f"code {args.code} has a broken operating point because {reason}")
            print_figures(args.code, figures)
            return 0

        strict = locked_corner(os.environ) and not sampled_run(os.environ, corner.header)
        table = search(production, folder)
        code, qualified = pick_code(table)
        if code is None:
            print("no trim code gives a usable operating point")
            print("meets = 0")
            return 0
        if strict and code != decks:
            print(f"code = {code}")
            print(f"deck_code = {decks}")
        check_deck_code(code, decks, strict, os.environ["SIGNOFF_CORNER"])
        if not qualified:
            print(f"no trim code meets {PM_MIN_DEG:g} deg plus {GUARD_DEG:g} deg of guard band, "
                  f"code {code} has the best margin")

        if same_condition(corner, production):
            figures, reason = table[code], None
        else:
            figures, reason = run_code(corner, code, folder, "corner")
        if reason:
            print(f"code {code} has a broken operating point at the corner because {reason}")
        print_figures(code, figures, table[code].pm_deg, qualified=qualified, decks=decks)
    except MeasureError as error:
        print(f"dsm.trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
