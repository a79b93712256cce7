#!/usr/bin/env python3
"""Datasheet curves from the output folders of one signoff run."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitcell_post  # noqa: E402

DEFAULT_FOLDERS = ["build/signoff/liven_bank", "build/signoff/column"]
DEFAULT_LIMITS = "signoff/liven_bank.limits.toml"
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)_sample_(?P<sample>\d+)$")
SIZE = (6.4, 4.0)
DPI = 100


class DataError(Exception):
    pass


# run folders
class Run:
    def __init__(self, folders):
        self.folders = list(folders)
        self.values = []
        for folder in self.folders:
            if not os.path.isdir(folder):
                raise DataError(f"{folder}: no such folder")
            self.values += read_values(os.path.join(folder, "spec", "values.csv"))
        seen = set()
        for entry in self.values:
            key = (entry["row"], entry["where"])
            if key in seen:
                raise DataError(f"row {key[0]} at {key[1]} appears twice")
            seen.add(key)

    def bench(self, name):
        found = [os.path.join(folder, "spec", name) for folder in self.folders
                 if os.path.isdir(os.path.join(folder, "spec", name))]
        if not found:
            raise DataError(f"no run folder of bench {name} in {', '.join(self.folders)}")
        if len(found) > 1:
            raise DataError(f"bench {name} has run folders in {' and '.join(found)}")
        return found[0]

    def row(self, name, where):
        for entry in self.values:
            if entry["row"] == name and entry["where"] == where:
                return entry["value"]
        raise DataError(f"values.csv has no row {name} at {where}")

    def rows(self, name):
        return [entry for entry in self.values if entry["row"] == name]


def read_values(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or tuple(reader.fieldnames) != VALUE_COLUMNS:
                raise DataError(f"{path}: columns {reader.fieldnames}, expected {', '.join(VALUE_COLUMNS)}")
            entries = []
            for line, entry in enumerate(reader, start=2):
                if None in entry or any(entry[column] is None for column in VALUE_COLUMNS):
                    raise DataError(f"{path}:{line}: wrong number of fields")
                entry["value"] = parse_number(entry["value"], f"{path}:{line}")
                entries.append(entry)
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    return entries


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: {text!r} is not a finite number")
    return value


def read_figures(path):
    """Figures printed as "name = number" in a run's log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            continue
        if name in figures and figures[name] != value:
            raise DataError(f"{path}: {name} is printed twice with different values")
        figures[name] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DataError(f"{path}: no figure {name}")
    if not math.isfinite(figures[name]):
        raise DataError(f"{path}: {name} is not a finite number")
    return figures[name]


# limits and corners
def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: {error}") from None


def read_limits(path):
    limits = load_toml(path)
    if not limits.get("corner"):
        raise DataError(f"{path}: no [[corner]]")
    return limits


def spec_row(limits, name):
    for row in limits.get("spec", []):
        if row["name"] == name:
            return row
    raise DataError(f"limits have no row {name}")


def goal(limits, name):
    for entry in limits.get("goal", []):
        if entry["figure"] == name:
            return entry
    raise DataError(f"limits have no goal {name}")


def corner_label(corner):
    return f"{corner['name']}\n{corner['vdd']:g} V, {corner['temp']:g} C"


def per_corner(run, limits, row):
    values = {}
    for corner in limits["corner"]:
        values[corner["name"]] = run.row(row, corner["name"])
    return values


def worst(values, highest=True):
    """Name of the worst entry; the first listed wins a tie."""
    pick = max if highest else min
    target = pick(values.values())
    return next(name for name, value in values.items() if value == target)


# bitcell samples
def sample_folders(run, limits, row):
    """Sample run folders of the bitcell bench at the row's own conditions."""
    spec = spec_row(limits, row)
    corner = spec["corners"][0]
    at = spec.get("at", {})
    bench = run.bench("bitcell")
    found = {}
    for name in os.listdir(bench):
        match = SAMPLE_FOLDER.match(name)
        if not match or match["corner"] != corner:
            continue
        if "temp" in at and float(match["temp"]) != float(at["temp"]):
            continue
        if "vdd" in at and float(match["vdd"]) != float(at["vdd"]):
            continue
        found[int(match["sample"])] = os.path.join(bench, name)
    where = mean_where(run, row)
    count = int(re.search(r"mean of (\d+) samples", where)[1])
    if sorted(found) != list(range(1, count + 1)):
        raise DataError(f"{bench}: {len(found)} sample folders at {where.split(',')[0]}, expected samples 1 to {count}")
    conditions = f"{corner}, {at.get('vdd', '')} V, {at.get('temp', '')} C"
    return [found[index] for index in sorted(found)], conditions


