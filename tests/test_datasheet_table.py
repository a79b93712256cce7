import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table  # noqa: E402
from datasheet_plots import DataError, Run  # noqa: E402

CORNERS = ["tt", "ss_hot"]


def run_folder(tmp_path, lines):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return Run([str(folder)])


def test_worst_sample_under_a_min_and_a_max(tmp_path):
    run = run_folder(tmp_path, [
        "margin,ss_hot sample 1,3.0,ns,schematic", "margin,ss_hot sample 2,2.5,ns,schematic",
        "errors,ss_hot sample 1,0,bits,schematic", "errors,ss_hot sample 2,2,bits,schematic"])
    assert datasheet_table.cells(run, {"name": "margin", "min": 0.05}, CORNERS) == {"ss_hot": (2.5, 2)}
    assert datasheet_table.cells(run, {"name": "errors", "max": 0}, CORNERS) == {"ss_hot": (2.0, 2)}


def test_worst_in_both_orders():
    assert datasheet_table.worst([1.0, 2.0], {"min": 0}) == 1.0
    assert datasheet_table.worst([2.0, 1.0], {"min": 0}) == 1.0
    assert datasheet_table.worst([1.0, 2.0], {"max": 9}) == 2.0
    assert datasheet_table.worst([2.0, 1.0], {"max": 9}) == 2.0


def test_conditions_go_under_their_corner(tmp_path):
    run = run_folder(tmp_path, ['low_voltage,tt vdd=1.5,0,bits,schematic',
                                'snm,"tt temp=-40 vdd=1.62",447.7,mV,schematic'])
    assert datasheet_table.cells(run, {"name": "low_voltage", "max": 0}, CORNERS) == {"tt": (0.0, 1)}
    assert datasheet_table.cells(run, {"name": "snm", "min": 80}, CORNERS) == {"tt": (447.7, 1)}


def test_table_marks_limits_sources_and_counts(tmp_path):
    run = run_folder(tmp_path, ["read_access,tt,3.696,ns,schematic", "read_access,ss_hot,5.89,ns,schematic",
                                "margin,ss_hot sample 1,3.0,ns,schematic", "margin,ss_hot sample 2,2.5,ns,schematic"])
    rows = [{"name": "read_access", "figure": "access.t_access_ns", "max": 8, "unit": "ns"},
            {"name": "margin", "figure": "column_read.read_margin_ns", "min": 0.05, "unit": "ns", "stretch": True}]
    lines = datasheet_table.table(run, rows, CORNERS).splitlines()
    assert lines[3].split() == ["read_access", "ns", "<=", "8", "3.696", "5.89", "extracted"]
    assert lines[4].split() == ["margin", "(stretch)", "ns", ">=", "0.05", "2.5", "(2)", "extracted"]


def test_sources():
    assert datasheet_table.source({"figure": "model.access_error_pct"}) == "model"
    assert datasheet_table.source({"figure": "bitcell.read_snm_mv"}) == "schematic"
    assert datasheet_table.source({"figure": "march.bit_errors"}) == "extracted"


def test_row_without_figure_fails(tmp_path):
    run = run_folder(tmp_path, ["read_access,tt,3.696,ns,schematic"])
    with pytest.raises(DataError, match="no figure"):
        datasheet_table.table(run, [{"name": "absent", "figure": "access.x", "max": 1}], CORNERS)


def test_unknown_corner_fails(tmp_path):
    run = run_folder(tmp_path, ["read_access,slow_cold,3.696,ns,schematic"])
    with pytest.raises(DataError, match="no corner"):
        datasheet_table.cells(run, {"name": "read_access", "max": 8}, CORNERS)


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[spec]\nname = \n")
    with pytest.raises(DataError):
        datasheet_table.read_rows([str(path)])


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(DataError):
        datasheet_table.read_rows([str(tmp_path / "absent.toml")])


def test_row_defined_twice_fails(tmp_path):
    path = tmp_path / "twice.toml"
    path.write_text('[[spec]]\nname = "a"\nfigure = "b.c"\n[[spec]]\nname = "a"\nfigure = "b.d"\n')
    with pytest.raises(DataError, match="twice"):
        datasheet_table.read_rows([str(path)])
