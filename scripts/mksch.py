#!/usr/bin/env python3
"""Type out the generated leaf schematics under cells/ (every leaf but the bitcell)."""

import argparse
import os
import sys

KIT = {"n": ("sky130_fd_pr/nfet_01v8.sym", "nfet_01v8"),
       "p": ("sky130_fd_pr/pfet_01v8.sym", "pfet_01v8"),
       "ph": ("sky130_fd_pr/pfet_01v8_hvt.sym", "pfet_01v8_hvt")}

ROW_PITCH = 300
COLUMN_PITCH = 300


def fmt(x):
    return f"{x:.4f}".rstrip("0").rstrip(".")


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "T {typed out by scripts/mksch.py} 40 -80 0 0 0.4 0.4 {}"]
        self.pins = 0
        self.labels = 0
        self.devices = set()
        self.x = 200
        self.y = 0

    def pin(self, kind, name):
        self.pins += 1
        y = 40 * self.pins
        self.lines.append(f"C {{{kind}.sym}} 40 {y} 0 0 {{name=p{self.pins} lab={name}}}")

    def pins_of(self, inputs=(), outputs=(), inouts=()):
        for name in inputs:
            self.pin("ipin", name)
        for name in outputs:
            self.pin("opin", name)
        for name in inouts:
            self.pin("iopin", name)
        self.y = 40 * self.pins + 200

    def text(self, words, x, y, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def lab(self, x, y, right, net):
        self.labels += 1
        rot = "0 1" if right else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} {{name=l{self.labels} lab={net}}}")

    def mos(self, name, kind, x, y, d, g, s, b, w, l, why=None, nf=1):
        if name in self.devices:
            raise ValueError(f"device {name} placed twice")
        self.devices.add(name)
        sym, model = KIT[kind]
        finger = w / nf
        drains = (nf + 1) // 2
        sources = (nf + 2) // 2
        ad, as_ = fmt(drains * finger * 0.29), fmt(sources * finger * 0.29)
        pd, ps = fmt(2 * drains * (finger + 0.29)), fmt(2 * sources * (finger + 0.29))
        self.lines.append(
            f"C {{{sym}}} {x} {y} 0 0 {{name={name} W={fmt(w)} L={fmt(l)} nf={nf} mult=1 ad={ad} as={as_} "
            f"pd={pd} ps={ps} nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X}}")
        if kind == "n":
            self.lab(x + 20, y - 30, True, d)
            self.lab(x - 20, y, False, g)
            self.lab(x + 20, y + 30, True, s)
        else:
            self.lab(x + 20, y - 30, True, s)
            self.lab(x - 20, y, False, g)
            self.lab(x + 20, y + 30, True, d)
        self.lab(x + 20, y, True, b)
        if why:
            self.text(why, x + 60, y - 10, 0.2)

    # automatic placement: a group is a row of devices under its label
    def group(self, title):
        self.y += ROW_PITCH
        self.x = 200
        self.text(title, self.x, self.y - 80)

    def add(self, name, kind, d, g, s, w, l=0.15, why=None, nf=1):
        bulk = "VSS" if kind == "n" else "VDD"
        self.mos(name, kind, self.x, self.y, d, g, s, bulk, w, l, why, nf)
        self.x += COLUMN_PITCH
        if self.x > 200 + 8 * COLUMN_PITCH:
            self.x = 200
            self.y += ROW_PITCH // 2

    def inverter(self, name, a, y, supply, wp, wn, lp=0.15, ln=0.15, why=None, kind_p="p"):
        self.add(f"MP{name}", kind_p, y, a, supply, wp, lp, why)
        self.add(f"MN{name}", "n", y, a, "VSS", wn, ln)

    def nand(self, name, inputs, y, supply, wp, wn, why=None):
        for index, a in enumerate(inputs):
            self.add(f"MP{name}{index}", "p", y, a, supply, wp)
        node = y
        for index, a in enumerate(inputs):
            below = "VSS" if index == len(inputs) - 1 else f"{name}_S{index}"
            self.add(f"MN{name}{index}", "n", node, a, below, wn, why=why if index == 0 else None)
            node = below

    def nor2(self, name, top, bottom, y, supply, wp, wn):
        self.add(f"MP{name}0", "p", f"{name}_S", top, supply, wp)
        self.add(f"MP{name}1", "p", y, bottom, f"{name}_S", wp)
        self.add(f"MN{name}0", "n", y, top, "VSS", wn)
        self.add(f"MN{name}1", "n", y, bottom, "VSS", wn)

    def clocked_inverter(self, name, a, y, enable, enable_b, supply, wp, wn, l=0.15):
        self.add(f"MP{name}", "p", f"{name}_P", a, supply, wp, l)
        self.add(f"MP{name}E", "p", y, enable_b, f"{name}_P", wp)
        self.add(f"MN{name}E", "n", y, enable, f"{name}_N", wn)
        self.add(f"MN{name}", "n", f"{name}_N", a, "VSS", wn, l)

    def write(self, path):
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n")

