import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sequencer_sim.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("sequencer_sim", SCRIPT)
sequencer_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer_sim)


def test_parse_passing_log():
    text = (CASES / "sequencer_sim_pass.log").read_text()
    assert sequencer_sim.parse(text) == {"failures": 0, "unknown_outputs": 0}


def test_parse_failing_log_keeps_each_count():
    text = (CASES / "sequencer_sim_fail.log").read_text()
    assert sequencer_sim.parse(text) == {"failures": 3, "unknown_outputs": 1}


@pytest.mark.parametrize(
    "case, message",
    [
        ("sequencer_sim_no_end.log", "end marker"),
        ("sequencer_sim_garbled.log", "cannot read"),
        ("sequencer_sim_missing.log", "no unknown_outputs"),
        ("sequencer_sim_short.log", "1200 edges"),
        ("sequencer_sim_twice.log", "printed twice"),
    ],
)
def test_parse_bad_log_raises(case, message):
    with pytest.raises(sequencer_sim.SimulationError, match=message):
        sequencer_sim.parse((CASES / case).read_text())


def test_log_option_prints_two_figures():
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--log", str(CASES / "sequencer_sim_fail.log")],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["failures = 3", "unknown_outputs = 1"]


def test_missing_log_fails():
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--log", str(CASES / "no_such.log")],
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_iverilog_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--work", str(tmp_path)],
        capture_output=True,
        text=True,
        env={"PATH": str(tmp_path)},
    )
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize(
    "bench, message",
    [("tb_broken.sv", "compile failed"), ("tb_no_end.sv", "end marker")],
)
def test_broken_bench_fails(tmp_path, monkeypatch, bench, message):
    monkeypatch.setattr(sequencer_sim, "SOURCES", [CASES / bench])
    with pytest.raises(sequencer_sim.SimulationError, match=message):
        sequencer_sim.parse(sequencer_sim.run(tmp_path))


def test_bench_on_the_rtl(tmp_path):
    figures = sequencer_sim.parse(sequencer_sim.run(tmp_path))
    assert figures == {"failures": 0, "unknown_outputs": 0}
