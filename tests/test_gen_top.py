import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_top  # noqa: E402


def instances():
    return {name: (nodes, subcircuit) for name, nodes, subcircuit in gen_top.instances(gen_top.body())}


def resistors():
    return [line.split()[1:3] for line in gen_top.body() if line.startswith("R")]


def root_of(tap):
    """The net at the start of the ladder that reaches tap."""
    upstream = {second: first for first, second in resistors()}
    while tap in upstream:
        tap = upstream[tap]
    return tap


def test_latches_on_their_gated_clocks():
    found = instances()
    latches = {name[len("XLATCH"):]: nodes for name, (nodes, cell) in found.items() if cell == "input_latch"}
    assert sorted(latches) == sorted(["WE", "A0", "A1", "A2", "A3"] + [f"D{bit}" for bit in range(16)])
    for pin, nodes in latches.items():
        line = "CLKW" if pin.startswith("D") else "CLKP"
        assert nodes[0] == pin
        assert root_of(nodes[1]) == line
        assert root_of(nodes[2]) == line + "_B"


def test_every_latch_has_its_own_taps():
    taps = [tap for nodes, cell in instances().values() if cell == "input_latch" for tap in nodes[1:3]]
    assert len(set(taps)) == len(taps)


def test_timing_enable_tied_high():
    nodes, _ = instances()["XTIMING"]
    assert nodes[:2] == ["CLKP", "VDDP"]


def test_sequencer_ports_follow_the_rtl():
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    header = text[text.index("module sequencer"):text.index(");")]
    ports = re.findall(r"\b(?:input|output)\s+logic\s+(\w+)", header)
    nodes, _ = instances()["XSEQUENCER"]
    assert len(nodes) == len(ports) + 2
    assert dict(zip(ports, nodes))["CE"] == "CE"
    assert dict(zip(ports, nodes))["WE"] == "WE"
    assert dict(zip(ports, nodes))["CLKW"] == "CLKW"
    assert dict(zip(ports, nodes))["CLKP_B"] == "CLKP_B"
    assert dict(zip(ports, nodes))["CLKW_B"] == "CLKW_B"
    assert nodes[-2:] == ["VDD", "VSS"]