def ports(sheet, spec):
    kinds = {"in": "ipin", "out": "opin", "io": "iopin"}
    for item in spec.split():
        name, kind = item.split(":")
        sheet.pin(kinds[kind], name)
    sheet.y = 40 * sheet.pins + 200


def precharge(path):
    sh = Sheet()
    ports(sh, "BL:io PCH_B:in SO:in VDD:io VSS:io")
    sh.group("precharge")
    sh.add("MPRE", "p", "BL", "PCH_B", "VDD", 1.5,
           why="restores a fully discharged bitline within 1 ns at ss_hot")
    sh.group("keeper")
    sh.add("MKEEP", "p", "KEEP", "SO", "VDD", 0.42,
           why="minimum, so that the sense output sees a small gate")
    sh.add("MKEEPR", "p", "BL", "VSS", "KEEP", 0.42, 4.0,
           why="always on and long, a few uA: well below the read current, well above 15 cells' leakage")
    sh.write(path)


def sense(path):
    sh = Sheet()
    ports(sh, "BL:in SAE:in SAE_B:in SO:out QLB:out VDDP:io VDD:io VSS:io")
    sh.group("skewed inverter, high trip")
    sh.add("MPSENSE", "p", "SO", "BL", "VDDP", 1.5,
           why="wide against a weak pull-down, so the trip sits near VDDP less a PMOS threshold")
    sh.add("MNSENSE", "n", "SO", "BL", "SENSE_N", 0.42, why="short, so that the bitline carries a small gate")
    sh.add("MNLIMIT", "n", "SENSE_N", "VDDP", "VSS", 0.42, 4.0,
           why="long and always on, so the pull-down stays weak without a long gate on the bitline")
    sh.group("latch, open while SAE")
    sh.clocked_inverter("PASS", "SO", "QL", "SAE", "SAE_B", "VDDP", 0.42, 0.84)
    sh.text("NMOS of PASS and PMOS of OUT strong, since a '0' read is the slow one", 200, sh.y + 100, 0.2)
    sh.inverter("OUT", "QL", "QLB", "VDDP", 2.0, 0.42, why="drives the isolation gate and its wire")
    sh.clocked_inverter("HOLD", "QLB", "QL", "SAE_B", "SAE", "VDDP", 0.42, 0.42)
    sh.write(path)


def out_iso(path):
    sh = Sheet()
    ports(sh, "QLB:in ISO:in Q:out VDD:io VSS:io")
    sh.group("Q = not QLB and not ISO")
    sh.nor2("ISO", "ISO", "QLB", "Q", "VDD", 2.0, 1.0)
    sh.text("QLB falls to 0 when VDDP collapses, so ISO alone sets Q and no input floats", 200, sh.y + 120, 0.2)
    sh.write(path)


