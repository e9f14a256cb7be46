import math
import os
import re
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})((?:\s+[a-z]+=\s*{NUMBER})*)\s*$")
FAILED_MEASURE = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\b.*failed!", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*error:\s+measure\s+(\w+)", re.IGNORECASE)
ERROR = re.compile(r"^\s*error\b|timestep too small|singular matrix|aborted|no such vector"
                   r"|is not available|segmentation fault", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist, folder


def includes(header, netlist):
    # ngspice runs inside the run folder, so relative paths would miss
    return f'.include "{Path(header).resolve()}"\n.include "{Path(netlist).resolve()}"\n'


def parse(log, may_fail=()):
    """Figures printed as 'name = number', after checking the log for errors and failed measures."""
    failed = set()
    for line in log.splitlines():
        match = FAILED_MEASURE.match(line) or MEASURE_ERROR.match(line)
        if match:
            failed.add(match.group(1).lower())
    unexpected = sorted(failed - {name.lower() for name in may_fail})
    if unexpected:
        raise SimulationError(f"measure failed: {', '.join(unexpected)}")

    figures = {}
    for line in log.splitlines():
        measure = MEASURE_ERROR.match(line)
        if measure and measure.group(1).lower() in failed:
            continue
        if ERROR.search(line):
            raise SimulationError(f"ngspice: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not a number: {line.strip()}")
        if name in figures and figures[name] != value:
            raise SimulationError(f"{name} printed twice: {figures[name]} and {value}")
        figures[name] = value
    return figures


def run_deck(text, folder, name, may_fail=(), expect=()):
    """Run one deck with ngspice in batch mode in folder, and return its printed figures.

    text is the deck without its title line. A missing figure of expect, a failed measure
    not in may_fail, an error line or a non-zero exit raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{text.rstrip()}\n.end\n")
    log = folder / f"{name}.log"

    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"ngspice could not start: {error}") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode} on {deck}, see {log}")

    figures = parse(output, may_fail)
    missing = [figure for figure in expect if figure not in figures]
    if missing:
        raise SimulationError(f"{deck} printed no {', '.join(missing)}, see {log}")
    return figures