def mean_where(run, row):
    entries = [entry for entry in run.rows(row) if re.search(r"mean of \d+ samples", entry["where"])]
    if len(entries) != 1:
        raise DataError(f"values.csv has {len(entries)} rows {row} over samples, expected 1")
    return entries[0]["where"]


def write1_margins(run, limits):
    folders, conditions = sample_folders(run, limits, "write1_margin_mean")
    margins = []
    for folder in folders:
        path = os.path.join(folder, "command.log")
        margins.append(figure(read_figures(path), "write1_margin_mv", path))
    margins = np.array(margins)
    mean = margins.mean()
    sigma = margins.std(ddof=1)
    where = mean_where(run, "write1_margin_mean")
    for row, value in (("write1_margin_mean", mean), ("write1_margin_sigma", sigma)):
        stored = run.row(row, where.replace("mean of", "sigma of") if row.endswith("sigma") else where)
        if not math.isclose(stored, value, rel_tol=1e-6, abs_tol=1e-9):
            raise DataError(f"{row}: the samples give {value:.6g}, values.csv holds {stored:.6g}")
    return {"margins": margins, "mean": mean, "sigma": sigma, "four_sigma": mean - 4 * sigma,
            "conditions": conditions}


def snm_squares(curve_qb, curve_q, points=4001):
    """The largest square in each lobe, as (Q corner, QB corner, side); a closed lobe has a side of 0 or less."""
    rotated = []
    for x, y in (curve_qb, curve_q):
        u = (x - y) / math.sqrt(2)
        v = (x + y) / math.sqrt(2)
        order = np.argsort(u)
        rotated.append((u[order], v[order]))
    low = max(rotated[0][0][0], rotated[1][0][0])
    high = min(rotated[0][0][-1], rotated[1][0][-1])
    grid = np.linspace(low, high, points)
    below = np.interp(grid, *rotated[0])
    above = np.interp(grid, *rotated[1])
    gap = above - below
    squares = []
    for index, sign in ((int(np.argmax(gap)), 1), (int(np.argmin(gap)), -1)):
        u = grid[index]
        first = ((u + below[index]) / math.sqrt(2), (below[index] - u) / math.sqrt(2))
        second = ((u + above[index]) / math.sqrt(2), (above[index] - u) / math.sqrt(2))
        corner = (min(first[0], second[0]), min(first[1], second[1]))
        squares.append((corner[0], corner[1], sign * gap[index] / math.sqrt(2)))
    return squares


def worst_butterfly(run, limits):
    folders, conditions = sample_folders(run, limits, "read_snm_mean")
    margins = {}
    for folder in folders:
        path = os.path.join(folder, "command.log")
        margins[folder] = figure(read_figures(path), "read_snm_mv", path)
    folder = worst(margins, highest=False)
    curve_qb, curve_q = bitcell_post.read_butterfly(os.path.join(folder, "butterfly.txt"))
    squares = snm_squares(curve_qb, curve_q)
    side = min(square[2] for square in squares)
    if abs(1000 * side - margins[folder]) > 0.011:
        raise DataError(f"{folder}: butterfly gives {1000 * side:.2f} mV, command.log {margins[folder]:.2f} mV")
    sample = int(SAMPLE_FOLDER.match(os.path.basename(folder))["sample"])
    return {"curve_qb": curve_qb, "curve_q": curve_q, "squares": squares, "snm_mv": margins[folder],
            "sample": sample, "samples": len(folders), "conditions": conditions}


