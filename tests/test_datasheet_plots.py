import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "liven_bank.limits.toml"

spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
datasheet_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_plots)
bitcell_post = datasheet_plots.bitcell_post

VDD = 1.8
CORNERS = ["tt", "ss_hot", "ff_hot", "sf_cold", "fs_cold"]
BUTTERFLY_HEADER = " v-sweep        v(xsq.q)       v(xsq.qb)      v(xsqb.qb)     v(xsqb.q)"
PLOTS = ["read_butterfly.png", "write1_margin.png", "read_access.png", "active_power.png", "sleep_current.png"]

# four samples: mean 810, sigma 21.602 with n - 1, 18.708 with n
WRITE1 = [800.0, 810.0, 790.0, 840.0]
# flops figures per corner, none equal
RUNNING = {"tt": 175.17036160, "ss_hot": 153.1, "ff_hot": 222.1, "sf_cold": 152.4, "fs_cold": 149.7}
STOPPED = {"tt": 2.2122368e-03, "ss_hot": 6.09e-03, "ff_hot": 0.599, "sf_cold": 6.11e-04, "fs_cold": 6.08e-04}


def limits():
    return datasheet_plots.read_limits(LIMITS)


def write_butterfly(path, qb_trip, q_trip, points=811):
    sweep = np.linspace(0, VDD, points)
    qb_out = np.where(sweep < qb_trip, VDD, 0.0)
    q_out = np.where(sweep < q_trip, VDD, 0.0)
    with open(path, "w") as handle:
        handle.write(BUTTERFLY_HEADER + "\n")
        for row in zip(sweep, sweep, qb_out, sweep, q_out):
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def write_sample(folder, margin, qb_trip):
    folder.mkdir(parents=True)
    log = (CASES / "datasheet_bitcell_sample.log").read_text()
    write_butterfly(folder / "butterfly.txt", qb_trip, 0.9)
    curve_qb, curve_q = bitcell_post.read_butterfly(folder / "butterfly.txt")
    snm = 1000 * bitcell_post.static_noise_margin(curve_qb, curve_q)
    (folder / "command.log").write_text(log.replace("809.463", f"{margin}") + f"read_snm_mv = {snm:.2f}\n")


def make_run(root, values="datasheet_values.csv", trips=(0.7, 0.8, 0.75, 0.85), flops=True):
    """A small run tree in the layout of signoff's output folder."""
    macro = root / "liven_bank"
    (macro / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, macro / "spec" / "values.csv")
    for index, (margin, trip) in enumerate(zip(WRITE1, trips), start=1):
        write_sample(macro / "spec" / "bitcell" / f"tt_temp_-40_vdd_1.62_sample_{index}", margin, trip)
    (macro / "spec" / "power" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_power.log", macro / "spec" / "power" / "tt" / "run.log")
    if flops:
        for corner in CORNERS:
            folder = macro / "spec" / "flops" / corner
            folder.mkdir(parents=True)
            if corner == "tt":
                shutil.copy(CASES / "datasheet_flops.log", folder / "run.log")
            else:
                (folder / "run.log").write_text(f"flops_running_ua = {RUNNING[corner]}\n"
                                                f"flops_stopped_ua = {STOPPED[corner]}\n")
    column = root / "column"
    (column / "spec").mkdir(parents=True)
    (column / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                "column_read_margin,ss_hot sample 1,3.385429,ns,schematic\n")
    return [str(macro), str(column)]


def run_script(folders, out):
    return subprocess.run([sys.executable, str(SCRIPT), *folders, "--out", str(out), "--limits", str(LIMITS)],
                          capture_output=True, text=True, cwd=ROOT)


# values.csv and logs
def test_values_read():
    entries = datasheet_plots.read_values(CASES / "datasheet_values.csv")
    assert entries[1]["row"] == "read_access" and entries[1]["where"] == "ss_hot"
    assert entries[1]["value"] == pytest.approx(5.890419)


@pytest.mark.parametrize("case, message", [("datasheet_values_garbled.csv", "not a number"),
                                           ("datasheet_values_no_netlist.csv", "columns")])
def test_garbled_values_fail(case, message):
    with pytest.raises(datasheet_plots.DataError, match=message):
        datasheet_plots.read_values(CASES / case)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet_plots.DataError, match="values.csv"):
        datasheet_plots.read_values(tmp_path / "values.csv")


