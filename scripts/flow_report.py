#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "sequencer.sh"
RUN_PATH = Path("sky130hd") / "sequencer" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SECTION_RULE = re.compile(r"^={10,}$")
TITLE_RULE = re.compile(r"^-{10,}$")
NUMBER = r"[-+]?\d+(?:\.\d+)?"
GROUP_ROW = re.compile(rf"^(\S+)\s+({NUMBER})$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class ReportError(Exception):
    pass


def sections(text):
    lines = [line.strip() for line in text.splitlines()]
    found = {}
    index = 0
    while index < len(lines):
        if not lines[index]:
            index += 1
            continue
        if not SECTION_RULE.match(lines[index]):
            raise ReportError(f"line {index + 1} is outside a section: {lines[index]!r}")
        if index + 2 >= len(lines) or not lines[index + 1] or not TITLE_RULE.match(lines[index + 2]):
            raise ReportError(f"section heading at line {index + 1} cannot be read")
        title = lines[index + 1]
        if title in found:
            raise ReportError(f"section {title!r} appears twice")
        index += 3
        body = []
        while index < len(lines) and not SECTION_RULE.match(lines[index]):
            if lines[index]:
                body.append(lines[index])
            index += 1
        found[title] = body
    return found


def worst_group_slack(title, body):
    if len(body) < 3 or body[0].split() != ["Group", "Slack"] or not TITLE_RULE.match(body[1]):
        raise ReportError(f"section {title!r} holds no slack table")
    slacks = []
    for row in body[2:]:
        match = GROUP_ROW.match(row)
        if not match:
            raise ReportError(f"section {title!r}: cannot read {row!r}")
        slacks.append(float(match.group(2)))
    return min(slacks)


def parse_timing(text):
    found = sections(text)
    figures = {}
    for check in CHECKS:
        slacks = []
        for corner in CORNERS:
            title = f"{check} {corner}"
            if title not in found:
                raise ReportError(f"no section {title!r} in the corner report")
            slacks.append(worst_group_slack(title, found[title]))
        figures[f"{check}_slack_ns"] = min(slacks)
    return figures


def parse_route(text):
    lines = [line.strip() for line in text.splitlines()]
    if ROUTE_DONE not in lines:
        raise ReportError("detailed routing did not complete")
    end = len(lines) - 1 - lines[::-1].index(ROUTE_DONE)

    counts = []
    for line in lines[:end]:
        if "Number of violations" in line:
            match = VIOLATIONS.match(line)
            if not match:
                raise ReportError(f"cannot read {line!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("no violation count before the end of detailed routing")
    return counts[-1]


def read(work):
    timing_path = work / "reports" / RUN_PATH / "6_corners.rpt"
    route_path = work / "logs" / RUN_PATH / "5_2_route.log"
    for path in (timing_path, route_path):
        if not path.is_file():
            raise ReportError(f"report not found: {path}")

    figures = {"route_violations": parse_route(route_path.read_text(errors="replace"))}
    figures.update(parse_timing(timing_path.read_text(errors="replace")))
    return figures


def run(work):
    work.mkdir(parents=True, exist_ok=True)
    finished = subprocess.run(["sh", str(FLOW_SCRIPT), str(work)])
    if finished.returncode != 0:
        raise ReportError(f"flow exited with {finished.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sequencer through the stock OpenROAD flow")
    parser.add_argument("--read", help="read this flow folder instead of running the flow")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR or build/flow)")
    args = parser.parse_args(argv)

    try:
        if args.read:
            work = Path(args.read).resolve()
        else:
            work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
            run(work)
        figures = read(work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
