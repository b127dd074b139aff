#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
RUN_PATH = Path("ihp-sg13g2") / "gain_search" / "base"
CORNERS = ("slow", "fast")
DELAYS = ("max", "min")  # setup and recovery, hold and removal
RULE = re.compile(r"^(=+|-+)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
LOGGED_DRC = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
LOGGED_ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
DRC_ENTRY = re.compile(r"^violation type: \S")
DRC_DETAIL = re.compile(r"^(srcs:|bbox = \()")


class ReportError(ValueError):
    pass


# DETAILED-ROUTING DRC
def drc_violations(text):
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or DRC_DETAIL.match(line):
            continue
        if not DRC_ENTRY.match(line):
            raise ReportError(f"DRC report line {number} is not understood: {line!r}")
        count += 1
    return count


# ROUTING LOG
def route_log_counts(text):
    """DRC count after the last detailed-routing pass, and antenna nets at the final check."""
    lines = text.splitlines()
    drc = [int(match.group(1)) for match in map(LOGGED_DRC.match, lines) if match]
    antenna = [int(match.group(1)) for match in map(LOGGED_ANTENNA.match, lines) if match]
    if not drc:
        raise ReportError("the routing log has no DRC count")
    if not antenna:
        raise ReportError("the routing log has no antenna check")
    return drc[-1], antenna[-1]


# SLACK AT EACH CORNER
def report_sections(text):
    """Sections of an ORFS-style report, keyed by the title between the rules."""
    lines = text.splitlines()
    sections = {}
    title = None
    number = 0
    while number < len(lines):
        line = lines[number].strip()
        if set(line) == {"="} and number + 2 < len(lines) and set(lines[number + 2].strip()) == {"-"}:
            title = lines[number + 1].strip()
            if title in sections:
                raise ReportError(f"report section {title!r} appears twice")
            sections[title] = []
            number += 3
            continue
        if line:
            if title is None:
                raise ReportError(f"report line {number + 1} is outside any section: {line!r}")
            sections[title].append((number + 1, line))
        number += 1
    return sections


def worst_group_slack(rows, title):
    """Least slack of a report_checks -format slack_only table."""
    slacks = []
    header = False
    for number, line in rows:
        if not header:
            if line.split() != ["Group", "Slack"]:
                raise ReportError(f"section {title!r} line {number} is not the table header: {line!r}")
            header = True
            continue
        if RULE.match(line):
            continue
        match = GROUP_ROW.match(line)
        if not match:
            raise ReportError(f"section {title!r} line {number} is not a group's slack: {line!r}")
        slacks.append(float(match.group(2)))
    if not slacks:
        raise ReportError(f"section {title!r} holds no slack")
    return min(slacks)


def corner_slacks(text):
    sections = report_sections(text)
    worst = {}
    for corner in CORNERS:
        slacks = []
        for delay in DELAYS:
            title = f"finish report_checks -scenes {corner} -path_delay {delay}"
            if title not in sections:
                raise ReportError(f"the slack report has no section {title!r}")
            slacks.append(worst_group_slack(sections[title], title))
        worst[corner] = min(slacks)
    return worst


def read_figures(work):
    reports = work / "reports" / RUN_PATH
    paths = {
        "drc": reports / "5_route_drc.rpt",
        "antenna": reports / "drt_antennas.log",
        "slack": reports / "6_corner_slack.rpt",
        "route": work / "logs" / RUN_PATH / "5_2_route.log",
    }
    for path in paths.values():
        if not path.is_file():
            raise ReportError(f"missing report {path}")
    drc = drc_violations(paths["drc"].read_text())
    logged_drc, antenna = route_log_counts(paths["route"].read_text())
    if drc != logged_drc:
        raise ReportError(f"the DRC report lists {drc} violations and the routing log {logged_drc}")
    slacks = corner_slacks(paths["slack"].read_text())
    return {"violations": drc + antenna, "slack_slow_ns": slacks["slow"], "slack_fast_ns": slacks["fast"]}


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("calflow: SIGNOFF_DIR must name the run folder")
    run = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = run / "orfs"

    # FLOW
    # A fresh folder every time, so no figure can come from an older run's reports.
    shutil.rmtree(work, ignore_errors=True)
    log = run / "flow.log"
    with log.open("w") as out:
        status = subprocess.run([str(FLOW_SCRIPT), str(work)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        sys.exit("\n".join(tail + [f"calflow: the flow failed with status {status}, see {log}"]))

    # FIGURES
    try:
        figures = read_figures(work)
    except ReportError as error:
        sys.exit(f"calflow: {error}")
    print(f"violations = {figures['violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")


if __name__ == "__main__":
    main()
