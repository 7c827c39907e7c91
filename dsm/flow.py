import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
DESIGN = "sky130hd/dsm_decimator/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SLACK = re.compile(r"^(setup|hold)_slack (\S+) = (\S+)$")
COUNT = re.compile(r"^(cells|cell_area_um2) = (\S+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} reads {text!r}")
    return value


# REPORT SESSION

def read_report(text):
    slacks = {}
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if match := SLACK.match(line):
            check, corner, value = match.groups()
            if corner not in CORNERS:
                raise FlowError(f"{check} slack at unknown corner {corner!r}")
            if (check, corner) in slacks:
                raise FlowError(f"{check} slack at {corner} is reported twice")
            slacks[check, corner] = number(value, f"{check} slack at {corner}")
        elif match := COUNT.match(line):
            name, value = match.groups()
            if name in counts:
                raise FlowError(f"{name} is reported twice")
            counts[name] = number(value, name)
    missing = [f"{check} slack at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    missing += [name for name in ("cells", "cell_area_um2") if name not in counts]
    if missing:
        raise FlowError("the report session gave no " + ", ".join(missing))
    return slacks, counts


def worst_slack(slacks, check):
    return min(slacks[check, corner] for corner in CORNERS)


# DETAILED ROUTING

def route_violations(log, drc_report):
    if ROUTE_DONE not in log:
        raise FlowError("detailed routing did not complete")
    counts = [line for line in log.splitlines() if ROUTE_COUNT.search(line)]
    if not counts:
        raise FlowError("the routing log gives no violation count")
    text = ROUTE_COUNT.search(counts[-1]).group(1)
    if not text.isdigit():
        raise FlowError(f"the last violation count reads {text!r}")
    count = int(text)

    # The report lists what is left after the last iteration, so both must agree.
    listed = len(VIOLATION.findall(drc_report))
    if listed != count:
        raise FlowError(f"the routing log gives {count} violations and the DRC report lists {listed}")
    return count


# FLOW

def run(command, work, log_name):
    log = work / log_name
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... failed, see {log}")
    return log.read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # The flow runs from the work folder, so that nothing lands in FLOW_HOME.
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=1"]
    run([*make, "finish"], work, "flow.log")
    report = run([*make, "run", f"RUN_SCRIPT={REPORT}", "RUN_LOG_NAME_STEM=7_report"],
                 work, "report.log")

    slacks, counts = read_report(report)
    route_log = work / "logs" / DESIGN / "5_2_route.log"
    drc_report = work / "reports" / DESIGN / "5_route_drc.rpt"
    for path in (route_log, drc_report):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    violations = route_violations(route_log.read_text(), drc_report.read_text())

    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[check, corner]:.4f}")
    print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {counts['cells']:.0f}")
    print(f"cell_area_um2 = {counts['cell_area_um2']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"decimator flow: {error}", file=sys.stderr)
        sys.exit(1)
