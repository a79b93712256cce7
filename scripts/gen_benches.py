#!/usr/bin/env python3
"""Type out the whole-macro benches: march, access, power, wake and sleep."""

import argparse
import os
import sys

import gen_top

PERIOD_NS = 20
FIRST_EDGE_NS = 10
COLUMNS = 16
ROWS = 16
HALF = PERIOD_NS // 2

# sequencer after reset release ahead of edge 0: synchroniser on 0 and 1, header on at 2, READY at 3,
# first access through CLKP at 4
RESET_RELEASE_NS = FIRST_EDGE_NS - 5
FIRST_ACCESS_EDGE = 4

CHECKERBOARD = [0xAAAA if row % 2 == 0 else 0x5555 for row in range(ROWS)]
RETAINED = [((row * 0x1111) ^ 0xA5C3) & 0xFFFF for row in range(ROWS)]

FLOP = "sky130_fd_sc_hd__dfxtp_1"

INPUTS = ["CE", "WE", "SLEEP"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(COLUMNS)]

SEQUENCER_NETLIST = "build/rtl/sequencer.spice"
INCLUDES = [SEQUENCER_NETLIST, "spice/row_decoder.spice", "spice/column.spice",
            "spice/liven_bank.spice"]
SUPPLIES = ("VDDP", "VDD")

# inputs change as a kit sky130_fd_sc_hd__dfxtp_1 launches them on CLK (clock to Q at tt), with a
# flop's edge, through a source resistance; the hold bench keeps the real launch flop
LAUNCH_NS = 0.35
INPUT_EDGE_NS = 0.15
SOURCE_OHM = 1000
PIN_WIRE_FF = 5

# Q carries a wire and the D pin of a dfxtp_1 (1.68 fF in the kit's tt Liberty), and is sampled
# 1 ns before the capture edge, a stricter set-up than the flop's own
Q_LOAD_FF = 10 + 1.68
SAMPLE_BEFORE_NS = 1

# supply grid: 2 ohm to the pins, 100 pF of the kit's MIM capacitor at them
GRID_OHM = 2
GRID_CAP_SIDE_UM = 223.6

FAR = COLUMNS - 1


def cell_node(column, row, node, prefix="xdut."):
    """A node of one bitcell; the column is simulated as its flat extraction, where x/n is x_n."""
    return f"{prefix}xcolumn{column}.xcell{row}_{node}"


# the sequencer's state flops that hold the header off, by the net on their Q; they have no reset
# of their own, so a run that starts in power-down sets their slave latch
HEADER_OFF_FLOPS = ("PWR_B", "iso_state")
FLOP_SLAVE = ("a_891_413#", "a_1059_315#")


def state_flops(netlist_text, nets=HEADER_OFF_FLOPS):
    """Instance names of the dfxtp flops whose Q drives each of nets, in that order."""
    found = {}
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) >= 9 and words[0].upper().startswith("X") and words[-1] == FLOP:
            found.setdefault(words[-2], []).append(words[0])
    flops = []
    for net in nets:
        drivers = found.get(net, [])
        if len(drivers) != 1:
            raise ValueError(f"expected one {FLOP} on {net} in the sequencer netlist, found {len(drivers)}")
        flops.append(drivers[0])
    return flops


def ns(time):
    """A time in ns as SPICE text, to the ps, since %g drops digits past 100 us."""
    return f"{time:.3f}".rstrip("0").rstrip(".") + "n"


def pwl_text(points):
    """PWL pairs; a time given as (ns, parameter) is that many ns after the parameter's value in ns."""
    words = []
    for time, level in points:
        if isinstance(time, tuple):
            words.append(f"{{({time[0]:g}+{time[1]})*1e-9}}")
        else:
            words.append(ns(time))
        words.append("{supply}" if level else "0")
    return " ".join(words)


def edge_ns(edge):
    return FIRST_EDGE_NS + edge * PERIOD_NS


def bits(word):
    return [(word >> bit) & 1 for bit in range(COLUMNS)]


