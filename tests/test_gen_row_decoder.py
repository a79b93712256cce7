import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_row_decoder  # noqa: E402


def joined(text):
    return re.sub(r"\n\+", " ", text)


@pytest.fixture(scope="module")
def lines():
    return joined(gen_row_decoder.netlist()).splitlines()


def test_port_order(lines):
    header = next(line for line in lines if line.startswith(".subckt"))
    names = header.split()[2:]
    assert names[:3] == ["VDDP", "VDD", "VSS"]
    names = names[3:]
    assert names[:12] == ["A0", "A0B", "A1", "A1B", "A2", "A2B", "A3", "A3B", "WLEN", "VGEN", "ISO", "ISO_B"]
    assert names[12] == "WL_0_0" and names[13] == "WL_0_1" and names[28] == "WL_1_0"
    assert names[12 + 256] == "VGND_0_0" and names[12 + 511] == "VGND_15_15"
    assert len(names) == 12 + 512


def test_row_select(lines):
    drivers = [line.split() for line in lines if line.startswith("XROW")]
    assert len(drivers) == 16
    for row, fields in enumerate(drivers):
        assert fields[0] == f"XROW{row}"
        assert fields[1] == f"PL{row % 4}" and fields[2] == f"PH{row // 4}"
        assert fields[-1] == "row_driver"
    assert not any(re.search(r"\bm\s*=", line) for line in lines if line.startswith("X"))


def test_predecoder_inputs(lines):
    low = next(line for line in lines if line.startswith("XPRELOW")).split()
    high = next(line for line in lines if line.startswith("XPREHIGH")).split()
    assert low[1:5] == ["A0", "A0B", "A1", "A1B"]
    assert high[1:5] == ["A2", "A2B", "A3", "A3B"]


@pytest.mark.parametrize("kind, ohms", [("WL", 2.2), ("VGND", 0.83)])
def test_ladders(lines, kind, ohms):
    resistors = [line.split() for line in lines if line.startswith(f"R{kind}_7_")]
    assert len(resistors) == 16
    assert resistors[0][1:3] == [f"{kind}_DRV_7", f"{kind}_7_0"]
    assert resistors[15][1:3] == [f"{kind}_7_14", f"{kind}_7_15"]
    assert all(float(fields[3]) == ohms for fields in resistors)
    # the wire capacitance sits in the extracted column
    assert not any(line.startswith(f"C{kind}_") for line in lines)


def test_ladder_with_capacitance():
    lines = gen_row_decoder.ladder("WL", 3, 2.0, 0.5)
    assert lines[:2] == ["RWL_3_0 WL_DRV_3 WL_3_0 2", "CWL_3_0 WL_3_0 VSS 0.5f"]
    assert len(lines) == 32


def test_committed_netlist_is_current():
    committed = (ROOT / "spice" / "row_decoder.spice").read_text()
    assert committed == gen_row_decoder.netlist()


def test_missing_output_argument_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_row_decoder.py")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_unwritable_output_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_row_decoder.py"),
                             "-o", str(tmp_path / "missing" / "row_decoder.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