def write_driver(path):
    sh = Sheet()
    ports(sh, "BL:io D_L:in WDEN:in ISO_B:in VDDP:io VDD:io VSS:io")
    sh.group("data")
    sh.inverter("DATA", "D_L", "DB", "VDDP", 0.84, 0.42)
    sh.group("pull-down, write 0")
    sh.add("MNPULLEN", "n", "BL", "WDEN", "PULL_N", 3.0,
           why="with its partner, holds the bitline under 100 mV against one cell's contention at ff_hot")
    sh.add("MNPULLD", "n", "PULL_N", "DB", "VSS", 3.0)
    sh.group("pull-up enable on VDD")
    sh.nand("EN", ["WDEN", "ISO_B"], "PULL_B", "VDD", 0.42, 0.84)
    sh.group("pull-up, write 1")
    sh.add("MPPULLD", "p", "PULL_P", "DB", "VDD", 1.0)
    sh.add("MPPULLEN", "p", "BL", "PULL_B", "PULL_P", 1.0,
           why="gated from VDD so that it is off in power-down and the bitline cannot feed VDDP")
    sh.write(path)


HEADER_WIDTH = 400
HEADER_FINGERS = 80
DECAP_COUNT = 20


def power_switch(path):
    sh = Sheet()
    ports(sh, "PWR_B:in ISO_IN:in VDDP:io ISO:out ISO_B:out VDD:io VSS:io")
    sh.group("header gate driver")
    sh.inverter("GATE1", "PWR_B", "HEADER_GB", "VDD", 1.0, 0.5)
    sh.inverter("GATE2", "HEADER_GB", "HEADER_G", "VDD", 4.0, 2.0, why="drives about 0.5 pF of header gate")
    sh.group("header")
    sh.add("MHEAD", "ph", "VDDP", "HEADER_G", "VDD", HEADER_WIDTH, nf=HEADER_FINGERS,
           why="hvt for sleep leakage; 400 um keeps current peaks near 50 mV at ss_hot and refills VDDP in a cycle")
    sh.group("VDDP decoupling")
    for index in range(DECAP_COUNT):
        sh.add(f"MDECAP{index}", "n", "VSS", "VDDP", "VSS", 5.0, 5.0,
               why="thin-oxide gate, 25 um2 each" if index == 0 else None)
    sh.group("isolation buffers")
    sh.inverter("ISOB", "ISO_IN", "ISO_B", "VDD", 2.0, 1.0)
    sh.inverter("ISO", "ISO_B", "ISO", "VDD", 4.0, 2.0, why="drives every clamp and output gate of the macro")
    sh.write(path)


HOLD_STAGES = 3


def input_latch(path):
    sh = Sheet()
    ports(sh, "PIN:in CK:in DL:out DLB:out VDDP:io VDD:io VSS:io")
    sh.group("input gate and hold delay")
    sh.inverter("IN", "PIN", "DELAY0", "VDDP", 0.84, 0.42)
    for stage in range(HOLD_STAGES):
        sh.inverter(f"HOLD{stage}", f"DELAY{stage}", f"DELAY{stage + 1}", "VDDP", 0.42, 0.42, 1.0, 1.0,
                    why="long, so the input arrives after the CLKP insertion delay at every corner" if stage == 0 else None)
    sh.group("local clock")
    sh.inverter("CKB", "CK", "CKB", "VDDP", 0.84, 0.42)
    sh.inverter("CKD", "CKB", "CKD", "VDDP", 0.84, 0.42)
    sh.group("master, open while CK is low")
    sh.clocked_inverter("MPASS", f"DELAY{HOLD_STAGES}", "MASTER", "CKB", "CKD", "VDDP", 0.84, 0.42)
    sh.inverter("MINV", "MASTER", "MASTER_B", "VDDP", 0.84, 0.42)
    sh.clocked_inverter("MHOLD", "MASTER_B", "MASTER", "CKD", "CKB", "VDDP", 0.42, 0.42)
    sh.group("slave, open while CK is high")
    sh.clocked_inverter("SPASS", "MASTER_B", "SLAVE", "CKD", "CKB", "VDDP", 0.84, 0.42)
    sh.inverter("SINV", "SLAVE", "DL", "VDDP", 1.26, 0.64, why="drives the decoder or driver inputs and their wire")
    sh.clocked_inverter("SHOLD", "DL", "SLAVE", "CKB", "CKD", "VDDP", 0.42, 0.42)
    sh.group("complement")
    sh.inverter("COMP", "DL", "DLB", "VDDP", 1.26, 0.64)
    sh.write(path)


