import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import sweep  # noqa: E402

BLOCKS = dict(clock_gate_s=0.1e-9, timing_s=1.9e-9, wordline_s=0.2e-9, bitline_wire_f=20e-15,
              bitline_devices_f=30e-15, supply_v=1.8, sense_trip_v=1.0, read_current_a=40e-6,
              sense_s=0.4e-9, output_s=0.05e-9)


def record(supply, temperature, current=40e-6, snm=(0.05, 0.01)):
    return {"temp_c": temperature, "blocks": {**BLOCKS, "supply_v": supply, "read_current_a": current},
            "access_sim_s": 3.8e-9, "samples": 12,
            "margins_v": {"read_snm": {"nominal": snm[0], "mean": snm[0], "sigma": snm[1]},
                          "write1_margin": {"nominal": 0.9, "mean": 0.9, "sigma": 0.01}}}


def write_runs(folder, records):
    for index, value in enumerate(records):
        run = folder / f"run{index}"
        run.mkdir()
        (run / sweep.RECORD).write_text(json.dumps(value))
    return folder


def grid(folder):
    return write_runs(folder, [record(1.8, 27), record(1.8, -40, current=20e-6),
                               record(1.62, 27, snm=(0.03, 0.01)), record(1.62, -40)])


def test_rows_follow_the_model(tmp_path):
    rows = sweep.load(grid(tmp_path))
    assert [(values["vdd_v"], values["temp_c"]) for values in rows] == [(1.62, -40), (1.62, 27), (1.8, -40), (1.8, 27)]
    # 3.65 ns at 40 uA, one more ns at 20 uA
    assert rows[3]["access_model_ns"] == pytest.approx(3.65)
    assert rows[2]["access_model_ns"] == pytest.approx(4.65)
    assert rows[3]["access_sim_ns"] == pytest.approx(3.8)
    # a 3 sigma read margin dominates the cell, and 256 cells make the array
    assert rows[1]["bit_fail_cell_log10"] == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    assert rows[1]["bit_fail_array_log10"] == pytest.approx(math.log10(1 - (1 - 1.3499e-3) ** 256), abs=1e-3)


def test_table_and_curve(tmp_path):
    rows = sweep.load(grid(tmp_path))
    text = sweep.table(rows)
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    assert lines[0].split(",") == list(sweep.COLUMNS)
    # 0.62 V of swing at 1.62 V takes 0.775 ns
    assert lines[1].split(",")[:3] == ["1.62", "-40", "3.425"]
    assert "model" in text.splitlines()[0]
    png = tmp_path / "access.png"
    lines = sweep.curve(rows, png)
    assert len(lines) == 2
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_incomplete_grid_fails(tmp_path):
    write_runs(tmp_path, [record(1.8, 27), record(1.8, -40), record(1.62, 27)])
    with pytest.raises(ValueError, match="grid"):
        sweep.load(tmp_path)


def test_repeated_point_fails(tmp_path):
    write_runs(tmp_path, [record(1.8, 27), record(1.8, 27)])
    with pytest.raises(ValueError, match="twice"):
        sweep.load(tmp_path)


def test_missing_or_garbled_record_fails(tmp_path):
    broken = record(1.8, 27)
    del broken["blocks"]["sense_s"]
    write_runs(tmp_path, [broken])
    with pytest.raises(ValueError, match="sense_s"):
        sweep.load(tmp_path)
    (tmp_path / "run0" / sweep.RECORD).write_text("{not json")
    with pytest.raises(ValueError):
        sweep.load(tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(ValueError, match="no"):
        sweep.load(tmp_path)