# macro benches
def power_breakdown(run):
    path = os.path.join(run.bench("power"), "tt", "run.log")
    figures = read_figures(path)
    total = figure(figures, "power_uw", path)
    parts = {}
    for name, value in figures.items():
        match = re.fullmatch(r"power_(\w+)_uw", name)
        if match:
            parts[match[1].replace("_", " ")] = figure(figures, name, path)
    if not parts:
        raise DataError(f"{path}: no breakdown by block")
    if not math.isclose(sum(parts.values()), total, rel_tol=5e-3):
        raise DataError(f"{path}: the blocks add up to {sum(parts.values()):.1f} uW, power_uw is {total:.1f} uW")
    stored = run.row("active_power", "tt")
    if not math.isclose(stored, total, rel_tol=1e-6):
        raise DataError(f"{path}: power_uw {total:.6g} differs from active_power {stored:.6g} in values.csv")
    return {"total": total, "parts": parts}


def flops_currents(run, limits):
    bench = run.bench("flops")
    currents = {"running": {}, "stopped": {}}
    for corner in limits["corner"]:
        path = os.path.join(bench, corner["name"], "run.log")
        figures = read_figures(path)
        currents["running"][corner["name"]] = figure(figures, "flops_running_ua", path)
        currents["stopped"][corner["name"]] = figure(figures, "flops_stopped_ua", path)
    return currents


# plots
def new_figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    return fig, axes


def finish(fig, path, caption):
    fig.text(0.01, 0.01, caption, fontsize=7, ha="left", va="bottom", wrap=True)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_butterfly(data, path):
    fig, axes = new_figure()
    q_in, qb_out = data["curve_qb"]
    q_out, qb_in = data["curve_q"]
    axes.plot(q_in, qb_out, label="QB inverter")
    axes.plot(q_out, qb_in, label="Q inverter")
    smallest = min(square[2] for square in data["squares"])
    for x, y, side in data["squares"]:
        if side <= 0:
            continue
        chosen = side == smallest
        axes.add_patch(plt.Rectangle((x, y), side, side, fill=False, linestyle="-" if chosen else ":",
                                     linewidth=1.5 if chosen else 0.8, color="black"))
    axes.set_aspect("equal")
    axes.set_xlabel("V(Q) (V)")
    axes.set_ylabel("V(QB) (V)")
    axes.set_title(f"Read butterfly, SNM {data['snm_mv']:.1f} mV")
    axes.legend(loc="upper right", fontsize=8)
    finish(fig, path, f"Schematic bitcell, {data['conditions']}, word line and bitline at VDD. Lowest read SNM of "
                      f"{data['samples']} mismatch samples (sample {data['sample']}); the smaller square sets the SNM.")


def plot_write1(data, limit, path):
    fig, axes = new_figure()
    margins = data["margins"]
    axes.hist(margins, bins=15, color="tab:blue")
    axes.axvline(data["mean"], color="black", label=f"mean {data['mean']:.1f} mV")
    axes.axvline(data["four_sigma"], color="black", linestyle="--",
                 label=f"mean - 4 sigma {data['four_sigma']:.1f} mV")
    axes.axvline(limit, color="tab:red", label=f"limit {limit:g} mV")
    axes.set_xlim(0, 1.05 * margins.max())
    axes.set_xlabel("write-'1' margin, bitline below VDD (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Write-'1' margin, {len(margins)} mismatch samples")
    axes.legend(loc="upper left", fontsize=8)
    finish(fig, path, f"Schematic bitcell, {data['conditions']}. Sigma {data['sigma']:.1f} mV.")


def plot_access(values, limits, limit, path):
    fig, axes = new_figure()
    names = [corner["name"] for corner in limits["corner"]]
    slowest = worst(values)
    bars = axes.bar(range(len(names)), [values[name] for name in names],
                    color=["tab:orange" if name == slowest else "tab:blue" for name in names])
    axes.bar_label(bars, fmt="%.2f", fontsize=8)
    axes.axhline(limit, color="tab:red", label=f"limit {limit:g} ns")
    axes.set_xticks(range(len(names)), [corner_label(corner) for corner in limits["corner"]], fontsize=8)
    axes.set_ylim(0, 1.15 * max(limit, max(values.values())))
    axes.set_ylabel("read access, CLK to Q (ns)")
    axes.set_title("Read access against corner")
    axes.legend(loc="upper right", fontsize=8)
    finish(fig, path, f"Extracted column, other blocks schematic. Slowest bit; slowest corner {slowest}.")