class Bench:
    """Cycle-by-cycle stimulus at the macro's pins."""

    def __init__(self, title, edges):
        self.title = title
        self.sequencer_flops = ()
        self.edges = edges
        self.pins = {name: [0] * edges for name in INPUTS}
        self.reads = []
        self.inspections = []
        self.inspected = set()
        self.operations = {}
        self.reset = [(0, 0), (RESET_RELEASE_NS, 0), (RESET_RELEASE_NS + 0.1, 1)]
        self.cells = None
        self.vddp_start = 0.0
        self.saves = set()
        self.control = []
        self.final = []
        self.stop = None
        self.clock_pause = None
        self.params = []
        self.flat = False
        self.max_step_ns = None

    def hold(self, edge, **values):
        for name, value in values.items():
            self.pins[name][edge] = value

    def access(self, edge, write, address, data=0, enable=1, sleep=None):
        self.hold(edge, CE=enable, WE=int(write))
        for bit in range(4):
            self.hold(edge, **{f"A{bit}": (address >> bit) & 1})
        for bit, value in enumerate(bits(data)):
            self.hold(edge, **{f"D{bit}": value})
        if sleep is not None:
            self.hold(edge, SLEEP=sleep)
        if enable:
            self.operations[edge] = (f"write {data:#06x}" if write else "read", address)

    def sleep_from(self, edge, value, until=None):
        for index in range(edge, until if until is not None else self.edges):
            self.pins["SLEEP"][index] = value

    def expect(self, edge, word, group):
        """A read accepted at this edge is sampled before the next one."""
        address = self.operations[edge][1]
        self.reads.append((edge + 1, word, group, address))

    def inspect(self, edge, words, group, rows=range(ROWS)):
        """Every cell of rows is judged from its own nodes 1 ns before this edge, against words[row]."""
        for row in rows:
            self.inspections.append((edge, row, words[row], group))
            for column in range(COLUMNS):
                self.inspected |= {f"v({cell_node(column, row, node, self.prefix)})" for node in ("q", "qb")}
        self.saves |= self.inspected

    def stop_ns(self):
        """The run ends on the last edge, which captures the last read."""
        return self.stop if self.stop is not None else edge_ns(self.edges - 1)

    def pwl(self, values):
        points = [(0, values[0])]
        for edge in range(1, self.edges):
            if values[edge] != values[edge - 1]:
                change = edge_ns(edge - 1) + LAUNCH_NS
                points.append((change, values[edge - 1]))
                points.append((change + INPUT_EDGE_NS, values[edge]))
        return pwl_text(points)

    def clock_pwl(self):
        """The clock as edges, held low from the edge numbered pause[0] for pause[1] ns."""
        stop_edge, gap = self.clock_pause
        points = [(0, 0)]
        for edge in range(self.edges):
            start = edge_ns(edge) + (gap if edge >= stop_edge else 0)
            points += [(start - 0.075, 0), (start + 0.075, 1), (start + HALF - 0.075, 1), (start + HALF + 0.075, 0)]
        return pwl_text(points)

    def deck(self):
        assert all(capture < self.edges for capture, _, _, _ in self.reads), "a read is captured after the run"
        assert all(edge < self.edges for edge, _, _, _ in self.inspections), "a cell is judged after the run"
        out = [self.title, "* generated by scripts/gen_benches.py, do not edit"]
        includes = INCLUDES[:-1] if self.flat else INCLUDES
        out += [f".include $ROOT/{path}" for path in includes]
        out += ["", ".param supply={vdd}"] + self.params + [""]

        out.append("* supply through the grid, current measured in VDD")
        out.append("VDD VDD_GRID 0 {supply}")
        out.append(f"RGRID VDD_GRID VDD {GRID_OHM}")
        out.append(f"XCGRID VDD 0 sky130_fd_pr__cap_mim_m3_1 w={GRID_CAP_SIDE_UM} l={GRID_CAP_SIDE_UM}")
        out.append("")

        out.append("* clock, 50 MHz, through a source resistance")
        if self.clock_pause is None:
            out.append(f"VCLK CLK_SOURCE 0 PULSE(0 {{supply}} {FIRST_EDGE_NS - 0.075:g}n 150p 150p "
                       f"{HALF - 0.15:g}n {PERIOD_NS}n)")
        else:
            out.append(f"VCLK CLK_SOURCE 0 PWL({self.clock_pwl()})")
        out.append("RCLK CLK_SOURCE CLK 50")
        out.append("")

        out += self.table()
        out.append("* inputs")
        for name in INPUTS:
            out.append(f"V{name} {name}_SOURCE 0 PWL({self.pwl(self.pins[name])})")
            out.append(f"R{name} {name}_SOURCE {name} {SOURCE_OHM}")
            out.append(f"CPIN{name} {name} 0 {PIN_WIRE_FF}f")
        reset = pwl_text(self.reset)
        out.append(f"VRST RST_SOURCE 0 PWL({reset})")
        out.append(f"RRST RST_SOURCE RST_N {SOURCE_OHM}")
        out.append("")

        ports = ["VDD", "0", "CLK", "CE", "WE"] + [f"A{bit}" for bit in range(4)]
        ports += [f"D{bit}" for bit in range(COLUMNS)] + [f"Q{bit}" for bit in range(COLUMNS)]
        ports += ["SLEEP", "READY", "RST_N"]
        if self.flat:
            out.append("* the macro's top level in place, so that each block's supply pins can be probed")
            out += [" ".join("0" if word == "VSS" else word for word in line.split()) for line in gen_top.body()]
            out.append(".probe " + " ".join(f"i({name},{pin})" for name, pin, _, _ in supply_pins()))
        else:
            out.append("XDUT " + " ".join(ports) + " liven_bank")
        out.append("")

        out.append("* output load")
        for bit in range(COLUMNS):
            out.append(f"CQ{bit} Q{bit} 0 {Q_LOAD_FF:g}f")
        out.append("")

        if self.cells is not None:
            out.append("* stored pattern and collapsed VDDP at the start")
            for row in range(ROWS):
                for column, value in enumerate(bits(self.cells[row])):
                    high, low = ("{supply}", "0") if value else ("0", "{supply}")
                    out.append(f".ic v({cell_node(column, row, 'q', self.prefix)})={high} "
                               f"v({cell_node(column, row, 'qb', self.prefix)})={low}")
            out.append(f".ic v({self.prefix}vddp)={self.vddp_start:g}")
            out.append("* supplies at their value from the start, so that no n-well steps onto VDDP")
            out.append(".ic v(vdd)={supply}")
            out.append("* power-down state of the always-on nets, so that the header is off from the start")
            for net, level in (("pwr_b", 1), ("iso_seq", 1), ("iso", 1), ("iso_b", 0),
                               ("xpower.header_gb", 0), ("xpower.header_g", 1)):
                out.append(f".ic v({self.prefix}{net})={'{supply}' if level else 0}")
            for flop in self.sequencer_flops:
                node = f"{self.prefix}xsequencer.{flop.lower()}"
                out.append(f".ic v({node}.{FLOP_SLAVE[0]})={{supply}} v({node}.{FLOP_SLAVE[1]})=0")
            out.append("")

        saves = sorted({f"v(q{bit})" for bit in range(COLUMNS)} | {"v(vdd)"} | self.saves)
        # the operating point of the whole macro does not converge in a useful time, so the run
        # starts from the stored pattern, the supplies up, VDDP at 0 V and every other node at 0 V
        # with RST_N low
        out.append(".option klu")
        out.append("")
        out.append(".control")
        out.append("set num_threads=1")
        out.append("save " + " ".join(saves))
        step = f" 0 {self.max_step_ns:g}n" if self.max_step_ns else ""
        out.append(f"tran 1n {ns(self.stop_ns())}{step} uic")
        out.append("let half = 0.5 * vecmax(v(vdd))")
        out += self.control
        out += self.error_count()
        out.append("rusage time")
        out.append(".endc")
        out.append(".end")
        return "\n".join(out) + "\n"

    @property
    def prefix(self):
        return "" if self.flat else "xdut."

    def table(self):
        """The operations as comment lines, one an accepted access, and the edges before which cells are
        judged."""
        judged = {}
        for edge, row, _, _ in self.inspections:
            judged.setdefault(edge, []).append(row)
        if not self.operations and not judged:
            return []
        lines = ["* edge  operation      address"]
        for edge in sorted(set(self.operations) | set(judged)):
            if edge in judged:
                rows = judged[edge]
                which = "every row" if len(rows) == ROWS else f"{len(rows)} rows"
                lines.append(f"* {edge:4d}  cells judged   {which}")
            if edge in self.operations:
                operation, address = self.operations[edge]
                lines.append(f"* {edge:4d}  {operation:13s}  {address:2d}")
        return lines + [""]

    def error_count(self):
        if not self.reads and not self.inspections:
            return self.final
        lines = sampled(sorted(self.inspected))
        groups = sorted({group for _, _, group, _ in self.reads} | {group for _, _, _, group in self.inspections})
        for group in groups:
            lines.append(f"let {group} = 0")
        lines += ["let failing = 0", "let fail_edge = 0", "let fail_address = 0", "let fail_word = 0"]
        checks = [(capture, address, mismatches(capture, word), read_word(capture), group)
                  for capture, word, group, address in self.reads]
        checks += [(edge, row, cell_mismatches(edge, row, word, self.prefix), cell_word(edge, row, self.prefix),
                    group) for edge, row, word, group in self.inspections]
        for edge, address, errors, word, group in checks:
            lines.append(f"let errors = {errors}")
            lines.append(f"let {group} = {group} + errors")
            lines.append("let first = (errors gt 0) * (failing eq 0)")
            lines.append(f"let fail_edge = fail_edge + first * {edge}")
            lines.append(f"let fail_address = fail_address + first * {address}")
            lines.append(f"let fail_word = fail_word + first * ({word})")
            lines.append("let failing = failing + (errors gt 0)")
        for group in groups:
            lines.append(f"print {group}")
        what, word = ("read or cell state", "word held or read") if self.inspections else ("read", "word read")
        lines += ["if failing gt 0",
                  f'  echo "first failing {what}: sampled before edge $&fail_edge, address $&fail_address, '
                  f'{word} $&fail_word"',
                  "end"]
        return lines + self.final