# delay stages of the timing chain: a slow rising edge, a fast falling one; a number is the length of a
# long NMOS in the first inverter of a stage, ("p", length) a long PMOS in its second inverter
CHAIN = [("T1", [1.0]), ("T2", [3.0]), ("T3", [3.0, ("p", 2.0)]), ("T4", [4.0, 2.0, ("p", 1.0)]),
         ("T5", [2.0]), ("T6", [1.0]), ("T7", [1.5]), ("T8", [2.0])]


def timing(path):
    sh = Sheet()
    ports(sh, "CLKP:in CE_L:in WE_L:in WE_LB:in ISO:in ISO_B:in CK:out PCH_B:out WLEN:out VGEN:out "
              "WDEN:out SAE:out SAE_B:out VDDP:io VDD:io VSS:io")
    sh.group("clock buffer")
    sh.inverter("CKN", "CLKP", "CK_N", "VDDP", 0.84, 0.42)
    sh.inverter("CK", "CK_N", "CK", "VDDP", 3.0, 1.5, why="22 input latches and their wire")

    sh.group("start pulse, after the CE latch has settled")
    sh.inverter("START0", "CK", "START_D0", "VDDP", 0.42, 0.42, 0.5, 0.5)
    sh.inverter("START1", "START_D0", "START_D1", "VDDP", 0.42, 0.42, 0.5, 0.5)
    sh.inverter("START2", "START_D1", "START_D2", "VDDP", 0.42, 0.42, 0.5, 0.5)
    sh.inverter("START3", "START_D2", "START_D3", "VDDP", 0.42, 0.42, 0.5, 0.5)
    sh.inverter("START4", "START_D3", "START_D4", "VDDP", 0.42, 0.42, 1.0, 1.0,
                why="long, so that the set pulse outlasts the busy latch's regeneration at ff_hot")
    sh.inverter("START5", "START_D4", "START_D5", "VDDP", 0.42, 0.42, 1.0, 1.0)
    sh.inverter("START6", "START_D5", "START_D6", "VDDP", 0.42, 0.42, 1.0, 1.0)
    sh.nand("SET", ["START_D3", "START_D6", "CE_L"], "SET_B", "VDDP", 0.42, 0.84)
    sh.text("CE_L must settle before START_D3 rises; START_D3 high and START_D6 high overlap for three stages", 200,
            sh.y + 100, 0.2)

    sh.group("busy latch, cleared by DONE or ISO")
    sh.nand("BUSY", ["SET_B", "BUSY_B"], "BUSY", "VDDP", 0.42, 0.84)
    sh.nand("CLEAR", ["DONE_B", "ISO_B", "BUSY"], "BUSY_B", "VDDP", 0.42, 0.84)
    sh.inverter("ACTN", "BUSY", "ACT_N", "VDDP", 0.84, 0.42)
    sh.inverter("ACT", "ACT_N", "ACT", "VDDP", 1.68, 0.84)

    sh.group("delay chain")
    previous = "ACT"
    for tap, lengths in CHAIN:
        for index, length in enumerate(lengths):
            out = tap if index == len(lengths) - 1 else f"{tap}_{index}"
            if isinstance(length, tuple):
                sh.inverter(f"{tap}A{index}", previous, f"{out}_SLOW", "VDDP", 0.84, 0.42)
                sh.inverter(f"{tap}B{index}", f"{out}_SLOW", out, "VDDP", 0.84, 0.42, lp=length[1],
                            why="long PMOS, so that the window also stretches where PMOS is slow")
            else:
                sh.inverter(f"{tap}A{index}", previous, f"{out}_SLOW", "VDDP", 0.84, 0.42, ln=length,
                            why=f"long NMOS sets about {int(160 * length)} ps at tt" if index == 0 else None)
                sh.inverter(f"{tap}B{index}", f"{out}_SLOW", out, "VDDP", 0.84, 0.42)
            previous = out
    sh.inverter("DONE", "T8", "DONE_B", "VDDP", 0.84, 0.42)
    for tap in ("T3", "T4", "T5", "T6", "T7"):
        sh.inverter(f"{tap}N", tap, f"{tap}_B", "VDDP", 0.84, 0.42)

    sh.group("precharge off from ACT to T7")
    sh.nand("PCH", ["ACT", "T7_B"], "PCH_N", "VDDP", 0.84, 0.84)
    sh.inverter("PCHD", "PCH_N", "PCH_B", "VDDP", 4.0, 2.0, why="16 precharge gates and 13 fF of line")
    sh.add("MCLAMPPCH", "n", "PCH_B", "ISO", "VSS", 0.84, why="holds the precharge on in power-down")

    sh.group("write drivers on from T1 to T6")
    sh.nand("WD", ["WE_L", "T1", "T6_B"], "WDEN_N", "VDDP", 0.84, 1.26)
    sh.inverter("WDD", "WDEN_N", "WDEN", "VDDP", 4.0, 2.0, why="16 write drivers and 13 fF of line")
    sh.add("MCLAMPWD", "n", "WDEN", "ISO", "VSS", 0.84)

    sh.group("wordline enable from T2 to T5, to T4 in a read")
    sh.nand("RDEND", ["T4", "WE_LB"], "READ_END_B", "VDDP", 0.42, 0.42)
    sh.text("a read ends its wordline as the sense latch closes, so that read-0 bitlines stop discharging", 200,
            sh.y + 100, 0.2)
    sh.nand("WLE", ["T2", "T5_B", "READ_END_B"], "WLEN_N", "VDDP", 0.84, 1.26)
    sh.inverter("WLED", "WLEN_N", "WLEN", "VDDP", 2.0, 1.0)

    sh.group("VGND pulse from T2 to T3, writes only")
    sh.nand("VGE", ["WE_L", "T2", "T3_B"], "VGEN_N", "VDDP", 0.84, 1.26)
    sh.inverter("VGED", "VGEN_N", "VGEN", "VDDP", 2.0, 1.0)

    sh.group("sense enable from T2 to T4, reads only")
    sh.nand("SAE", ["WE_LB", "T2", "T4_B"], "SAE_N", "VDDP", 0.84, 1.26)
    sh.inverter("SAED", "SAE_N", "SAE", "VDDP", 2.0, 1.0)
    sh.inverter("SAEB", "SAE", "SAE_B", "VDDP", 2.0, 1.0)
    sh.write(path)

