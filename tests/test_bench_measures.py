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
    """Drive q0..15 with the given word in the cycle before each capture edge and run the measure lines."""
    stop = benches.edge_ns(max(captured) + 1) + benches.HALF
    out = ["measure test", "VDD vdd 0 1.8"]
    for bit in range(benches.COLUMNS):
        if bit in skip_bits:
            continue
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


def bench_with_reads(reads):
    bench = benches.Bench("measure test", 10)
    for edge, word in reads:
        bench.access(edge, False, edge + 4)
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


FAILING = re.compile(r"first failing read: sampled before edge (\d+), address (\d+), word read (\d+)")


def test_first_failing_read_named(tmp_path):
    bench = bench_with_reads([(2, 0xAAAA), (3, 0x5555), (4, 0x1234)])
    captured = {3: 0xAAAA, 4: 0x5555 ^ 0x0003, 5: 0x0000}
    values, log = run(capture_deck(captured, bench.error_count()), tmp_path)
    assert values.get("bit_errors") == 2 + 5, log
    assert FAILING.search(log).groups() == ("4", "7", str(0x5555 ^ 0x0003)), log


def test_no_failing_read_named(tmp_path):
    bench = bench_with_reads([(2, 0xAAAA), (3, 0x5555)])
    values, log = run(capture_deck({3: 0xAAAA, 4: 0x5555}, bench.error_count()), tmp_path)
    assert values.get("bit_errors") == 0 and FAILING.search(log) is None, log


def cells_deck(states, judged_edge, lines, changes=None, skip=None):
    """Drive each cell of states {row: (word, separation in VDD)} from the start; changes {(row, column):
    time in ns} flips a cell's state then; skip leaves one cell's QB undriven."""
    stop = benches.edge_ns(judged_edge) + benches.HALF
    out = ["cell state test", "VDD vdd 0 1.8"] + [f"VQ{bit} q{bit} 0 0" for bit in range(benches.COLUMNS)]
    for row, (word, separation) in states.items():
        for column, value in enumerate(benches.bits(word)):
            high, low = 0.9 + 0.9 * separation, 0.9 - 0.9 * separation
            q, qb = (high, low) if value else (low, high)
            for node, level, other in (("q", q, qb), ("qb", qb, q)):
                if skip == (row, column) and node == "qb":
                    continue
                name = benches.cell_node(column, row, node, prefix="")
                flip = (changes or {}).get((row, column))
                if flip is None:
                    out.append(f"V{node}_{row}_{column} {name} 0 {level}")
                else:
                    out.append(f"V{node}_{row}_{column} {name} 0 PWL(0 {level} {flip}n {level} "
                               f"{flip + 0.1}n {other})")
    out += [".control", f"tran 1n {stop}n", "let half = 0.5 * vecmax(v(vdd))"]
    out += lines + [".endc", ".end"]
    return "\n".join(out) + "\n"


def bench_with_inspection(edge, words, rows):
    bench = benches.Bench("cell state test", edge + 1)
    bench.flat = True
    bench.inspect(edge, words, "retention_errors", rows)
    return bench


def test_cell_state_known_answer(tmp_path):
    # row 2 holds 0x00F0 with bit 4 flipped (one error); row 5 holds 0xFF00 at 0.4 of VDD apart (every
    # cell too close, 16 errors); row 9 is clean
    words = {2: 0x00F0, 5: 0xFF00, 9: 0x1234}
    states = {2: (0x00E0, 0.8), 5: (0xFF00, 0.2), 9: (0x1234, 0.8)}
    bench = bench_with_inspection(4, [words.get(row, 0) for row in range(benches.ROWS)], sorted(words))
    values, log = run(cells_deck(states, 4, bench.error_count()), tmp_path)
    assert values.get("retention_errors") == 1 + 16, log


@pytest.mark.parametrize("word", [0x0001, 0xFFFE])
def test_cell_state_both_values(tmp_path, word):
    # a cell that holds the other value counts, whichever value it was to hold
    bench = bench_with_inspection(3, [word] * benches.ROWS, [0])
    values, log = run(cells_deck({0: (word ^ 0x0001, 0.8)}, 3, bench.error_count()), tmp_path)
    assert values.get("retention_errors") == 1, log
    values, log = run(cells_deck({0: (word, 0.8)}, 3, bench.error_count()), tmp_path)
    assert values.get("retention_errors") == 0, log