def test_figures_skip_measure_lines():
    figures = datasheet_plots.read_figures(CASES / "datasheet_power.log")
    assert figures["power_uw"] == pytest.approx(363.22428048)
    assert figures["power_input_latch_uw"] == pytest.approx(63.662994464)
    assert "supply_current" not in figures
    assert "current_xsequencer_vdd" not in figures


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("power_uw = 363.2\npower_uw = 181.6\n")
    with pytest.raises(datasheet_plots.DataError, match="twice"):
        datasheet_plots.read_figures(log)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("flops_running_ua = nan\n")
    figures = datasheet_plots.read_figures(log)
    with pytest.raises(datasheet_plots.DataError, match="finite"):
        datasheet_plots.figure(figures, "flops_running_ua", log)
    with pytest.raises(datasheet_plots.DataError, match="no figure"):
        datasheet_plots.figure(figures, "flops_stopped_ua", log)


# read access
@pytest.mark.parametrize("case, slowest, value", [("datasheet_values.csv", "ss_hot", 5.890419),
                                                  ("datasheet_values_reversed.csv", "fs_cold", 5.890419)])
def test_slowest_corner(tmp_path, case, slowest, value):
    run = datasheet_plots.Run(make_run(tmp_path, values=case))
    access = datasheet_plots.per_corner(run, limits(), "read_access")
    assert list(access) == CORNERS
    assert datasheet_plots.worst(access) == slowest
    assert access[slowest] == pytest.approx(value)
    assert access["sf_cold"] == pytest.approx(4.801986)


def test_missing_corner_fails(tmp_path):
    folders = make_run(tmp_path)
    values = Path(folders[0]) / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("read_access,ff_hot")))
    run = datasheet_plots.Run(folders)
    with pytest.raises(datasheet_plots.DataError, match="read_access at ff_hot"):
        datasheet_plots.per_corner(run, limits(), "read_access")


def test_lowest_pick_both_orders():
    assert datasheet_plots.worst({"a": 2.0, "b": 1.0, "c": 3.0}, highest=False) == "b"
    assert datasheet_plots.worst({"a": 1.0, "b": 2.0, "c": 3.0}, highest=False) == "a"
    assert datasheet_plots.worst({"a": 3.0, "b": 2.0, "c": 1.0}, highest=False) == "c"


# write-1 margin
def test_write1_statistics(tmp_path):
    run = datasheet_plots.Run(make_run(tmp_path))
    data = datasheet_plots.write1_margins(run, limits())
    assert sorted(data["margins"]) == sorted(WRITE1)
    assert data["mean"] == pytest.approx(810.0)
    assert data["sigma"] == pytest.approx(21.602469, rel=1e-6)
    assert data["four_sigma"] == pytest.approx(723.590124, rel=1e-6)
    assert data["conditions"] == "tt, 1.62 V, -40 C"


# a sigma over n rather than n - 1 (18.708) must not pass as the run's own
def test_write1_disagreeing_sigma_fails(tmp_path):
    folders = make_run(tmp_path)
    values = Path(folders[0]) / "spec" / "values.csv"
    values.write_text(values.read_text().replace("21.602468994692867", "18.708286933869708"))
    with pytest.raises(datasheet_plots.DataError, match="write1_margin_sigma"):
        datasheet_plots.write1_margins(datasheet_plots.Run(folders), limits())


def test_write1_missing_sample_fails(tmp_path):
    folders = make_run(tmp_path)
    shutil.rmtree(Path(folders[0]) / "spec" / "bitcell" / "tt_temp_-40_vdd_1.62_sample_3")
    with pytest.raises(datasheet_plots.DataError, match="3 sample folders"):
        datasheet_plots.write1_margins(datasheet_plots.Run(folders), limits())


