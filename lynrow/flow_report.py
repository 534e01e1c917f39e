"""Worst slack and violation count of the logic from the final reports of the OpenROAD flow."""

import argparse
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
STAGE = pathlib.Path("sky130hd/lynrow_logic/base")
NUMBER = r"-?\d+(?:\.\d+)?"
# figure: section of the finish report, and its line
FINISH_COUNTS = {
    "max_slew_violations": ("max_slew_violation_count", "max slew violation count"),
    "max_fanout_violations": ("max_fanout_violation_count", "max fanout violation count"),
    "max_cap_violations": ("max_cap_violation_count", "max cap violation count"),
}
SECTION = re.compile(r"^={20,}\n(.+)\n-{20,}\n", re.M)


class FlowReportError(RuntimeError):
    pass


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such file")
    return path.read_text(errors="replace")


def sections(path):
    """Body of every section of an ORFS metrics report, by title."""
    text = read_text(path)
    parts = SECTION.split(text)
    if len(parts) < 3:
        raise FlowReportError(f"{path}: no report sections")
    return {title.strip(): body for title, body in zip(parts[1::2], parts[2::2])}


def section(found, title, path):
    for name, body in found.items():
        if name.endswith(title):
            return body
    raise FlowReportError(f"{path}: no section '{title}'")


def path_slacks(body, path_type, path):
    """(corner, slack in ns) of every path in the body of a report_checks section."""
    blocks = re.split(r"^(?=Startpoint: )", body, flags=re.M)[1:]
    if not blocks:
        raise FlowReportError(f"{path}: no timing path under report_checks -path_delay {path_type}")
    slacks = []
    for block in blocks:
        start = block.splitlines()[0]
        kind = re.findall(r"^Path Type: (.*)$", block, re.M)
        if kind != [path_type]:
            raise FlowReportError(f"{path}: {start}: path type {kind}, expected {path_type}")
        corner = re.findall(r"^Corner: (.*)$", block, re.M)
        if len(corner) != 1 or corner[0].strip() not in CORNERS:
            raise FlowReportError(f"{path}: {start}: corner {corner}, expected one of {', '.join(CORNERS)}")
        lines = [line.strip() for line in block.splitlines() if "slack (" in line]
        if len(lines) != 1:
            raise FlowReportError(f"{path}: {start}: {len(lines)} slack lines")
        match = re.fullmatch(rf"({NUMBER})\s+slack \((MET|VIOLATED)\)", lines[0])
        if not match:
            raise FlowReportError(f"{path}: {start}: unreadable slack line {lines[0]!r}")
        slack = float(match.group(1)) + 0.0
        violated = match.group(2) == "VIOLATED"
        # A violated slack under 5 ps prints as -0.00, so it is taken as -0.005 to keep its sign.
        if violated and slack == 0:
            slack = -0.005
        if (slack < 0) != violated:
            raise FlowReportError(f"{path}: {start}: slack {slack} marked {match.group(2)}")
        slacks.append((corner[0].strip(), slack))
    return slacks


def count(body, label, path):
    found = re.findall(rf"^{label} (.*)$", body, re.M)
    if len(found) != 1 or not re.fullmatch(r"\d+", found[0].strip()):
        raise FlowReportError(f"{path}: unreadable '{label}' in {found}")
    return int(found[0])


def last_count(path, pattern, what):
    """The number in the last line of a log that mentions what; every such line must match pattern."""
    lines = [line.strip() for line in read_text(path).splitlines() if what in line]
    if not lines:
        raise FlowReportError(f"{path}: no line with '{what}'")
    values = []
    for line in lines:
        match = re.fullmatch(pattern, line)
        if not match:
            raise FlowReportError(f"{path}: unreadable line {line!r}")
        values.append(int(match.group(1)))
    return values[-1]


def check_derates(sdc_path):
    """The final report is timed with this SDC, so the derates must stand in it."""
    text = read_text(sdc_path)
    for edge, factor in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{edge} (\S+)\s*$", text, re.M)
        try:
            values = [float(value) for value in found]
        except ValueError as error:
            raise FlowReportError(f"{sdc_path}: unreadable {edge} derate {found}") from error
        if values != [factor]:
            raise FlowReportError(f"{sdc_path}: {edge} derate {values}, expected [{factor}]")


def figures(finish_report, route_log, final_sdc):
    check_derates(final_sdc)
    found = sections(finish_report)
    setup = path_slacks(section(found, "report_checks -path_delay max", finish_report), "max", finish_report)
    hold = path_slacks(section(found, "report_checks -path_delay min", finish_report), "min", finish_report)
    if "[INFO DRT-0198] Complete detail routing." not in read_text(route_log):
        raise FlowReportError(f"{route_log}: detailed routing did not complete")
    result = {
        "route_drc_violations": last_count(
            route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "Number of violations"),
        "antenna_nets": last_count(
            route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "net violations"),
    }
    for name, (title, label) in FINISH_COUNTS.items():
        result[name] = count(section(found, title, finish_report), label, finish_report)
    result["violations"] = sum(result.values())
    result["setup_slack_ns"] = min(slack for _, slack in setup)
    result["hold_slack_ns"] = min(slack for _, slack in hold)
    return result


def stage_files(work):
    work = pathlib.Path(work)
    return (work / "reports" / STAGE / "6_finish.rpt",
            work / "logs" / STAGE / "5_2_route.log",
            work / "results" / STAGE / "6_1_fill.sdc")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="WORK_HOME of the flow")
    args = parser.parse_args()
    try:
        result = figures(*stage_files(args.work))
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
