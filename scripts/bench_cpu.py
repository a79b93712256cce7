#!/usr/bin/env python3
"""Print the CPU time that ngspice reports for every bench run under signoff output folders."""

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
    """Every ngspice run under folder (a log beside its deck of the same name), with its analysis time or None."""
    rows = []
    for log in folder.glob("**/*.log"):
        if not log.with_suffix(".sp").exists():
            continue
        run = log.parent.relative_to(folder)
        if log.name != "run.log":
            run = run / log.stem
        rows.append((str(run), analysis_seconds(log)))
    return sorted(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", type=Path, nargs="+")
    args = parser.parse_args(argv)
    rows = []
    for folder in args.folders:
        if not folder.is_dir():
            print(f"bench_cpu: no folder {folder}", file=sys.stderr)
            return 1
        found = table(folder)
        if not found:
            print(f"bench_cpu: no bench run under {folder}", file=sys.stderr)
            return 1
        rows += [(f"{folder.name}/{run}", seconds) for run, seconds in found]
    total = 0.0
    missing = 0
    print("CPU time of each ngspice run, as ngspice reports its analysis (one thread a run):")
    for run, seconds in rows:
        if seconds is None:
            missing += 1
            print(f"  {run:60s} not reported")
        else:
            total += seconds
            print(f"  {run:60s} {seconds / 60:7.2f} min")
    print(f"  {'total':60s} {total / 60:7.2f} min")
    if missing:
        print(f"bench_cpu: {missing} runs did not report their time, so the total is short", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