def predecoder(path, sizes):
    sh = Sheet()
    for name in ["A0", "A0B", "A1", "A1B"]:
        sh.pin("ipin", name)
    for k in range(4):
        sh.pin("opin", f"P{k}")
    for name in ["VDDP", "VDD", "VSS"]:
        sh.pin("iopin", name)
    literals = {0: ("A0B", "A1B"), 1: ("A0", "A1B"), 2: ("A0B", "A1"), 3: ("A0", "A1")}
    for k in range(4):
        x = 200 + 700 * k
        first, second = literals[k]
        out, bar, mid = f"P{k}", f"P{k}_B", f"P{k}_MID"
        sh.text(f"line {k}", x, 300)
        sh.mos(f"MP{k}A", "p", x, 380, bar, first, "VDDP", "VDD", sizes["nand_p"], 0.15)
        sh.mos(f"MP{k}B", "p", x + 300, 380, bar, second, "VDDP", "VDD", sizes["nand_p"], 0.15)
        sh.mos(f"MN{k}A", "n", x, 500, bar, first, mid, "VSS", sizes["nand_n"], 0.15)
        sh.mos(f"MN{k}B", "n", x, 600, mid, second, "VSS", "VSS", sizes["nand_n"], 0.15)
        sh.mos(f"MP{k}O", "p", x, 720, out, bar, "VDDP", "VDD", sizes["inv_p"], 0.15)
        sh.mos(f"MN{k}O", "n", x, 820, out, bar, "VSS", "VSS", sizes["inv_n"], 0.15)
    sh.write(path)


