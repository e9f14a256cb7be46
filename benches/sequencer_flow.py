import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = Path("sky130hd/burst_sequencer/base")
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_MINUTES = 15
STA_MINUTES = 2

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


# REPORTS

def read_report(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: {error}") from None


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}, so nothing was timed")
    return value


def worst_slacks(path):
    """Setup and hold slack in ns from one corner's STA log."""
    found = {}
    for side, value in SLACK_LINE.findall(read_report(path)):
        if side in found:
            raise FlowError(f"{path}: two lines of worst slack {side}")
        found[side] = parse_number(value, f"{path}: worst slack {side}")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"{path}: no line of worst slack {side}")
    return found["max"], found["min"]


def worst_over_corners(paths):
    """The least setup and the least hold slack over the logs of every corner."""
    if not paths:
        raise FlowError("no corner was timed")
    slacks = [worst_slacks(path) for path in paths]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def route_violations(path):
    """Violations in the detailed router's DRC report. An empty report has none."""
    count = 0
    located = True
    for number, line in enumerate(read_report(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            if not located:
                raise FlowError(f"{path}:{number - 1}: violation without a location")
            count += 1
            located = False
        elif line.startswith(("\t", " ")) and count:
            if line.strip().startswith("bbox = ") and " on Layer " in line:
                located = True
        else:
            raise FlowError(f"{path}:{number}: not part of a violation: {line.strip()!r}")
    if not located:
        raise FlowError(f"{path}: the last violation has no location")
    return count


# RUNS

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run(what, command, log, minutes, environment=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment,
                                    timeout=60 * minutes)
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise FlowError(f"{what} took over {minutes} minutes, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{what} exited with {result.returncode}, see {log}")


def time_corner(folder, corner):
    kit_lib = Path(setting("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    results = folder / "flow/results" / DESIGN

    # The SPEF is OpenRCX's extraction of the routed ODB at the end of the flow. The platform
    # has one set of rules, so both corners are timed with nominal RC.
    environment = dict(os.environ,
                       STA_LIB=str(kit_lib / CORNERS[corner]),
                       STA_ODB=str(results / "6_final.odb"),
                       STA_SPEF=str(results / "6_final.spef"),
                       STA_SDC=str(FLOW / "constraint.sdc"))
    for name in ("STA_LIB", "STA_ODB", "STA_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")

    log = folder / f"sta_{corner}.log"
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "sta.tcl")]
    run(f"timing at the {corner} corner", command, log, STA_MINUTES, environment)
    return log


def main():
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    run("the flow", ["bash", str(FLOW / "run.sh"), str(folder / "flow")], folder / "flow.log", FLOW_MINUTES)

    logs = [time_corner(folder, corner) for corner in CORNERS]
    setup, hold = worst_over_corners(logs)
    violations = route_violations(folder / "flow/reports" / DESIGN / "5_route_drc.rpt")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"sequencer_flow: {error}")