def test_write1_missing_figure_fails(tmp_path):
    folders = make_run(tmp_path)
    log = Path(folders[0]) / "spec" / "bitcell" / "tt_temp_-40_vdd_1.62_sample_2" / "command.log"
    log.write_text(log.read_text().replace("write1_margin_mv = 810.0", ""))
    with pytest.raises(datasheet_plots.DataError, match="write1_margin_mv"):
        datasheet_plots.write1_margins(datasheet_plots.Run(folders), limits())


# butterfly
# QB steps at 0.7 V and Q at 0.9 V on 1.8 V: the lobe with Q low is 0.7 V wide and 0.9 V high, the
# lobe with Q high 1.1 V wide and 0.9 V high
def test_squares_sit_in_their_lobes(tmp_path):
    write_butterfly(tmp_path / "butterfly.txt", 0.7, 0.9)
    curve_qb, curve_q = bitcell_post.read_butterfly(tmp_path / "butterfly.txt")
    squares = datasheet_plots.snm_squares(curve_qb, curve_q)
    sides = sorted(square[2] for square in squares)
    assert sides == pytest.approx(sorted(bitcell_post.lobe_sides(curve_qb, curve_q)), abs=1e-9)
    assert sides == pytest.approx([0.7, 0.9], abs=3e-3)
    q_low = next(square for square in squares if square[2] < 0.8)
    q_high = next(square for square in squares if square[2] > 0.8)
    assert q_low[0] == pytest.approx(0.0, abs=3e-3)
    assert 0.9 - 3e-3 <= q_low[1] <= VDD - 0.7 + 3e-3
    assert q_high[1] == pytest.approx(0.0, abs=3e-3)
    assert 0.7 - 3e-3 <= q_high[0] <= VDD - 0.9 + 3e-3


# a read upset holds Q above 1.0 V, past the QB trip at 0.8 V, so the lobe with Q low is closed
def test_closed_lobe_has_no_square():
    sweep = np.linspace(0, VDD, 1801)
    curve_qb = (sweep, np.where(sweep < 0.8, VDD, 0.0))
    curve_q = (np.clip(VDD - 0.8 * (sweep - 0.5) / 1.3, 1.0, VDD), sweep)
    sides = [square[2] for square in datasheet_plots.snm_squares(curve_qb, curve_q)]
    assert min(sides) <= 0
    assert min(sides) == pytest.approx(bitcell_post.static_noise_margin(curve_qb, curve_q), abs=1e-9)


@pytest.mark.parametrize("trips, sample", [((0.7, 0.8, 0.75, 0.85), 1), ((0.85, 0.8, 0.75, 0.7), 4)])
def test_lowest_butterfly_both_orders(tmp_path, trips, sample):
    run = datasheet_plots.Run(make_run(tmp_path, trips=trips))
    data = datasheet_plots.worst_butterfly(run, limits())
    assert data["sample"] == sample
    assert data["snm_mv"] == pytest.approx(700, abs=3)
    assert data["samples"] == 4


def test_butterfly_disagreeing_with_its_log_fails(tmp_path):
    folders = make_run(tmp_path)
    folder = Path(folders[0]) / "spec" / "bitcell" / "tt_temp_-40_vdd_1.62_sample_1"
    write_butterfly(folder / "butterfly.txt", 0.6, 0.9)
    with pytest.raises(datasheet_plots.DataError, match="command.log"):
        datasheet_plots.worst_butterfly(datasheet_plots.Run(folders), limits())


def test_garbled_butterfly_fails(tmp_path):
    folders = make_run(tmp_path)
    folder = Path(folders[0]) / "spec" / "bitcell" / "tt_temp_-40_vdd_1.62_sample_1"
    shutil.copy(CASES / "butterfly_garbled.txt", folder / "butterfly.txt")
    with pytest.raises(ValueError):
        datasheet_plots.worst_butterfly(datasheet_plots.Run(folders), limits())