def test_cell_state_judged_before_the_edge(tmp_path):
    # a flip 1.5 ns before the edge counts, one 0.5 ns before it comes after the sample and does not
    sample = benches.edge_ns(4) - benches.SAMPLE_BEFORE_NS
    bench = bench_with_inspection(4, [0xFFFF] * benches.ROWS, [0])
    early = {(0, 3): sample - 0.5 - 0.1}
    late = {(0, 3): sample + 0.5}
    values, log = run(cells_deck({0: (0xFFFF, 0.8)}, 4, bench.error_count(), changes=early), tmp_path)
    assert values.get("retention_errors") == 1, log
    values, log = run(cells_deck({0: (0xFFFF, 0.8)}, 4, bench.error_count(), changes=late), tmp_path)
    assert values.get("retention_errors") == 0, log


def test_cell_state_missing_node_fails(tmp_path):
    bench = bench_with_inspection(3, [0x00FF] * benches.ROWS, [1])
    values, log = run(cells_deck({1: (0x00FF, 0.8)}, 3, bench.error_count(), skip=(1, 6)), tmp_path)
    assert "retention_errors" not in values or "rror" in log


CELL_FAILING = re.compile(r"first failing read or cell state: sampled before edge (\d+), address (\d+), "
                          r"word held or read (\d+)")


def test_first_failing_cell_named(tmp_path):
    words = [0] * benches.ROWS
    words[3], words[8] = 0x0F0F, 0xAAAA
    bench = bench_with_inspection(5, words, [3, 8])
    states = {3: (0x0F0F, 0.8), 8: (0xAAAA ^ 0x0100, 0.8)}
    values, log = run(cells_deck(states, 5, bench.error_count()), tmp_path)
    assert values.get("retention_errors") == 1, log
    assert CELL_FAILING.search(log).groups() == ("5", "8", str(0xAAAA ^ 0x0100)), log


def test_inspection_table():
    bench = benches.Bench("table test", 6)
    bench.inspect(2, [0] * benches.ROWS, "retention_errors")
    bench.inspect(4, [0] * benches.ROWS, "reset_errors", range(15))
    bench.access(4, False, 3)
    assert bench.table() == ["* edge  operation      address", "*    2  cells judged   every row",
                             "*    4  cells judged   15 rows", "*    4  read            3", ""]


def test_launch_after_the_edge_before():
    bench = benches.Bench("launch test", 4)
    pwl = bench.pwl([0, 0, 1, 1])
    # the pin must be 1 at edge 2, so it changes just after edge 1, as a flop on CLK launches it
    change = benches.edge_ns(1) + benches.LAUNCH_NS
    assert pwl == f"0n 0 {change:g}n 0 {change + benches.INPUT_EDGE_NS:g}n {{supply}}"


def test_operation_table():
    bench = benches.Bench("table test", 4)
    bench.access(1, True, 3, 0x00FF)
    bench.access(2, False, 3)
    bench.access(3, True, 5, 0x1234, enable=0)
    assert bench.table() == ["* edge  operation      address", "*    1  write 0x00ff    3",
                             "*    2  read            3", ""]


CASES = Path(__file__).resolve().parent / "cases"


def test_state_flops_by_their_q():
    text = (CASES / "bench_sequencer_flops.spice").read_text()
    assert benches.state_flops(text) == ["Xpwr_b_reg", "Xiso_state_reg"]
    assert benches.state_flops(text, ("iso_state", "PWR_B")) == ["Xiso_state_reg", "Xpwr_b_reg"]


def test_state_flop_missing_fails():
    text = (CASES / "bench_sequencer_flops.spice").read_text()
    with pytest.raises(ValueError):
        benches.state_flops(text.replace("PWR_B sky130", "OTHER sky130"))
    with pytest.raises(ValueError):
        benches.state_flops("garbled\n")


def test_state_flop_twice_fails():
    text = (CASES / "bench_sequencer_flops.spice").read_text()
    with pytest.raises(ValueError):
        benches.state_flops(text.replace(" spare ", " PWR_B "))