def row_driver(path, s):
    sh = Sheet()
    for name in ["PA", "PB", "WLEN", "VGEN", "ISO", "ISO_B"]:
        sh.pin("ipin", name)
    for name in ["WL", "VGND"]:
        sh.pin("opin", name)
    for name in ["VDDP", "VDD", "VSS"]:
        sh.pin("iopin", name)

    def gate_chain(prefix, x0, y0, enable, iso, sel_b, sel, drv_b, out, sz):
        n1, n2, pmid = f"{prefix}_N1", f"{prefix}_N2", f"{prefix}_PMID"
        why = sz["why"]
        # nand3, enable on top of the stack
        sh.mos(f"MP{prefix}E", "p", x0, y0, sel_b, enable, "VDDP", "VDD", s["nand_p"], 0.15)
        sh.mos(f"MP{prefix}A", "p", x0 + 300, y0, sel_b, "PA", "VDDP", "VDD", s["nand_p"], 0.15)
        sh.mos(f"MP{prefix}B", "p", x0 + 600, y0, sel_b, "PB", "VDDP", "VDD", s["nand_p"], 0.15)
        sh.mos(f"MN{prefix}E", "n", x0, y0 + 120, sel_b, enable, n1, "VSS", s["nand_n"], 0.15, s["nand_why"])
        sh.mos(f"MN{prefix}A", "n", x0, y0 + 220, n1, "PA", n2, "VSS", s["nand_n"], 0.15)
        sh.mos(f"MN{prefix}B", "n", x0, y0 + 320, n2, "PB", "VSS", "VSS", s["nand_n"], 0.15)
        # nor2 with the isolation input
        sh.mos(f"MP{prefix}I", "p", x0 + 900, y0, pmid, iso, "VDDP", "VDD", sz["nor_p"], 0.15, why.get("nor_p"))
        sh.mos(f"MP{prefix}S", "p", x0 + 900, y0 + 100, sel, sel_b, pmid, "VDD", sz["nor_p"], 0.15)
        sh.mos(f"MN{prefix}S", "n", x0 + 900, y0 + 220, sel, sel_b, "VSS", "VSS", sz["nor_n"], 0.15)
        sh.mos(f"MN{prefix}I", "n", x0 + 900, y0 + 320, sel, iso, "VSS", "VSS", sz["nor_n"], 0.15, why.get("nor_n"))
        # predriver and driver
        sh.mos(f"MP{prefix}D", "p", x0 + 1300, y0, drv_b, sel, "VDDP", "VDD", sz["pre_p"], 0.15, why.get("pre_p"))
        sh.mos(f"MN{prefix}D", "n", x0 + 1300, y0 + 120, drv_b, sel, "VSS", "VSS", sz["pre_n"], 0.15, why.get("pre_n"))
        sh.mos(f"MP{prefix}O", "p", x0 + 1700, y0, out, drv_b, "VDDP", "VDD", sz["drv_p"], 0.15, why.get("drv_p"))
        sh.mos(f"MN{prefix}O", "n", x0 + 1700, y0 + 120, out, drv_b, "VSS", "VSS", sz["drv_n"], 0.15, why.get("drv_n"))

    sh.text("wordline gate and driver", 200, 300)
    gate_chain("WL", 200, 380, "WLEN", "ISO_D", "WL_SEL_B", "WL_SEL", "WL_DRV_B", "WL", s["wl"])
    sh.text("virtual ground gate and driver", 200, 900)
    gate_chain("VG", 200, 980, "VGEN", "ISO", "VG_SEL_B", "VG_SEL", "VG_DRV_B", "VGND", s["vg"])

    sh.text("isolation delay on VDD", 200, 1500)
    sh.mos("MPISO", "ph", 200, 1580, "ISO_D", "ISO_B", "VDD", "VDD", s["iso_p"], s["iso_pl"], s["iso_pwhy"])
    sh.mos("MNISO", "n", 200, 1700, "ISO_D", "ISO_B", "VSS", "VSS", s["iso_n"], s["iso_l"], s["iso_why"])
    sh.text("clamps", 1100, 1500)
    sh.mos("MCVG", "n", 1100, 1580, "VGND", "ISO", "VSS", "VSS", s["clamp_vg"], 0.15, s["clamp_why"])
    sh.mos("MCWL", "n", 1100, 1700, "WL", "ISO_D", "VSS", "VSS", s["clamp_w"], 0.15)
    sh.write(path)