# ngspice's .probe leaves out an instance of several hundred nodes (the row decoder), and a probe on the
# switch's VDDP pin would leave VDDP with no diagonal entry for KLU's .ic; neither is probed, and their
# shares together are what remains of the total
PROBE_NODES_MAX = 100
SWITCH = "power_switch"


def probed(nodes, subcircuit):
    return len(nodes) <= PROBE_NODES_MAX and subcircuit != SWITCH


def supply_pins(lines=None):
    """(instance, pin number, supply, subcircuit) for every probed supply pin of the top level's blocks."""
    pins = []
    for name, nodes, subcircuit in gen_top.instances(gen_top.body() if lines is None else lines):
        if probed(nodes, subcircuit):
            # A logic input tied to a supply (the timing block's enable) would be named and counted as
            # that supply a second time, so each supply is probed once, at the last pin that carries it,
            # since a block's own supply pins come last.
            last = {node: number for number, node in enumerate(nodes, start=1) if node in SUPPLIES}
            pins += [(name, number, node, subcircuit) for number, node in sorted((number, node) for node, number in
                                                                                  last.items())]
    return pins


def unprobed(lines=None):
    """The name for the share of the subcircuits that supply_pins leaves out."""
    found = []
    for _, nodes, subcircuit in gen_top.instances(gen_top.body() if lines is None else lines):
        if not probed(nodes, subcircuit) and subcircuit not in found:
            found.append(subcircuit)
    return "_and_".join(found)


