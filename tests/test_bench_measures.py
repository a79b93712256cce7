import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gen_benches as benches  # noqa: E402

NGSPICE = shutil.which("ngspice")
VALUE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def run(text, folder):
    if NGSPICE is None:
        pytest.fail("ngspice is not installed")
    deck = folder / "measure.sp"
    deck.write_text(text)
    done = subprocess.run([NGSPICE, "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=folder)
    log = done.stdout + done.stderr
    return {name: float(value) for name, value in VALUE.findall(done.stdout)}, log


def capture_deck(captured, lines, skip_bits=()):
    """Drive qcap0..15 with the given word in each capture window and run the measure lines."""
    stop = benches.edge_ns(max(captured) + 1) + benches.HALF
    out = ["measure test", "VDD vdd 0 1.8"]
    for bit in range(benches.COLUMNS):
        if bit in skip_bits:
            continue
        points = ["0 0"]
        for capture in sorted(captured):
            level = 1.8 * ((captured[capture] >> bit) & 1)
            start = benches.edge_ns(capture)
            points.append(f"{start + 0.5}n {level}")
            points.append(f"{start + benches.PERIOD_NS - 0.5}n {level}")
        out.append(f"VQ{bit} qcap{bit} 0 PWL({' '.join(points)})")
    out += [".control", f"tran 1n {stop}n", "let half = 0.5 * vecmax(v(vdd))"]
    out += lines + [".endc", ".end"]
    return "\n".join(out) + "\n"


def bench_with_reads(reads):
    bench = benches.Bench("measure test", 10)
    for edge, word in reads:
        bench.expect(edge, word, "bit_errors")
    return bench


def test_error_count_known_answer(tmp_path):
    bench = bench_with_reads([(2, 0xAAAA), (3, 0x5555)])
    # one '1' read as '0', one '0' read as '1' in the first word, one '0' read as '1' in the second
    captured = {3: 0xAAAA ^ 0x0003, 4: 0x5555 ^ 0x8000}
    values, log = run(capture_deck(captured, bench.error_count()), tmp_path)
    assert values.get("bit_errors") == 3, log


def test_error_count_clean(tmp_path):
    bench = bench_with_reads([(2, 0xAAAA), (3, 0x5555)])
    values, log = run(capture_deck({3: 0xAAAA, 4: 0x5555}, bench.error_count()), tmp_path)
    assert values.get("bit_errors") == 0, log


def test_error_count_reads_the_capture_edge(tmp_path):
    # the right word one cycle late is still wrong in every bit
    bench = bench_with_reads([(2, 0xFFFF)])
    values, log = run(capture_deck({3: 0x0000, 4: 0xFFFF}, bench.error_count()), tmp_path)
    assert values.get("bit_errors") == 16, log


def test_error_count_missing_output_fails(tmp_path):
    bench = bench_with_reads([(2, 0xAAAA)])
    values, log = run(capture_deck({3: 0xAAAA}, bench.error_count(), skip_bits=(5,)), tmp_path)
    assert "bit_errors" not in values or "rror" in log


@pytest.mark.parametrize("sequence, expected", [
    ([0x0000, 0x0000, 0x1234, 0x0000, 0x1234, 0x1234], 3),
    ([0x0000, 0x1234, 0x0000, 0x0000, 0x0000, 0x1234], 2),
    ([0x1235, 0x1230, 0x0000, 0x0000, 0x0000, 0x0000], 99),
])
def test_first_match(tmp_path, sequence, expected):
    captures = list(range(2, 2 + len(sequence)))
    lines = benches.sampled() + benches.first_match(captures, 0x1234, "wake_cycles") + ["print wake_cycles"]
    values, log = run(capture_deck(dict(zip(captures, sequence)), lines), tmp_path)
    assert values.get("wake_cycles") == expected, log


@pytest.mark.parametrize("order", [(1e-9, 3e-9, 2e-9), (3e-9, 2e-9, 1e-9), (2e-9, 1e-9, 3e-9)])
def test_slowest_in_any_order(tmp_path, order):
    lines = [f"let delay{index} = {value}" for index, value in enumerate(order)]
    lines += benches.slowest([f"delay{index}" for index in range(len(order))], "slowest")
    lines += ["let slowest_ns = slowest * 1e9", "print slowest_ns"]
    values, log = run(capture_deck({2: 0}, lines), tmp_path)
    assert values.get("slowest_ns") == pytest.approx(3.0), log


def test_slowest_of_missing_measure_fails(tmp_path):
    lines = ["let delay0 = 1e-9"] + benches.slowest(["delay0", "delay1"], "slowest") + ["print slowest"]
    values, log = run(capture_deck({2: 0}, lines), tmp_path)
    assert "rror" in log


def test_launch_one_edge_early():
    bench = benches.Bench("launch test", 4)
    pwl = bench.pwl([0, 0, 1, 1])
    # the pin must be 1 at edge 2, so the launch flop sees 1 before edge 1
    change = benches.edge_ns(1) - benches.HALF
    assert pwl == f"0n 0 {change:g}n 0 {change + 0.1:g}n {{supply}}"
