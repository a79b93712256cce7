import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402

VDD = 1.8
PATH_NAMES = ["clock_gate_s", "timing_wlen_s", "wordline_s"]


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spice_numbers():
    assert model_bench.spice_number("10f") == pytest.approx(10e-15)
    assert model_bench.spice_number("2.5e-15") == pytest.approx(2.5e-15)
    assert model_bench.spice_number("3meg") == pytest.approx(3e6)
    assert model_bench.spice_number("3m") == pytest.approx(3e-3)
    assert model_bench.spice_number("1.5pF") == pytest.approx(1.5e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("tenf")


def test_reads_the_path_figures():
    found = model_bench.figures((CASES / "model_path.log").read_text(), PATH_NAMES)
    assert found == {"clock_gate_s": pytest.approx(1.09483e-10), "timing_wlen_s": pytest.approx(1.89643e-9),
                     "wordline_s": pytest.approx(2.06598e-10)}


def test_failed_measure_is_refused():
    found = model_bench.figures((CASES / "model_path_failed.log").read_text(), PATH_NAMES)
    with pytest.raises(model_bench.BenchError, match="timing_wlen_s"):
        model_bench.measured(found)


@pytest.mark.parametrize("case", ["model_path_garbled.log", "model_path_twice.log"])
def test_garbled_or_repeated_figure_fails(case):
    with pytest.raises(model_bench.BenchError, match="timing_wlen_s"):
        model_bench.figures((CASES / case).read_text(), PATH_NAMES)


def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError, match="wordline_s"):
        model_bench.figures("clock_gate_s = 1e-10\ntiming_wlen_s = 2e-9\n", PATH_NAMES)


def test_bitline_wire_of_the_column_only():
    text = (CASES / "model_column_caps.spice").read_text()
    # 10 fF to ground, 2.5 fF to PCH_B and 0.5 fF to SO, not the other subcircuit's 100 fF
    assert model_bench.net_capacitance(text, "bl") == pytest.approx(13e-15)
    assert model_bench.net_capacitance(text, "Q") == pytest.approx(1.5e-15)


def test_bitline_without_capacitor_fails():
    with pytest.raises(model_bench.BenchError, match="no capacitor"):
        model_bench.net_capacitance((CASES / "model_column_nocap.spice").read_text(), "bl")


def test_garbled_capacitor_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.net_capacitance((CASES / "model_column_garbled.spice").read_text(), "bl")


def test_crossing_both_ways():
    x = np.linspace(0, 1, 11)
    assert model_bench.crossing(x, x, 0.35) == pytest.approx(0.35)
    assert model_bench.crossing(x, 1 - x, 0.35) == pytest.approx(0.65)
    with pytest.raises(model_bench.BenchError):
        model_bench.crossing(x, x, 2)


def test_sense_trip(tmp_path):
    bitline = np.linspace(0, VDD, 361)
    # output falls linearly from VDD to 0 between 0.8 and 1.2 V of bitline, half supply at 1.0 V
    output = np.clip(VDD * (1.2 - bitline) / 0.4, 0, VDD)
    path = write_table(tmp_path / "trip.txt", model_bench.TRIP_COLUMNS, [bitline, output])
    assert model_bench.sense_trip(path, VDD) == pytest.approx(1.0, abs=1e-6)
    shifted = np.clip(VDD * (0.9 - bitline) / 0.4, 0, VDD)
    path = write_table(tmp_path / "trip.txt", model_bench.TRIP_COLUMNS, [bitline, shifted])
    assert model_bench.sense_trip(path, VDD) == pytest.approx(0.7, abs=1e-6)


def test_sense_output_that_rises_fails(tmp_path):
    bitline = np.linspace(0, VDD, 361)
    path = write_table(tmp_path / "trip.txt", model_bench.TRIP_COLUMNS, [bitline, bitline])
    with pytest.raises(model_bench.BenchError, match="does not fall"):
        model_bench.sense_trip(path, VDD)


def test_read_current_less_keeper(tmp_path):
    bitline = np.linspace(0, VDD, 361)
    # cell 20 uA per volt of bitline, keeper 1 uA out of its source
    cell = 20e-6 * bitline
    keeper = np.full_like(bitline, -1e-6)
    qb = np.full_like(bitline, VDD)
    path = write_table(tmp_path / "read.txt", model_bench.READ_COLUMNS, [bitline, cell, keeper, qb])
    # half-way between 1.8 V and a 1.0 V trip is 1.4 V: 28 uA less 1 uA
    assert model_bench.read_current(path, VDD, 1.0) == pytest.approx(27e-6, rel=1e-6)
    assert model_bench.read_current(path, VDD, 0.6) == pytest.approx(23e-6, rel=1e-6)


