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
    written, idle = benches.IDLE_ROWS
    assert idle != written
    assert bench.pins["WE"][edge] == 1
    assert pin_word(bench, "A", edge, 4) == idle
    assert pin_word(bench, "D", edge, benches.COLUMNS) == benches.IDLE_WORD ^ 0xFFFF
    assert edge not in bench.operations
    assert bench.operations[edge - 1] == (f"write {benches.IDLE_WORD:#06x}", written)


def test_idle_edge_followed_by_reads_of_both_rows():
    bench = benches.access()
    edge = idle_edge(bench)
    written, idle = benches.IDLE_ROWS
    reads = [(capture, word, address) for capture, word, group, address in bench.reads if group == "idle_errors"]
    assert reads == [(edge + 2, benches.IDLE_WORD, written), (edge + 3, bench.cells[idle], idle)]
    assert max(capture for capture, _, _ in reads) == bench.edges - 1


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


def captures(bench, words):
    """The words on Q before each capture edge of the bench's reads, the idle reads replaced by words."""
    found = {capture: word for capture, word, _, _ in bench.reads}
    idle = [capture for capture, _, group, _ in bench.reads if group == "idle_errors"]
    found.update(zip(idle, words))
    return found


def test_idle_errors_clean(tmp_path):
    bench = benches.access()
    written, idle = benches.IDLE_ROWS
    values, log = run(capture_deck(captures(bench, [benches.IDLE_WORD, bench.cells[idle]]),
                                   bench.error_count()), tmp_path)
    assert values.get("idle_errors") == 0, log
    assert values.get("pattern_errors") == 0, log


def test_idle_errors_count_a_run_cycle(tmp_path):
    # the idle edge ran a write: the idle row, which held 0, reads the inverse data (8 ones), and one bit
    # of the written row is lost
    bench = benches.access()
    values, log = run(capture_deck(captures(bench, [benches.IDLE_WORD ^ 0x0100, benches.IDLE_WORD ^ 0xFFFF]),
                                   bench.error_count()), tmp_path)
    assert values.get("idle_errors") == 1 + 8, log
    assert values.get("pattern_errors") == 0, log


def test_idle_errors_missing_output_fails(tmp_path):
    bench = benches.access()
    deck = capture_deck(captures(bench, [benches.IDLE_WORD, 0]), bench.error_count())
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith("VQ7 ")) + "\n"
    values, log = run(deck, tmp_path)
    assert "idle_errors" not in values or "rror" in log