def breakdown(pins, start, stop, remainder, total="supply_current"):
    """Each kind of block's mean supply power over the window in uW, the remainder's being the total less
    the others."""
    lines = []
    kinds = []
    for name, _, supply, subcircuit in pins:
        if subcircuit not in kinds:
            kinds.append(subcircuit)
            lines.append(f"let current_{subcircuit} = 0")
        probe = f"current_{name.lower()}_{supply.lower()}"
        lines.append(f"meas tran {probe} avg i({name.lower()}:{supply.lower()}) from={start}n to={stop}n")
        lines.append(f"let current_{subcircuit} = current_{subcircuit} + {probe}")
    lines.append("let current_blocks = 0")
    for kind in kinds:
        lines.append(f"let power_{kind}_uw = current_{kind} * vecmax(v(vdd)) * 1e6")
        lines.append(f"print power_{kind}_uw")
        lines.append(f"let current_blocks = current_blocks + current_{kind}")
    lines.append(f"let power_{remainder}_uw = (-{total} - current_blocks) * vecmax(v(vdd)) * 1e6")
    lines.append(f"print power_{remainder}_uw")
    return lines


def sampled(extra=()):
    """Outputs, and any extra vectors, on a 1 ns grid, the step of tran, so that index n is n ns."""
    return ["linearize v(vdd) " + " ".join([f"v(q{bit})" for bit in range(COLUMNS)] + list(extra)),
            "let half = 0.5 * vecmax(v(vdd))"]


def sample_index(capture):
    return edge_ns(capture) - SAMPLE_BEFORE_NS


def mismatches(capture, word):
    index = sample_index(capture)
    terms = [f"(v(q{bit})[{index}] {'lt' if value else 'gt'} half)" for bit, value in enumerate(bits(word))]
    return " + ".join(terms)


def read_word(capture):
    index = sample_index(capture)
    return " + ".join(f"{1 << bit} * (v(q{bit})[{index}] gt half)" for bit in range(COLUMNS))


def cell_mismatches(edge, row, word, prefix="xdut."):
    """Cells of the row whose stored side is not at least half VDD above the other side."""
    index = sample_index(edge)
    terms = []
    for column, value in enumerate(bits(word)):
        high, low = ("q", "qb") if value else ("qb", "q")
        terms.append(f"((v({cell_node(column, row, high, prefix)})[{index}] - "
                     f"v({cell_node(column, row, low, prefix)})[{index}]) lt half)")
    return " + ".join(terms)


def cell_word(edge, row, prefix="xdut."):
    """The row's word as its cells hold it, a bit being 1 where Q is above QB."""
    index = sample_index(edge)
    return " + ".join(f"{1 << column} * (v({cell_node(column, row, 'q', prefix)})[{index}] gt "
                      f"v({cell_node(column, row, 'qb', prefix)})[{index}])" for column in range(COLUMNS))


def slowest(names, result):
    """The largest of the named measures, as max(a, b) = (a + b + |a - b|) / 2."""
    lines = [f"let {result} = {names[0]}"]
    lines += [f"let {result} = 0.5 * ({result} + {name} + abs({result} - {name}))" for name in names[1:]]
    return lines


