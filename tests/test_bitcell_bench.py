import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bitcell_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

EDGES = {"vgnd_rise_s": 3.2e-9, "vgnd_fall_s": 5.3e-9, "wl_rise_s": 3.1e-9, "wl_fall_s": 7.4e-9}


def test_write_pulse_known_answer():
    pulse = bitcell_bench.write_pulse(EDGES)
    assert pulse["tvg"] == pytest.approx(2.1e-9)
    assert pulse["twl_on"] == pytest.approx(-0.1e-9)
    assert pulse["twl"] == pytest.approx(4.3e-9)


def test_write_pulse_wordline_after_vgnd():
    late = dict(EDGES, wl_rise_s=3.5e-9)
    assert bitcell_bench.write_pulse(late)["twl_on"] == pytest.approx(0.3e-9)


def test_write_pulse_refuses_swapped_vgnd_edges():
    with pytest.raises(BenchError):
        bitcell_bench.write_pulse(dict(EDGES, vgnd_rise_s=5.3e-9, vgnd_fall_s=3.2e-9))


def test_write_pulse_refuses_wordline_falling_first():
    with pytest.raises(BenchError):
        bitcell_bench.write_pulse(dict(EDGES, wl_fall_s=5.0e-9))


def test_write_pulse_refuses_failed_measure():
    with pytest.raises(BenchError):
        bitcell_bench.write_pulse(dict(EDGES, wl_fall_s=-1))


def test_write_pulse_refuses_missing_edge():
    edges = dict(EDGES)
    del edges["vgnd_fall_s"]
    with pytest.raises(BenchError):
        bitcell_bench.write_pulse(edges)


def test_printed_takes_only_what_the_deck_printed():
    log = "write0_ok = 1\nwrite1_margin_mv = 812.5\nsomething else\n"
    assert bitcell_bench.printed(log, ["write0_ok", "write1_margin_mv", "write1_pulse_ns"]) == {
        "write0_ok": 1.0, "write1_margin_mv": 812.5}


def test_printed_refuses_garbled_figure():
    with pytest.raises(BenchError):
        bitcell_bench.printed("write1_margin_mv = lots\n", ["write1_margin_mv"])


def test_printed_refuses_figure_printed_twice():
    with pytest.raises(BenchError):
        bitcell_bench.printed("write0_ok = 1\nwrite0_ok = 0\n", ["write0_ok"])


def runner_with_log(tmp_path, monkeypatch, log):
    from model_bench import Runner
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "cell.sp").write_text("title\n")

    class Done:
        returncode = 0
        stdout = log
        stderr = ""

    monkeypatch.setattr(bitcell_bench.sys.modules["model_bench"].subprocess, "run", lambda *a, **k: Done())
    return Runner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", decks)


def test_runner_passes_an_expected_failed_measure(tmp_path, monkeypatch):
    log = "Error: measure  zqb_rise  when(WHEN) : out of interval\nwrite0_ok = 0\n"
    runner = runner_with_log(tmp_path, monkeypatch, log)
    assert "write0_ok = 0" in runner.run("cell", may_fail=("zqb_rise",))


def test_runner_refuses_any_other_failed_measure(tmp_path, monkeypatch):
    log = "Error: measure  zwl_fall  when(WHEN) : out of interval\nwrite0_ok = 0\n"
    runner = runner_with_log(tmp_path, monkeypatch, log)
    with pytest.raises(BenchError):
        runner.run("cell", may_fail=("zqb_rise",))