BLOCKS = ["XSWITCH VDDP VDD 0 power_switch", "XA VDDP VDD 0 load", "XB VDDP", "+ VDD 0 load",
          "XWIDE VDDP VDD 0 " + " ".join(f"N{index}" for index in range(120)) + " wide"]


def breakdown_deck(lines):
    out = ["breakdown test", ".subckt power_switch VDDP VDD VSS", "R1 VDD VDDP 1", ".ends",
           ".subckt load VDDP VDD VSS", "R1 VDD VSS 1k", "R2 VDDP VSS 2k", ".ends",
           ".subckt wide VDDP VDD VSS " + " ".join(f"N{index}" for index in range(120)), "R1 VDD VSS 4k",
           ".ends", "VDD VDD 0 1.8"] + BLOCKS
    pins = benches.supply_pins(BLOCKS)
    out.append(".probe " + " ".join(f"i({name},{pin})" for name, pin, _, _ in pins))
    out += [".ic v(VDDP)=1.7", ".option klu", ".control", "tran 1n 20n",
            "meas tran supply_current avg i(vdd) from=5n to=15n"]
    out += lines(pins) + [".endc", ".end"]
    return "\n".join(out) + "\n"


def test_supply_pins_found():
    assert benches.supply_pins(BLOCKS) == [
        ("XA", 1, "VDDP", "load"), ("XA", 2, "VDD", "load"), ("XB", 1, "VDDP", "load"), ("XB", 2, "VDD", "load")]
    assert benches.unprobed(BLOCKS) == "power_switch_and_wide"


def test_supply_pins_skip_a_tied_input():
    # the tie comes before the block's own supply pins, in either order of the supplies
    blocks = ["XT IN VDDP OUT VDDP VDD 0 gate", "XU VDD IN VDD VDDP 0 gate"]
    assert benches.supply_pins(blocks) == [
        ("XT", 4, "VDDP", "gate"), ("XT", 5, "VDD", "gate"), ("XU", 3, "VDD", "gate"), ("XU", 4, "VDDP", "gate")]


def test_breakdown_known_answer(tmp_path):
    remainder = benches.unprobed(BLOCKS)
    values, log = run(breakdown_deck(lambda pins: benches.breakdown(pins, 5, 15, remainder)), tmp_path)
    vddp = 1.8 / (1 + 1 / 1000)
    load = 2 * (1.8 / 1000 + vddp / 2000) * 1.8 * 1e6
    assert values.get("power_load_uw") == pytest.approx(load, rel=1e-3), log
    assert values.get(f"power_{remainder}_uw") == pytest.approx(1.8 / 4000 * 1.8 * 1e6, rel=1e-3), log


def test_breakdown_missing_probe_fails(tmp_path):
    lines = lambda pins: benches.breakdown(pins + [("XC", 1, "VDD", "load")], 5, 15, "wide")
    values, log = run(breakdown_deck(lines), tmp_path)
    assert "power_wide_uw" not in values or "rror" in log


def test_clock_edges_keep_their_ramp_after_a_long_pause():
    bench = benches.Bench("clock test", 3)
    bench.clock_pause = (1, 200000)
    words = bench.clock_pwl().split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    assert times[-4:] == pytest.approx([200049.925, 200050.075, 200059.925, 200060.075])
    assert all(later > earlier for earlier, later in zip(times[1:], times[2:]))


def test_pwl_time_after_a_parameter(tmp_path):
    text = benches.pwl_text([(0, 0), ((10, "aim"), 0), ((10.1, "aim"), 1)])
    assert text == "0n 0 {(10+aim)*1e-9} 0 {(10.1+aim)*1e-9} {supply}"
    deck = "\n".join(["pwl test", ".param supply=1.8", ".param aim={supply > 1.7 ? 3.3 : 4.6}",
                      f"VA a 0 PWL({text})", "RA a 0 1k", ".control", "tran 0.1n 20n",
                      "meas tran rise when v(a)=0.9 rise=1", "let rise_ns = rise * 1e9", "print rise_ns",
                      ".endc", ".end"]) + "\n"
    values, log = run(deck, tmp_path)
    assert values.get("rise_ns") == pytest.approx(13.35, abs=0.01), log