def plot_power(data, limit, path):
    fig, axes = new_figure()
    parts = sorted(data["parts"].items(), key=lambda item: item[1])
    labels = [name for name, _ in parts] + ["total"]
    powers = [value for _, value in parts] + [data["total"]]
    bars = axes.barh(range(len(labels)), powers, color=["tab:blue"] * len(parts) + ["tab:orange"])
    axes.bar_label(bars, fmt="%.1f", fontsize=8, padding=2)
    axes.axvline(limit, color="tab:red", label=f"limit {limit:g} uW")
    axes.set_yticks(range(len(labels)), labels, fontsize=8)
    axes.set_xlim(0, 1.2 * max(limit, data["total"]))
    axes.set_xlabel("power (uW)")
    axes.set_title("Active power by block, tt, 1.8 V, 27 C")
    axes.legend(loc="lower right", fontsize=8)
    finish(fig, path, "Extracted column, other blocks schematic. Write and read alternating at 50 MHz "
                      "(checkerboard), supply current averaged over whole cycles.")


def plot_sleep(sleep, stopped, flops, limits, limit, path):
    fig, axes = new_figure()
    corners = sorted(limits["corner"], key=lambda corner: (corner["temp"], corner["name"]))
    names = [corner["name"] for corner in corners]
    positions = range(len(names))
    axes.plot(positions, [flops["running"][name] for name in names], "s", color="tab:gray",
              label="256 flops, CLK at 50 MHz")
    axes.plot(positions, [sleep[name] for name in names], "o", color="tab:blue",
              label="macro in power-down, CLK at 50 MHz")
    axes.plot(positions, [stopped[name] for name in names], "^", color="tab:purple",
              label="macro in power-down, CLK stopped")
    axes.plot(positions, [flops["stopped"][name] for name in names], "v", color="tab:green",
              label="256 flops, CLK stopped")
    axes.axhline(limit, color="tab:red", label=f"limit {limit:g} uA")
    axes.set_yscale("log")
    currents = [sleep[name] for name in names] + [stopped[name] for name in names]
    currents += [flops[case][name] for case in flops for name in names]
    axes.set_ylim(10 ** math.floor(math.log10(min(currents))), 10 ** (math.ceil(math.log10(max(currents))) + 2))
    axes.set_xticks(positions, [corner_label(corner) for corner in corners], fontsize=8)
    axes.set_xlim(-0.5, len(names) - 0.5)
    axes.set_xlabel("corner, by temperature")
    axes.set_ylabel("supply current (uA)")
    axes.set_title("Sleep current against 256 kit flops")
    axes.legend(loc="upper center", ncol=2, fontsize=7)
    finish(fig, path, "Macro: extracted column, other blocks schematic, data held. Flops: sky130_fd_sc_hd__dfxtp_1 "
                      "from the kit's cell netlist (no junction areas), one holding 0 and one holding 1, scaled by "
                      "128; running includes the charge of their CLK pins.")


def make_plots(run, limits, out):
    """Every plot, each tried on its own; returns the errors."""
    os.makedirs(out, exist_ok=True)
    plots = {
        "read_butterfly.png": lambda path: plot_butterfly(worst_butterfly(run, limits), path),
        "write1_margin.png": lambda path: plot_write1(write1_margins(run, limits),
                                                      goal(limits, "write1_margin_4sigma_mv")["min"], path),
        "read_access.png": lambda path: plot_access(per_corner(run, limits, "read_access"), limits,
                                                    spec_row(limits, "read_access")["max"], path),
        "active_power.png": lambda path: plot_power(power_breakdown(run), spec_row(limits, "active_power")["max"],
                                                    path),
        "sleep_current.png": lambda path: plot_sleep(per_corner(run, limits, "sleep_current"),
                                                     per_corner(run, limits, "sleep_current_stopped"),
                                                     flops_currents(run, limits), limits,
                                                     spec_row(limits, "sleep_current")["max"], path),
    }
    errors = []
    for name, draw in plots.items():
        path = os.path.join(out, name)
        if os.path.exists(path):
            os.remove(path)
        try:
            draw(path)
        except (DataError, ValueError, KeyError) as error:
            plt.close("all")
            errors.append(f"{name}: {error}")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", default=DEFAULT_FOLDERS)
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--limits", default=DEFAULT_LIMITS)
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        run = Run(args.folders)
    except DataError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    errors = make_plots(run, limits, args.out)
    for error in errors:
        print(f"datasheet_plots: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
