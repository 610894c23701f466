import argparse
import math
import re
import sys
from pathlib import Path


class FlowReportError(ValueError):
    pass


ROUTE_LOG = Path("logs/sky130hd/sequencer/base/5_2_route.log")
DRC_REPORT = Path("reports/sky130hd/sequencer/base/5_route_drc.rpt")
STA_REPORT = Path("sta.rpt")
CORNERS = ("slow", "fast")

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    return path.read_text(errors="replace").splitlines()


# DETAILED ROUTING

def route_violations(log_path):
    """Violations left by the last detailed routing run in the route log."""
    count = None
    complete = False
    for number, line in enumerate(_read(log_path), 1):
        if "DRT-0199" in line:
            match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
            if not match:
                raise FlowReportError(f"{log_path}:{number}: unparsed violation count: {line.strip()!r}")
            count = int(match.group(1))
            complete = False
        elif "DRT-0198" in line and count is not None:
            complete = True
    if count is None:
        raise FlowReportError(f"{log_path}: no violation count from detailed routing")
    if not complete:
        raise FlowReportError(f"{log_path}: detailed routing did not complete after its last iteration")
    return count


def drc_report_violations(report_path):
    """Number of markers in the detailed router's DRC report, which is empty when clean."""
    count = 0
    boxes = 0
    for number, line in enumerate(_read(report_path), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if count != boxes:
                raise FlowReportError(f"{report_path}:{number}: violation without a bbox line")
            count += 1
        elif line[0].isspace() and count:
            if line.strip().startswith("bbox"):
                if not re.search(r"\bon Layer \S+", line):
                    raise FlowReportError(f"{report_path}:{number}: unparsed bbox line: {line.strip()!r}")
                boxes += 1
        else:
            raise FlowReportError(f"{report_path}:{number}: unparsed line: {line.strip()!r}")
    if count != boxes:
        raise FlowReportError(f"{report_path}: last violation has no bbox line")
    return count


def drc_violations(log_path, report_path):
    from_log = route_violations(log_path)
    from_report = drc_report_violations(report_path)
    if from_log != from_report:
        raise FlowReportError(f"route log gives {from_log} violations, DRC report {from_report}")
    return from_log


# STATIC TIMING

def corner_slacks(report_path):
    """{corner: {"max": ns, "min": ns}}, the least of each where a value repeats."""
    slacks = {}
    corner = None
    for number, line in enumerate(_read(report_path), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "corner":
            if len(words) != 2:
                raise FlowReportError(f"{report_path}:{number}: unparsed corner line: {line.strip()!r}")
            corner = words[1]
            slacks.setdefault(corner, {})
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", " ".join(words))
        if not match or corner is None:
            raise FlowReportError(f"{report_path}:{number}: unparsed line: {line.strip()!r}")
        check, text = match.groups()
        if text.upper().lstrip("+-") == "INF":
            raise FlowReportError(f"{report_path}:{number}: no {check} path at corner {corner}")
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise FlowReportError(f"{report_path}:{number}: slack is not a number: {text!r}")
        value = float(text)
        slacks[corner][check] = min(value, slacks[corner].get(check, value))
    return slacks


def timing(report_path, corners=CORNERS):
    slacks = corner_slacks(report_path)
    figures = {}
    for corner in corners:
        if corner not in slacks:
            raise FlowReportError(f"{report_path}: no section for corner {corner}")
        for check, figure in (("max", "setup"), ("min", "hold")):
            if check not in slacks[corner]:
                raise FlowReportError(f"{report_path}: corner {corner} has no worst {check} slack")
            figures[f"{figure}_slack_{corner}_ns"] = slacks[corner][check]
    return figures


# SUMMARY

def summary(directory):
    directory = Path(directory)
    figures = {"drc_violations": drc_violations(directory / ROUTE_LOG, directory / DRC_REPORT)}
    figures.update(timing(directory / STA_REPORT))
    return figures


def format_summary(figures):
    lines = []
    for name, value in figures.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return "\n".join(lines)


def main(argv=None, out=None):
    parser = argparse.ArgumentParser(prog="python3 -m stedra.flow_report",
                                     description="DRC count and corner slacks of a sequencer flow run")
    parser.add_argument("directory", help="the folder that scripts/flow.sh wrote")
    args = parser.parse_args(argv)
    print(format_summary(summary(args.directory)), file=out or sys.stdout)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