ROW = dict(
    nand_p=0.42, nand_n=0.84,
    nand_why="small, because each enable line carries the gates of all 16 rows",
    wl=dict(nor_p=1.68, nor_n=0.42, pre_p=1.68, pre_n=0.84, drv_p=4.5, drv_n=2.0,
            why=dict(nor_p="series pair, four times the pull-down for a balanced select edge",
                     pre_p="fanout near 2.6 into the WL driver",
                     drv_p="charges 16 cell gates and 13 fF of wire within the WL budget")),
    vg=dict(nor_p=4.0, nor_n=1.26, pre_p=12.0, pre_n=5.0, drv_p=30.0, drv_n=40.0,
            why=dict(nor_p="series pair, since the rising select only starts the VGND pulse",
                     nor_n="pulls the select down fast when ISO rises, so that VGND falls before WL",
                     pre_p="fanout near 4 into the 70 um driver, wide for the VGND fall at slow PMOS",
                     pre_n="VGND rises through this device and the driver PMOS",
                     drv_p="16 write-0 cells draw about 0.8 mA, and the far VGND must stay within 150 mV of VDDP",
                     drv_n="1 mA of all-zero read current must lift the far VGND by under 30 mV at ff_hot, "
                           "wire included")),
    iso_p=0.42, iso_pl=1.0, iso_n=0.42, iso_l=0.5,
    iso_why="long for sleep leakage",
    iso_pwhy="slow on purpose, so that the WL gate and clamp act after those of VGND when ISO rises",
    clamp_w=0.84, clamp_vg=6.0,
    clamp_why="wide to hold VGND under 50 mV at wake, while the driver PMOS is partly on as VDDP ramps",
)
PRE = dict(nand_p=0.84, nand_n=0.84, inv_p=2.0, inv_n=1.0)


CELLS = {
    "precharge": precharge,
    "sense": sense,
    "out_iso": out_iso,
    "write_driver": write_driver,
    "power_switch": power_switch,
    "input_latch": input_latch,
    "timing": timing,
    "predecoder": lambda path: predecoder(path, PRE),
    "row_driver": lambda path: row_driver(path, ROW),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("cells", nargs="*", help="default: every generated cell")
    args = parser.parse_args(argv)
    for name in args.cells or CELLS:
        if name not in CELLS:
            parser.error(f"no generated cell named {name}")
        CELLS[name](os.path.join(args.folder, f"{name}.sch"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
