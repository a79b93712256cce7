#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "tb_sequencer.sv", ROOT / "rtl" / "sequencer.sv"]
CYCLES = 20000
SEED = 20260325

FIGURE = re.compile(r"^sequencer_sim (\w+) = (\d+)\s*$")
FIGURES = ("edges", "failures", "unknown_outputs")
END_MARKER = "sequencer_sim end"


class SimulationError(Exception):
    pass


def parse(text, cycles=CYCLES):
    lines = text.splitlines()
    if END_MARKER not in (line.strip() for line in lines):
        raise SimulationError("simulation did not reach its end marker")

    values = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in values:
                raise SimulationError(f"{match.group(1)} printed twice")
            values[match.group(1)] = int(match.group(2))
        elif line.startswith("sequencer_sim ") and " = " in line and line.split()[1] in FIGURES:
            raise SimulationError(f"cannot read {line.strip()!r}")

    for name in FIGURES:
        if name not in values:
            raise SimulationError(f"no {name} in the simulation output")
    if values["edges"] != cycles:
        raise SimulationError(f"simulation ran {values['edges']} edges, not {cycles}")
    return {"failures": values["failures"], "unknown_outputs": values["unknown_outputs"]}


def run(work):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        raise SimulationError("iverilog or vvp not found")

    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "tb_sequencer.vvp"
    compile_command = [
        iverilog, "-g2012", "-o", str(image),
        f"-Ptb_sequencer.CYCLES={CYCLES}", f"-Ptb_sequencer.SEED={SEED}",
        *map(str, SOURCES),
    ]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        sys.stderr.write(compiled.stderr)
        raise SimulationError("compile failed")

    simulated = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "sim.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise SimulationError(f"vvp exited with {simulated.returncode}")
    return simulated.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus bench of the power-mode sequencer")
    parser.add_argument("--log", help="parse this simulation log instead of running")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR or build/sequencer_sim)")
    args = parser.parse_args(argv)

    try:
        if args.log:
            path = Path(args.log)
            if not path.is_file():
                raise SimulationError(f"log not found: {path}")
            text = path.read_text(errors="replace")
        else:
            work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer_sim")
            text = run(work)
        figures = parse(text)
    except SimulationError as error:
        print(f"sequencer_sim: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