def first_match(captures, word, result, missing=99):
    """The number of the first capture that holds word, counted from 1, or missing."""
    lines = ["let found = 0", f"let {result} = 0"]
    for number, capture in enumerate(captures, start=1):
        lines.append(f"let match = (({mismatches(capture, word)}) eq 0)")
        lines.append(f"let {result} = {result} + (found eq 0) * match * {number}")
        lines.append("let found = found + match")
    lines.append(f"let {result} = {result} + (found eq 0) * {missing}")
    return lines


def march():
    reads = 2 * ROWS
    edges = FIRST_ACCESS_EDGE + ROWS + 2 * ROWS + ROWS + 1
    bench = Bench("liven-bank march: checkerboard over its inverse, read and write inverse, read inverse, 50 MHz",
                  edges)
    # every write of both passes flips its cell
    bench.cells = [word ^ 0xFFFF for word in CHECKERBOARD]
    edge = FIRST_ACCESS_EDGE
    for row in range(ROWS):
        bench.access(edge, True, row, CHECKERBOARD[row])
        edge += 1
    for row in range(ROWS):
        bench.access(edge, False, row)
        bench.expect(edge, CHECKERBOARD[row], "bit_errors")
        bench.access(edge + 1, True, row, CHECKERBOARD[row] ^ 0xFFFF)
        edge += 2
    for row in range(ROWS):
        bench.access(edge, False, row)
        bench.expect(edge, CHECKERBOARD[row] ^ 0xFFFF, "bit_errors")
        edge += 1
    assert len(bench.reads) == reads

    # write windows on the far cell: row 0 takes 0xaaaa (bit 15 from 0 to 1), row 1 takes 0x5555
    # (bit 15 from 1 to 0)
    one_start, zero_start = edge_ns(FIRST_ACCESS_EDGE) - 1, edge_ns(FIRST_ACCESS_EDGE + 1) - 1
    bench.saves |= {f"v({cell_node(FAR, 0, 'qb')})", f"v({cell_node(FAR, 1, 'qb')})",
                    f"v(xdut.vgnd_0_{FAR})", f"v(xdut.wl_1_{FAR})"}
    bench.control += ["let qb_low = 0.2 * half", "let qb_high = 1.8 * half"]
    bench.control += ["let qb1_fall = -1",
                      f"meas tran qb1_fall when v({cell_node(FAR, 0, 'qb')})=qb_low fall=1 from={one_start}n"]
    bench.control += [f"meas tran vgnd1_fall when v(xdut.vgnd_0_{FAR})=half fall=1 from={one_start}n",
                      "if qb1_fall ge 0",
                      "  let write1_qb_margin_ns = (vgnd1_fall - qb1_fall) * 1e9",
                      "  print write1_qb_margin_ns",
                      "end"]
    bench.control += ["let qb0_rise = -1",
                      f"meas tran qb0_rise when v({cell_node(FAR, 1, 'qb')})=qb_high rise=1 from={zero_start}n",
                      f"meas tran wl0_fall when v(xdut.wl_1_{FAR})=half fall=1 from={zero_start}n",
                      "if qb0_rise ge 0",
                      "  let write0_qb_margin_ns = (wl0_fall - qb0_rise) * 1e9",
                      "  print write0_qb_margin_ns",
                      "end"]

    # order rules at the far column on the first read and write of the read-modify-write pass;
    # row 0 is written with 0x5555 there, so the odd columns write 0
    read_edge = FIRST_ACCESS_EDGE + ROWS
    write_edge = read_edge + 1
    write_start, read_start = edge_ns(write_edge) - 1, edge_ns(read_edge) - 1
    zero_columns = [column for column in range(COLUMNS) if not (0x5555 >> column) & 1]
    bench.saves |= {f"v(xdut.{line}_{FAR})" for line in ("pch_b", "wden", "sae", "wl_0", "vgnd_0")}
    bench.saves |= {"v(xdut.vgnd_0_0)"} | {f"v(xdut.xcolumn{column}.bl)" for column in zero_columns}
    bench.control += [
        f"meas tran pch_rise when v(xdut.pch_b_{FAR})=half rise=1 from={write_start}n",
        f"meas tran wden_rise when v(xdut.wden_{FAR})=half rise=1 from={write_start}n",
        f"meas tran wden_fall when v(xdut.wden_{FAR})=half fall=1 from={write_start}n",
        f"meas tran pch_fall when v(xdut.pch_b_{FAR})=half fall=1 from={write_start}n",
        f"meas tran vgnd_rise when v(xdut.vgnd_0_0)=half rise=1 from={write_start}n",
        f"meas tran vgnd_fall when v(xdut.vgnd_0_{FAR})=half fall=1 from={write_start}n",
        f"meas tran wl_fall when v(xdut.wl_0_{FAR})=half fall=1 from={write_start}n",
        f"meas tran wl_rise when v(xdut.wl_0_{FAR})=half rise=1 from={write_start}n",
        f"meas tran bl_low when v(xdut.xcolumn{FAR}.bl)=0.1 fall=1 from={write_start}n",
        "let bl_high = 1.8 * half",
        f"meas tran bl_back when v(xdut.xcolumn{FAR}.bl)=bl_high rise=1 from={write_start}n",
        f"meas tran sae_fall_read when v(xdut.sae_{FAR})=half fall=1 from={read_start}n",
        f"meas tran pch_fall_read when v(xdut.pch_b_{FAR})=half fall=1 from={read_start}n",
        f"meas tran wl_fall_read when v(xdut.wl_0_{FAR})=half fall=1 from={read_start}n",
    ]
    peaks = []
    for column in zero_columns:
        peaks.append(f"bl0_peak_{column}")
        bench.control.append(f"meas tran bl0_peak_{column} max v(xdut.xcolumn{column}.bl) "
                             "from=vgnd_rise to=vgnd_fall")
    bench.control += slowest(peaks, "bl0_peak") + [
        "let wden_after_pch_ns = (wden_rise - pch_rise) * 1e9",
        "let pch_after_wden_ns = (pch_fall - wden_fall) * 1e9",
        "let wl_after_vgnd_ns = (wl_fall - vgnd_fall) * 1e9",
        "let wl_after_bl_ns = (wl_rise - bl_low) * 1e9",
        "let pch_after_sae_ns = (pch_fall_read - sae_fall_read) * 1e9",
        "let pch_after_wl_ns = (pch_fall_read - wl_fall_read) * 1e9",
        "let bl0_peak_mv = bl0_peak * 1e3",
        f"let cycle_end_ns = bl_back * 1e9 - {edge_ns(write_edge)}",
        "print wden_after_pch_ns pch_after_wden_ns wl_after_vgnd_ns wl_after_bl_ns",
        "print pch_after_sae_ns pch_after_wl_ns bl0_peak_mv cycle_end_ns",
    ]
    return bench