# power
def test_power_breakdown(tmp_path):
    data = datasheet_plots.power_breakdown(datasheet_plots.Run(make_run(tmp_path)))
    assert data["total"] == pytest.approx(363.22428048)
    assert data["parts"] == pytest.approx({"sequencer": 8.1128305808, "timing": 98.91314477,
                                           "input latch": 63.662994464, "column": 116.62279339,
                                           "power switch and row decoder": 75.91251727})


def test_power_missing_block_fails(tmp_path):
    folders = make_run(tmp_path)
    shutil.copy(CASES / "datasheet_power_missing_block.log", Path(folders[0]) / "spec" / "power" / "tt" / "run.log")
    with pytest.raises(datasheet_plots.DataError, match="add up"):
        datasheet_plots.power_breakdown(datasheet_plots.Run(folders))


# flops
def test_flops_currents(tmp_path):
    currents = datasheet_plots.flops_currents(datasheet_plots.Run(make_run(tmp_path)), limits())
    assert currents["running"] == pytest.approx(RUNNING)
    assert currents["stopped"] == pytest.approx(STOPPED)


def test_flops_missing_corner_fails(tmp_path):
    folders = make_run(tmp_path)
    shutil.rmtree(Path(folders[0]) / "spec" / "flops" / "sf_cold")
    with pytest.raises(datasheet_plots.DataError, match="sf_cold"):
        datasheet_plots.flops_currents(datasheet_plots.Run(folders), limits())


def test_bench_in_two_folders_fails(tmp_path):
    folders = make_run(tmp_path)
    (Path(folders[1]) / "spec" / "power").mkdir()
    with pytest.raises(datasheet_plots.DataError, match="power"):
        datasheet_plots.power_breakdown(datasheet_plots.Run(folders))


# whole script
def test_script_makes_every_plot(tmp_path):
    result = run_script(make_run(tmp_path / "run"), tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        image = matplotlib.image.imread(tmp_path / "plots" / name)
        assert image.shape[:2] == (400, 640)


def test_script_fails_without_flops(tmp_path):
    out = tmp_path / "plots"
    out.mkdir()
    (out / "sleep_current.png").write_bytes(b"stale")
    result = run_script(make_run(tmp_path / "run", flops=False), out)
    assert result.returncode != 0
    assert "sleep_current.png" in result.stderr and "flops" in result.stderr
    assert not (out / "sleep_current.png").exists()
    for name in PLOTS[:4]:
        assert (out / name).exists()


def test_script_fails_on_garbled_values(tmp_path):
    result = run_script(make_run(tmp_path / "run", values="datasheet_values_garbled.csv"), tmp_path / "plots")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_script_fails_on_missing_folder(tmp_path):
    result = run_script([str(tmp_path / "nothing")], tmp_path / "plots")
    assert result.returncode != 0
    assert "no such folder" in result.stderr


def test_limits_come_from_the_specification():
    spec_limits = limits()
    assert datasheet_plots.spec_row(spec_limits, "read_access")["max"] == 8
    assert datasheet_plots.goal(spec_limits, "write1_margin_4sigma_mv")["min"] == 100
    assert datasheet_plots.spec_row(spec_limits, "sleep_current")["max"] == 30
    assert datasheet_plots.spec_row(spec_limits, "active_power")["max"] == 300


def test_script_fails_without_the_stopped_clock_current(tmp_path):
    folders = make_run(tmp_path / "run")
    values = Path(folders[0]) / "spec" / "values.csv"
    kept = [line for line in values.read_text().splitlines() if not line.startswith("sleep_current_stopped,")]
    values.write_text("\n".join(kept) + "\n")
    result = run_script(folders, tmp_path / "plots")
    assert result.returncode != 0
    assert "sleep_current.png" in result.stderr and "sleep_current_stopped" in result.stderr
