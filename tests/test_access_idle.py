import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gen_benches as benches  # noqa: E402
from test_bench_measures import capture_deck, run  # noqa: E402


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