IDLE_AFTER = 4
IDLE_ROW = 9


def access():
    steps = [(True, 5, 0xFFFF), (True, 9, 0x0000), (True, 3, 0x0000), (True, 3, 1 << FAR),
             (False, 5, 0xFFFF), (False, 9, 0x0000), (False, 5, 0xFFFF), (False, 3, 1 << FAR), (False, 9, 0x0000)]
    bench = Bench("liven-bank access: far '1' after 15 zeros, all-zero row, opposite data, idle edge",
                  FIRST_ACCESS_EDGE + len(steps) + 2)
    bench.cells = [0] * ROWS
    edges = [FIRST_ACCESS_EDGE + index + (index >= IDLE_AFTER) for index in range(len(steps))]
    for edge, (write, row, word) in zip(edges, steps):
        bench.access(edge, write, row, word)
        if not write:
            bench.expect(edge, word, "pattern_errors")

    # after the writes, an edge with CE low that carries WE high, another row and the inverse of the last
    # write's data; the first read of each of the two rows after it shows that the edge left them alone
    _, written, word = steps[IDLE_AFTER - 1]
    bench.access(edges[IDLE_AFTER - 1] + 1, True, IDLE_ROW, word ^ 0xFFFF, enable=0)
    reads = [(index, row) for index, (write, row, _) in enumerate(steps) if index >= IDLE_AFTER and not write]
    for row in (written, IDLE_ROW):
        index = next(index for index, read_row in reads if read_row == row)
        bench.expect(edges[index], steps[index][2], "idle_errors")

    # slowest bit of the reads whose bits all move: 5 to 9, 9 to 5, then 3 after 5
    bench.saves |= {"v(clk)", f"v(xdut.vgnd_9_{FAR})"}
    names = []
    for offset in (5, 6, 7):
        edge = edges[offset]
        start = edge_ns(edge) - 1
        moving = range(COLUMNS - 1) if offset == 7 else range(COLUMNS)
        for bit in moving:
            name = f"access_{offset}_{bit}"
            names.append(name)
            bench.control.append(f"meas tran {name} trig v(clk) val=half rise=1 td={start}n "
                                 f"targ v(q{bit}) val=half cross=1 td={start}n")
    all_zero = edge_ns(edges[5])
    bench.control += slowest(names, "slowest") + [
        "let t_access_ns = slowest * 1e9",
        f"meas tran vgnd_peak max v(xdut.vgnd_9_{FAR}) from={all_zero}n to={all_zero + PERIOD_NS}n",
        "let vgnd_rise_mv = vgnd_peak * 1e3",
        "print t_access_ns vgnd_rise_mv",
    ]
    return bench


