#!/usr/bin/env python3
"""Block simulations of the read path, the access-time model built from them, and the same read
simulated on the extracted column, at one corner."""

import argparse
import json
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import bitcell_post  # noqa: E402
import liven_bank_model as model  # noqa: E402

DECKS = ROOT / "benches" / "model"
# margin sigmas come from this many seeded mismatch samples of the margins deck, run at the corner
MISMATCH_SAMPLES = 12
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
READ_COLUMNS = ("v-sweep", "i(vcell)", "i(vkeep)", "v(xread.qb)")
TRIP_COLUMNS = ("v-sweep", "v(so_trip)")
LOAD_COLUMNS = ("time", "v(bl_load)", "i(vloadi)")
# bitline load drive: falls from 1 to 3 ns and rises from 4 to 6 ns
LOAD_FALL = (1e-9, 3e-9)
LOAD_RISE = (4e-9, 6e-9)
LOAD_EDGE_S = 2e-9
# sense and output nets of the column's extraction, as parameters of the sense deck
SENSE_WIRES = {"so_wire": "so", "ql_wire": "xsense_ql", "qlb_wire": "qlb", "q_wire": "Q"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
FAILED_MEASURE = re.compile(r"\bmeasure\s+(\w+)\s")
ERROR_LINE = re.compile(r"^\s*(error\b|.*\bsimulation\(s\) aborted|.*timestep too small)", re.IGNORECASE)


class BenchError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def figures(text, names):
    """The figures that a deck echoed as 'name = value', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise BenchError(f"cannot read {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the deck's output")
    return found


def measured(values):
    """Measures start at -1 in the decks, so one that found no crossing is refused here."""
    for name, value in values.items():
        if not value > 0:
            raise BenchError(f"measure {name} failed ({value})")
    return values


def net_capacitance(netlist_text, net, subckt="column"):
    """Sum of the extracted capacitors on one net of one subcircuit, couplings counted whole."""
    total, count, inside = 0.0, 0, False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise BenchError(f"cannot read capacitor {line.strip()!r}")
            if net.lower() in (words[1].lower(), words[2].lower()):
                total += spice_number(words[3])
                count += 1
    if count == 0:
        raise BenchError(f"no capacitor on {net} in subcircuit {subckt}")
    return total


def read_table(path, columns):
    with open(path) as handle:
        names = tuple(handle.readline().split())
        if names != columns:
            raise BenchError(f"{path}: columns {names}, expected {columns}")
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 20:
        raise BenchError(f"{path}: {len(rows)} rows, too few")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: malformed rows")
    return data.T


def crossing(x, y, level):
    """x where y first crosses level."""
    above = y >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise BenchError(f"no crossing of {level}")
    i = changes[0]
    return x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def swept(path, columns, supply):
    data = read_table(path, columns)
    if not (abs(data[0][0]) < 1e-3 and abs(data[0][-1] - supply) < 1e-3) or np.any(np.diff(data[0]) <= 0):
        raise BenchError(f"{path}: the sweep does not run from 0 to {supply} V")
    return data


def sense_trip(path, supply):
    bitline, sense_out = swept(path, TRIP_COLUMNS, supply)
    if not (sense_out[0] > supply / 2 > sense_out[-1]):
        raise BenchError(f"{path}: the sense output does not fall through half supply")
    return crossing(bitline, sense_out, supply / 2)


def read_current(path, supply, trip):
    """The cell's read current less the keeper's, half-way between the supply and the trip."""
    bitline, cell, keeper, cell_qb = swept(path, READ_COLUMNS, supply)
    if np.any(cell_qb < supply / 2):
        raise BenchError(f"{path}: the read cell flipped during the sweep")
    middle = (supply + trip) / 2
    # ngspice counts a source's current into its positive node, so the cell's is positive and the
    # keeper's negative
    current = np.interp(middle, bitline, cell + keeper)
    if not current > 0:
        raise BenchError(f"{path}: no net read current at {middle:.3f} V")
    return float(current)


def bitline_load(path, supply, low):
    """Capacitance between low and the supply, from a falling and a rising ramp of equal slope.

    Currents that do not depend on the slope (the keeper) cancel in the difference.
    """
    time, voltage, current = read_table(path, LOAD_COLUMNS)
    grid = np.linspace(low, supply, 41)[1:-1]
    currents = []
    for start, stop in (LOAD_FALL, LOAD_RISE):
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 10:
            raise BenchError(f"{path}: too few points between {start} and {stop} s")
        order = np.argsort(voltage[window])
        v, i = voltage[window][order], current[window][order]
        if v[0] > grid[0] or v[-1] < grid[-1]:
            raise BenchError(f"{path}: the ramp does not span {low:.3f} to {supply} V")
        currents.append(np.interp(grid, v, i))
    slope = supply / LOAD_EDGE_S
    capacitance = float(np.mean(currents[1] - currents[0]) / (2 * slope))
    if not capacitance > 0:
        raise BenchError(f"{path}: capacitance {capacitance}")
    return capacitance


def mismatch_header(text, seed):
    switched, count = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("the header has no MC_MM_SWITCH=0 line")
    seeded, count = re.subn(r"^\.option seed=\S*\s*$", f".option seed={seed}", switched, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("the header has no seed line")
    return seeded


def operating_point(header_text):
    """Supply and temperature that the header sets."""
    supply = re.search(r"^\.param vdd=(\S+)\s*$", header_text, re.MULTILINE)
    temperature = re.search(r"^\.temp (\S+)\s*$", header_text, re.MULTILINE)
    if not supply or not temperature:
        raise BenchError("the header sets no vdd or no temperature")
    return spice_number(supply.group(1)), spice_number(temperature.group(1))


class Runner:
    def __init__(self, work, header, netlist, decks=DECKS):
        self.work = work
        self.header = header
        self.netlist = netlist
        self.decks = decks
        (work / ".spiceinit").write_text(SPICEINIT)

    def run(self, deck, name=None, header=None, may_fail=()):
        name = name or deck
        text = (self.decks / f"{deck}.sp").read_text()
        text = text.replace("@HEADER@", str(header or self.header)).replace("@NETLIST@", str(self.netlist))
        (self.work / f"{name}.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.work, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.work / f"{name}.log").write_text(log)
        if done.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {done.returncode}")
        for line in log.splitlines():
            if ERROR_LINE.match(line):
                failed = FAILED_MEASURE.search(line)
                if failed and failed.group(1) in may_fail:
                    continue
                raise BenchError(f"{name}: {line.strip()}")
        return log


def margins(runner, header_text):
    """Read SNM and write-1 margin in volts, nominal and over mismatch samples."""
    def one(name, header=None):
        log = runner.run("margins", name, header)
        write1 = figures(log, ["write1_margin_v"])["write1_margin_v"]
        butterfly = bitcell_post.read_butterfly(str(runner.work / "butterfly.txt"))
        return bitcell_post.static_noise_margin(*butterfly), write1

    nominal = one("margins")
    samples = []
    for seed in range(1, MISMATCH_SAMPLES + 1):
        header = runner.work / f"header_seed{seed}.spice"
        header.write_text(mismatch_header(header_text, seed))
        samples.append(one(f"margins_seed{seed}", header))
    return nominal, samples


def simulate(work, header, netlist):
    runner = Runner(work, header, netlist)
    supply, _ = operating_point(header.read_text())

    runner.run("sweep")
    trip = sense_trip(work / "trip_sweep.txt", supply)
    current = read_current(work / "read_sweep.txt", supply, trip)

    path = measured(figures(runner.run("path"), ["clock_gate_s", "timing_wlen_s", "wordline_s"]))
    devices = bitline_load(work / "bitline_load.txt", supply, trip)
    extracted = netlist.read_text()
    wire = net_capacitance(extracted, "bl")
    sense_wires = {name: net_capacitance(extracted, net) for name, net in SENSE_WIRES.items()}

    # the sense deck's bitline carries the capacitance of the model
    discharge = (wire + devices) * supply / current
    (work / "bitline.spice").write_text(
        f".param bitline_cap={wire + devices:.6g}\n"
        + "".join(f".param {name}={value:.6g}\n" for name, value in sense_wires.items())
        + f".csparam trip_c={trip:.6g}\n.csparam tstop_c={2 * discharge + 2e-9:.6g}\n")
    sense = measured(figures(runner.run("sense"), ["sense_s", "output_s"]))

    blocks = model.Blocks(clock_gate_s=path["clock_gate_s"], timing_s=path["timing_wlen_s"],
                          wordline_s=path["wordline_s"], bitline_wire_f=wire, bitline_devices_f=devices,
                          supply_v=supply, sense_trip_v=trip, read_current_a=current,
                          sense_s=sense["sense_s"], output_s=sense["output_s"])

    access = figures(runner.run("access"), ["access_s", "read_errors"])
    if access["read_errors"] != 0:
        raise BenchError("the extracted column read the far '0' wrongly")
    simulated = measured({"access_s": access["access_s"]})["access_s"]

    nominal, samples = margins(runner, header.read_text())
    return blocks, simulated, nominal, samples


def report(blocks, simulated, nominal, samples):
    access = model.access_time(blocks)
    capacitance = model.bitline_capacitance(blocks)
    lines = [
        ("clock_path_ns", model.clock_path(blocks) * 1e9),
        ("wordline_ns", blocks.wordline_s * 1e9),
        ("bitline_ns", model.bitline_development(blocks) * 1e9),
        ("sense_ns", blocks.sense_s * 1e9),
        ("output_ns", blocks.output_s * 1e9),
        ("bitline_wire_ff", blocks.bitline_wire_f * 1e15),
        ("bitline_cap_ff", capacitance * 1e15),
        ("sense_swing_mv", model.sense_swing(blocks) * 1e3),
        ("read_current_ua", blocks.read_current_a * 1e6),
        ("access_model_ns", access * 1e9),
        ("access_sim_ns", simulated * 1e9),
        ("access_error_pct", model.agreement_pct(access, simulated)),
    ]

    logs = []
    margin_figures = {}
    for index, name in enumerate(("read_snm", "write1_margin")):
        values = [sample[index] for sample in samples]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        logs.append(model.failure_log10(mean, sigma))
        margin_figures[name] = (nominal[index], mean, sigma)
        lines += [(f"{name}_mv", nominal[index] * 1e3), (f"{name}_mean_mv", mean * 1e3),
                  (f"{name}_sigma_mv", sigma * 1e3), (f"{name}_sigmas", mean / sigma)]
    cell = model.cell_failure_log10(logs)
    lines += [("bit_fail_cell_log10", cell), ("bit_fail_array_log10", model.array_failure_log10(cell))]
    return lines, margin_figures


def command_paths(description, argv=None):
    """The run folder, header and netlist of a command bench, from signoff's variables or the options."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    if not (args.work and args.header and args.netlist):
        parser.error("needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST, or --work, --header and --netlist")
    return Path(args.work).resolve(), Path(args.header).resolve(), Path(args.netlist).resolve()


def main(argv=None):
    work, header, netlist = command_paths(__doc__, argv)
    try:
        blocks, simulated, nominal, samples = simulate(work, header, netlist)
        lines, margin_figures = report(blocks, simulated, nominal, samples)
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    _, temperature = operating_point(header.read_text())
    record = {"temp_c": temperature, "blocks": blocks.__dict__, "access_sim_s": simulated,
              "margins_v": {name: dict(zip(("nominal", "mean", "sigma"), values))
                            for name, values in margin_figures.items()},
              "samples": MISMATCH_SAMPLES}
    (work / "model_blocks.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
