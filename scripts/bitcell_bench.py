#!/usr/bin/env python3
"""Bitcell margins and write timing under the write pulse that the macro's own timing block and row
driver give at the same corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bitcell_post  # noqa: E402
from model_bench import BenchError, Runner, command_paths, figures  # noqa: E402

DECKS = ROOT / "benches" / "bitcell"
EDGES = ("vgnd_rise_s", "vgnd_fall_s", "wl_rise_s", "wl_fall_s")
CELL_FIGURES = ("write0_ok", "write0_qb_margin_ns", "write0_contention_ua", "read_current_ua", "read_300mv_ns",
                "hold_leakage_pa", "write1_margin_mv", "write1_pulse_ns")


def write_pulse(edges):
    """VGND width, WL rise after VGND rise and WL width, in seconds, from the far cell's half-supply edges."""
    missing = [name for name in EDGES if name not in edges]
    if missing:
        raise BenchError(f"no {', '.join(missing)}")
    for name in EDGES:
        if not edges[name] > 0:
            raise BenchError(f"measure {name} failed ({edges[name]})")
    vgnd = edges["vgnd_fall_s"] - edges["vgnd_rise_s"]
    wordline = edges["wl_fall_s"] - edges["wl_rise_s"]
    if not vgnd > 0 or not wordline > 0:
        raise BenchError("an edge of the write pulse came out of order")
    if not edges["wl_fall_s"] > edges["vgnd_fall_s"]:
        raise BenchError("WL fell before VGND in the macro's write")
    return {"tvg": vgnd, "twl_on": edges["wl_rise_s"] - edges["vgnd_rise_s"], "twl": wordline}


def printed(log, names):
    """The figures of names that the deck printed; a figure that it printed twice or garbled is refused."""
    present = [name for name in names if any(line.strip().startswith(f"{name} = ") for line in log.splitlines())]
    return figures(log, present)


def simulate(work, header, netlist):
    runner = Runner(work, header, netlist, DECKS)
    log = runner.run("pulse")
    edges = figures(log, list(EDGES) + ["far_written"])
    pulse = write_pulse(edges)
    (work / "pulse.spice").write_text("".join(f".param {name}={value:.6g}\n" for name, value in pulse.items()))

    values = {"macro_vgnd_pulse_ns": pulse["tvg"] * 1e9,
              "macro_wl_after_vgnd_ns": (edges["wl_fall_s"] - edges["vgnd_fall_s"]) * 1e9,
              "macro_far_written": edges["far_written"]}
    # a write of '0' that fails leaves QB low, and write0_ok says so
    values.update(printed(runner.run("cell", may_fail=("zqb_rise",)), CELL_FIGURES))
    if "write1_margin_mv" not in values:
        raise BenchError("the write-1 margin search printed no margin")
    butterfly = bitcell_post.read_butterfly(str(work / "butterfly.txt"))
    values["read_snm_mv"] = 1000 * bitcell_post.static_noise_margin(*butterfly)
    return values


def main(argv=None):
    work, header, netlist = command_paths(__doc__, argv)
    try:
        values = simulate(work, header, netlist)
    except (BenchError, ValueError, OSError) as error:
        print(f"bitcell bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