def power():
    pairs = 5
    bench = Bench("liven-bank power: alternating write and read of the checkerboard, 50 MHz",
                  FIRST_ACCESS_EDGE + 2 * pairs + 1)
    bench.cells = [0] * ROWS
    for row in range(pairs):
        edge = FIRST_ACCESS_EDGE + 2 * row
        bench.access(edge, True, row, CHECKERBOARD[row])
        bench.access(edge + 1, False, row)
        bench.expect(edge + 1, CHECKERBOARD[row], "read_errors")
    # from the second pair on, whole cycles only
    start, stop = edge_ns(FIRST_ACCESS_EDGE + 2), edge_ns(FIRST_ACCESS_EDGE + 2 * pairs)
    bench.flat = True
    pins = supply_pins()
    bench.saves |= {"i(vdd)"} | {f"i({name.lower()}:{supply.lower()})" for name, _, supply, _ in pins}
    bench.control += [
        f"meas tran supply_current avg i(vdd) from={start}n to={stop}n",
        "let power_uw = -supply_current * vecmax(v(vdd)) * 1e6",
        "print power_uw",
    ] + breakdown(pins, start, stop, unprobed())
    return bench


NEW = [word ^ 0x0F0F for word in RETAINED]
WRITTEN_BEFORE_SLEEP = 2
RESET_ROW = 7
# reads of word 0 from the wake request on: the limit's 4 cycles and one more
WAKE_READS = 5


def wake():
    # Retention and reset isolation are judged on every cell's own nodes, each stored side at least half
    # VDD above the other, at fixed points; the reads that the wake count and the reset need go through
    # the read path, which the march exercises on every row at every corner.
    first_wake = 2
    sleep_edge = first_wake + WAKE_READS + WRITTEN_BEFORE_SLEEP - 1
    second_wake = sleep_edge + 4
    reset_edge = second_wake + 2
    third_wake = reset_edge + 4
    bench = Bench("liven-bank wake: from collapsed VDDP, write on the SLEEP edge, reset in a write",
                  third_wake + 4)
    bench.cells = list(RETAINED)
    bench.saves |= {"v(xdut.vddp)", "v(ready)"}
    expected = list(RETAINED)

    # first wake: SLEEP sampled 0 at edge m, reads of word 0 from m on, then every cell judged
    bench.sleep_from(0, 1, first_wake)
    for edge in range(first_wake, first_wake + WAKE_READS):
        bench.access(edge, False, 0)
    bench.inspect(first_wake + WAKE_READS, expected, "retention_errors")

    # writes, the last one on the SLEEP edge; CE and WE held with inverse data while READY is 0
    for row in range(WRITTEN_BEFORE_SLEEP):
        bench.access(sleep_edge - WRITTEN_BEFORE_SLEEP + 1 + row, True, row, NEW[row])
        expected[row] = NEW[row]
    bench.sleep_from(sleep_edge, 1, second_wake)
    for index, edge in enumerate(range(sleep_edge + 1, second_wake + 2)):
        row = index % WRITTEN_BEFORE_SLEEP
        bench.access(edge, True, row, NEW[row] ^ 0xFFFF)
        # ignored while READY is 0
        del bench.operations[edge]
    # every cell after the second wake, the rows written before and on the SLEEP edge among them
    bench.inspect(reset_edge, expected, "retention_errors")

    # reset pulsed in the middle of a write; every other row must survive
    # The VGND pulse comes later as the supply falls (about 2.0 to 3.3 ns after the edge at 1.98 V, 3.7 to
    # 5.5 ns at 1.62 V), so the reset is aimed at its middle by supply.
    bench.access(reset_edge, True, RESET_ROW, 0x0000)
    bench.params.append(".param reset_aim={supply > 1.9 ? 2.6 : (supply > 1.7 ? 3.3 : 4.6)}")
    pulse = edge_ns(reset_edge)
    release = edge_ns(reset_edge + 1) + 5
    bench.reset += [((pulse, "reset_aim"), 1), ((pulse + 0.1, "reset_aim"), 0), (release, 0), (release + 0.1, 1)]
    # after the wake that follows the reset: the other rows' cells, and one read through the read path
    others = [row for row in range(ROWS) if row != RESET_ROW]
    bench.inspect(third_wake + 2, expected, "reset_errors", others)
    bench.access(third_wake + 2, False, 0)
    bench.expect(third_wake + 2, expected[0], "reset_errors")

    # order of the row's lines as the reset ends the write, at the far cell
    bench.saves |= {f"v(xdut.wl_{RESET_ROW}_{FAR})", f"v(xdut.vgnd_{RESET_ROW}_{FAR})"}
    start = edge_ns(reset_edge) - 1
    bench.control += [
        f"meas tran reset_vgnd_fall when v(xdut.vgnd_{RESET_ROW}_{FAR})=half fall=1 from={start}n",
        f"meas tran reset_wl_fall when v(xdut.wl_{RESET_ROW}_{FAR})=half fall=1 from={start}n",
        "let reset_wl_after_vgnd_ns = (reset_wl_fall - reset_vgnd_fall) * 1e9",
        "print reset_wl_after_vgnd_ns",
    ]

    # order of the clamps' ISO, READY and the first periphery clock edge at the first wake
    bench.saves |= {"v(xdut.iso)", "v(xdut.clkp)"}
    bench.control += [
        f"meas tran wake_iso_fall when v(xdut.iso)=half fall=1 from={edge_ns(first_wake)}n",
        f"meas tran wake_ready_rise when v(ready)=half rise=1 from={edge_ns(first_wake)}n",
        f"meas tran wake_clkp_rise when v(xdut.clkp)=half rise=1 from={edge_ns(first_wake)}n",
        "let ready_after_iso_ns = (wake_ready_rise - wake_iso_fall) * 1e9",
        "let clkp_after_iso_ns = (wake_clkp_rise - wake_iso_fall) * 1e9",
        "print ready_after_iso_ns clkp_after_iso_ns",
    ]

    # wake count: the first capture edge after m that holds word 0
    captures = [first_wake + cycles for cycles in range(1, WAKE_READS + 1)]
    bench.final = first_match(captures, RETAINED[0], "wake_cycles") + ["print wake_cycles"]
    return bench


