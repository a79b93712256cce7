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


def idle_edge(bench):
    """The one edge of the access bench that carries CE low after the first access."""
    edges = [edge for edge in range(benches.FIRST_ACCESS_EDGE, bench.edges - 1) if not bench.pins["CE"][edge]]
    assert len(edges) == 1
    return edges[0]


def pin_word(bench, prefix, edge, width):
    return sum(bench.pins[f"{prefix}{bit}"][edge] << bit for bit in range(width))


def test_idle_edge_carries_a_write_elsewhere():
    bench = benches.access()
    edge = idle_edge(bench)
    operation, written = bench.operations[edge - 1]
    word = int(operation.split()[1], 16)
    assert operation.startswith("write")
    assert benches.IDLE_ROW != written
    assert bench.pins["WE"][edge] == 1
    assert pin_word(bench, "A", edge, 4) == benches.IDLE_ROW
    assert pin_word(bench, "D", edge, benches.COLUMNS) == word ^ 0xFFFF
    assert edge not in bench.operations


def test_idle_edge_followed_by_reads_of_both_rows():
    bench = benches.access()
    edge = idle_edge(bench)
    operation, written = bench.operations[edge - 1]
    reads = sorted((address, word, capture) for capture, word, group, address in bench.reads
                   if group == "idle_errors")
    assert [(address, word) for address, word, _ in reads] == [(written, int(operation.split()[1], 16)),
                                                                (benches.IDLE_ROW, 0)]
    # each is the first read of its row after the idle edge
    for address, _, capture in reads:
        earlier = [read_edge for read_edge, (kind, row) in bench.operations.items()
                   if kind == "read" and row == address and edge < read_edge < capture - 1]
        assert earlier == []
        assert bench.operations[capture - 1] == ("read", address)


def capture_deck(captured, lines):
    stop = benches.edge_ns(max(captured) + 1) + benches.HALF
    out = ["idle edge measure test", "VDD vdd 0 1.8"]
    for bit in range(benches.COLUMNS):
        points = ["0 0"]
        for capture in sorted(captured):
            level = 1.8 * ((captured[capture] >> bit) & 1)
            end = benches.edge_ns(capture)
            points.append(f"{end - benches.PERIOD_NS + 0.5}n {level}")
            points.append(f"{end - 0.5}n {level}")
        out.append(f"VQ{bit} q{bit} 0 PWL({' '.join(points)})")
    out += [".control", f"tran 1n {stop}n", "let half = 0.5 * vecmax(v(vdd))"]
    out += lines + [".endc", ".end"]
    return "\n".join(out) + "\n"


def run(text, folder):
    if NGSPICE is None:
        pytest.fail("ngspice is not installed")
    deck = folder / "measure.sp"
    deck.write_text(text)
    done = subprocess.run([NGSPICE, "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=folder)
    return {name: float(value) for name, value in VALUE.findall(done.stdout)}, done.stdout + done.stderr


def captures(bench, rows):
    """The words on Q before each capture edge of the bench's reads, the first read after the idle edge of
    each row in rows replaced by the word given for it."""
    found = {capture: word for capture, word, _, _ in bench.reads}
    for capture, _, group, address in bench.reads:
        if group == "idle_errors" and rows and address in rows:
            found[capture] = rows[address]
    return found


def test_idle_errors_clean(tmp_path):
    bench = benches.access()
    values, log = run(capture_deck(captures(bench, None), bench.error_count()), tmp_path)
    assert values.get("idle_errors") == 0, log
    assert values.get("pattern_errors") == 0, log


def test_idle_errors_count_a_run_cycle(tmp_path):
    # the idle edge ran a write: the idle row, which held 0, reads the inverse of 0x8000 (15 ones), and
    # the written row loses its one '1'
    bench = benches.access()
    values, log = run(capture_deck(captures(bench, {3: 0x0000, benches.IDLE_ROW: 0x7FFF}), bench.error_count()),
                      tmp_path)
    assert values.get("idle_errors") == 1 + 15, log
    assert values.get("pattern_errors") == 1 + 15, log


def test_idle_errors_missing_output_fails(tmp_path):
    bench = benches.access()
    deck = capture_deck(captures(bench, None), bench.error_count())
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith("VQ7 ")) + "\n"
    values, log = run(deck, tmp_path)
    assert "idle_errors" not in values or "rror" in log
