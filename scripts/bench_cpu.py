#!/usr/bin/env python3
"""Print the CPU time that ngspice reports for every bench run under a signoff output folder."""

import argparse
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def analysis_seconds(log):
    found = ANALYSIS.findall(log.read_text(errors="replace"))
    if not found:
        return None
    return float(found[-1])


def table(folder):
    rows = []
    for log in sorted(folder.glob("**/run.log")):
        run = log.parent.relative_to(folder)
        rows.append((str(run), analysis_seconds(log)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    if not args.folder.is_dir():
        print(f"bench_cpu: no folder {args.folder}", file=sys.stderr)
        return 1
    rows = table(args.folder)
    if not rows:
        print(f"bench_cpu: no bench run under {args.folder}", file=sys.stderr)
        return 1
    total = 0.0
    print("CPU time of each bench run, as ngspice reports its analysis (one thread a run):")
    for run, seconds in rows:
        if seconds is None:
            print(f"  {run:60s} not reported")
        else:
            total += seconds
            print(f"  {run:60s} {seconds / 60:7.2f} min")
    print(f"  {'total':60s} {total / 60:7.2f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