SLEEP_SETTLE_NS = 200000
SLEEP_WINDOW_CYCLES = 2
SLEEP_STOPPED_WINDOW_NS = 20000


def sleep():
    # VDDP settles from 0 V by leakage alone, so after reset has set the sequencer the clock pauses
    # for a long quiet stretch that the simulator crosses in long steps; the end of that stretch gives
    # the current with CLK stopped, and equal windows of CLK running after it show the figures settled
    reset_edges = 4
    windows = 3
    edges = reset_edges + windows * SLEEP_WINDOW_CYCLES
    bench = Bench("liven-bank sleep: power-down from collapsed VDDP, settled, CLK running at 50 MHz", edges)
    bench.cells = list(RETAINED)
    bench.sleep_from(0, 1)
    bench.clock_pause = (reset_edges, SLEEP_SETTLE_NS)
    bench.stop = edge_ns(edges) + SLEEP_SETTLE_NS
    bench.max_step_ns = 1000
    # the first window after the pause is left out, since the clocked cells start from rest there
    first = edge_ns(reset_edges + SLEEP_WINDOW_CYCLES) + SLEEP_SETTLE_NS - 1
    middle = first + SLEEP_WINDOW_CYCLES * PERIOD_NS
    last = middle + SLEEP_WINDOW_CYCLES * PERIOD_NS
    # CLK stopped low: two equal windows that end 1 us before the clock comes back
    resume = edge_ns(reset_edges) + SLEEP_SETTLE_NS
    stopped = [resume - 1000 - 2 * SLEEP_STOPPED_WINDOW_NS, resume - 1000 - SLEEP_STOPPED_WINDOW_NS, resume - 1000]
    bench.saves |= {"i(vdd)", "v(xdut.vddp)"}
    bench.control += [
        f"meas tran stopped_early avg i(vdd) from={stopped[0]}n to={stopped[1]}n",
        f"meas tran stopped_late avg i(vdd) from={stopped[1]}n to={stopped[2]}n",
        "let sleep_stopped_ua = -stopped_late * 1e6",
        "let stopped_settle_pct = 100 * abs(stopped_late - stopped_early) / abs(stopped_late)",
        "print sleep_stopped_ua stopped_settle_pct",
        f"meas tran current_early avg i(vdd) from={first}n to={middle}n",
        f"meas tran current_late avg i(vdd) from={middle}n to={last}n",
        f"meas tran vddp_early avg v(xdut.vddp) from={first}n to={middle}n",
        f"meas tran vddp_late avg v(xdut.vddp) from={middle}n to={last}n",
        f"meas tran vddp_max max v(xdut.vddp) from={first}n to={last}n",
        "let sleep_current_ua = -current_late * 1e6",
        "let current_settle_pct = 100 * abs(current_late - current_early) / abs(current_late)",
        "let vddp_settle_pct = 100 * abs(vddp_late - vddp_early) / abs(vddp_late)",
        "let vddp_max_v = vddp_max",
        "print sleep_current_ua current_settle_pct vddp_max_v vddp_settle_pct",
    ]
    return bench


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--sequencer", default=SEQUENCER_NETLIST)
    args = parser.parse_args(argv)
    with open(args.sequencer) as handle:
        flops = state_flops(handle.read())
    for name, build in BENCHES.items():
        bench = build()
        bench.sequencer_flops = flops
        with open(os.path.join(args.folder, f"{name}.sp"), "w") as handle:
            handle.write(bench.deck())
    return 0


BENCHES = {"march": march, "access": access, "power": power, "wake": wake, "sleep": sleep}

if __name__ == "__main__":
    sys.exit(main())