def test_flipped_read_cell_fails(tmp_path):
    bitline = np.linspace(0, VDD, 361)
    qb = np.where(bitline > 1.5, 0.1, VDD)
    path = write_table(tmp_path / "read.txt", model_bench.READ_COLUMNS,
                       [bitline, 20e-6 * bitline, np.zeros_like(bitline), qb])
    with pytest.raises(model_bench.BenchError, match="flipped"):
        model_bench.read_current(path, VDD, 1.0)


def test_short_sweep_fails(tmp_path):
    bitline = np.linspace(0, 1.2, 361)
    path = write_table(tmp_path / "trip.txt", model_bench.TRIP_COLUMNS, [bitline, VDD - bitline])
    with pytest.raises(model_bench.BenchError, match="does not run"):
        model_bench.sense_trip(path, VDD)


def load_drive(capacitance, leak):
    """The path deck's triangle into a capacitor with a constant leak."""
    time = np.linspace(0, 7e-9, 1401)
    voltage = np.interp(time, [0, 1e-9, 3e-9, 4e-9, 6e-9, 7e-9], [VDD, VDD, 0, 0, VDD, VDD])
    slope = np.gradient(voltage, time)
    return time, voltage, capacitance * slope + leak


def test_bitline_load_cancels_the_leak(tmp_path):
    path = write_table(tmp_path / "load.txt", model_bench.LOAD_COLUMNS, load_drive(35e-15, 3e-6))
    assert model_bench.bitline_load(path, VDD, 1.0) == pytest.approx(35e-15, rel=1e-3)
    path = write_table(tmp_path / "load.txt", model_bench.LOAD_COLUMNS, load_drive(70e-15, -3e-6))
    assert model_bench.bitline_load(path, VDD, 1.0) == pytest.approx(70e-15, rel=1e-3)


def test_bitline_load_with_the_wrong_sign_fails(tmp_path):
    path = write_table(tmp_path / "load.txt", model_bench.LOAD_COLUMNS, load_drive(-35e-15, 0))
    with pytest.raises(model_bench.BenchError, match="capacitance"):
        model_bench.bitline_load(path, VDD, 1.0)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "load.txt"
    path.write_text(" ".join(model_bench.LOAD_COLUMNS) + "\n" + "1e-9 1.8 oops\n" * 30)
    with pytest.raises(model_bench.BenchError):
        model_bench.bitline_load(path, VDD, 1.0)
    path.write_text("time v(bl) i(vloadi)\n" + "1e-9 1.8 0\n" * 30)
    with pytest.raises(model_bench.BenchError, match="columns"):
        model_bench.bitline_load(path, VDD, 1.0)


def test_mismatch_header():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    switched = model_bench.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1\n" in switched
    assert ".param MC_PR_SWITCH=0\n" in switched
    assert ".option seed=7\n" in switched
    with pytest.raises(model_bench.BenchError, match="MC_MM_SWITCH"):
        model_bench.mismatch_header(header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 7)
    with pytest.raises(model_bench.BenchError, match="seed"):
        model_bench.mismatch_header(header.replace(".option seed=1 \n", ""), 7)


def test_operating_point_of_the_header():
    header = "* ss\n.option seed=1 \n.temp -40\n.param vdd=1.62\n"
    assert model_bench.operating_point(header) == (pytest.approx(1.62), pytest.approx(-40))
    with pytest.raises(model_bench.BenchError):
        model_bench.operating_point("* ss\n.temp -40\n")


def test_report_figures():
    sys.path.insert(0, str(ROOT / "model"))
    import liven_bank_model as model

    blocks = model.Blocks(clock_gate_s=0.1e-9, timing_s=1.9e-9, wordline_s=0.2e-9, bitline_wire_f=20e-15,
                          bitline_devices_f=30e-15, supply_v=1.8, sense_trip_v=1.0, read_current_a=40e-6,
                          sense_s=0.4e-9, output_s=0.05e-9)
    # read SNM 50 mV over a sigma of 10 mV, write-1 margin far beyond reach
    samples = [(0.05 + step, 0.9 + step / 10) for step in (-0.01, 0.0, 0.01)]
    lines, margins = model_bench.report(blocks, 4.0e-9, (0.05, 0.9), samples)
    figures = dict(lines)
    assert figures["bitline_ns"] == pytest.approx(1.0)
    assert figures["access_model_ns"] == pytest.approx(3.65)
    assert figures["access_error_pct"] == pytest.approx(8.75)
    assert figures["read_snm_sigma_mv"] == pytest.approx(10)
    assert figures["read_snm_sigmas"] == pytest.approx(5)
    assert figures["bit_fail_cell_log10"] == pytest.approx(-6.5426, abs=1e-3)
    assert figures["bit_fail_array_log10"] == pytest.approx(-6.5426 + 2.4082, abs=1e-3)
    assert margins["write1_margin"] == (0.9, pytest.approx(0.9), pytest.approx(0.001))
