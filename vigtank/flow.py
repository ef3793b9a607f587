import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "band_select" / "base"
CORNERS = ("slow", "fast")

FINAL_DEF = "6_final.def"
ROUTE_LOG = "5_2_route.log"
DRC_REPORT = "5_route_drc.rpt"
ANTENNA_REPORT = "drt_antennas.log"


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(text, pattern, source):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"{source} has no line matching {pattern!r}")
    return int(found[-1])


def drc_violations(reports, logs):
    """Markers in the detailed router's last DRC report, which must agree with its own count in the log."""
    report = read(Path(reports) / DRC_REPORT)
    markers = len(re.findall(r"^violation type:", report, re.M))
    stray = [line for line in report.splitlines()
             if line.strip() and not re.match(r"violation type:|\s+(srcs:|bbox = |comment:)", line)]
    if stray:
        raise FlowError(f"{DRC_REPORT}: unparsed line {stray[0].strip()!r}")
    counted = last_count(read(Path(logs) / ROUTE_LOG), r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", ROUTE_LOG)
    if counted != markers:
        raise FlowError(f"{DRC_REPORT} holds {markers} violations but {ROUTE_LOG} counts {counted}")
    return markers


def antenna_violations(reports, logs):
    """Nets that the last antenna check of the routed design found, the one that wrote the report."""
    read(Path(reports) / ANTENNA_REPORT)
    text = read(Path(logs) / ROUTE_LOG)
    nets = last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", ROUTE_LOG)
    pins = last_count(text, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", ROUTE_LOG)
    if (nets == 0) != (pins == 0):
        raise FlowError(f"{ROUTE_LOG}: {nets} net and {pins} pin antenna violations disagree")
    return nets


def die_area(results):
    """Area of the routed block's die, from the DIEAREA rectangle of its final DEF."""
    path = Path(results) / FINAL_DEF
    text = read(path)
    units = re.findall(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    boxes = re.findall(r"^DIEAREA((?: \( -?\d+ -?\d+ \))+) ;", text, re.M)
    if len(units) != 1 or len(boxes) != 1:
        raise FlowError(f"{path} needs one UNITS DISTANCE MICRONS line and one DIEAREA line")
    points = [tuple(map(int, pair)) for pair in re.findall(r"\( (-?\d+) (-?\d+) \)", boxes[0])]
    if len(points) != 2:
        raise FlowError(f"{path}: the die is no rectangle of two corners ({len(points)} points)")
    (x0, y0), (x1, y1) = points
    if x1 <= x0 or y1 <= y0:
        raise FlowError(f"{path}: the die's corners {points} enclose nothing")
    return (x1 - x0) * (y1 - y0) / int(units[0]) ** 2


def sections(text, path):
    parts = re.split(r"^## (\w+)$", text, flags=re.M)
    found = {name: body.strip("\n") for name, body in zip(parts[1::2], parts[2::2])}
    for name in ("parasitics", "constraints", "slack"):
        if name not in found:
            raise FlowError(f"{path} has no section '## {name}'")
    return parts[0], found


def corner_slacks(path, corner):
    """Worst setup and hold slack of one corner's OpenSTA report."""
    head, found = sections(read(path), path)
    if re.findall(r"^corner (\S+)$", head, re.M) != [corner]:
        raise FlowError(f"{path} is not the report of corner {corner}")
    if found["constraints"]:
        raise FlowError(f"{path}: the constraints leave paths untimed: {found['constraints'].splitlines()[0]}")

    slacks = {}
    lines = found["slack"].splitlines()
    for line in lines:
        if not re.match(r"worst slack (max|min) ", line):
            raise FlowError(f"{path}: unparsed line {line!r} in its slack")
    for kind in ("max", "min"):
        values = [line.split()[-1] for line in lines if line.startswith(f"worst slack {kind} ")]
        if len(values) != 1:
            raise FlowError(f"{path} has {len(values)} 'worst slack {kind}' lines, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"{path}: unparsed slack {values[0]!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"{path}: no constrained path for {kind} ({values[0]})")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def figures(reports, logs, results):
    slacks = [corner_slacks(Path(reports) / f"6_sta_{corner}.rpt", corner) for corner in CORNERS]
    return {
        "drc_violations": drc_violations(reports, logs),
        "antenna_violations": antenna_violations(reports, logs),
        "setup_slack_ns": min(setup for setup, _ in slacks),
        "hold_slack_ns": min(hold for _, hold in slacks),
        "die_area_um2": die_area(results),
    }


def report(found):
    for name in ("drc_violations", "antenna_violations"):
        print(f"{name} = {found[name]}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {found[name]:.4f}")
    print(f"die_area_um2 = {found['die_area_um2']:.1f}")


def run_flow():
    # The flow's own output stays in a log, since the bench reads every 'name = number' line on stdout
    WORK.parent.mkdir(parents=True, exist_ok=True)
    log = WORK.parent / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"flow/run.sh exited with {done.returncode}; the end of {log}:\n" + "\n".join(tail))


def main(arguments):
    try:
        if arguments != ["--reports-only"]:
            if arguments:
                sys.exit("usage: python3 -m vigtank.flow [--reports-only]")
            run_flow()
        report(figures(WORK / "reports" / STAGE, WORK / "logs" / STAGE, WORK / "results" / STAGE))
    except FlowError as error:
        sys.exit(f"flow: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
