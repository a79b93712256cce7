import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import power_sweep  # noqa: E402


def make_run(root, vdd, total, parts=None, header=None, log=None):
    folder = root / "spec" / "power" / f"tt_vdd_{vdd}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text((header or f"* run at tt, {vdd} V, 27 C") + "\n.end\n")
    if parts is None:
        parts = {"column": 0.6 * total, "timing": 0.4 * total}
    lines = [f"power_uw = {total}"] + [f"power_{name}_uw = {value}" for name, value in parts.items()]
    (folder / "run.log").write_text(log if log is not None else "\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("order", [(1.62, 1.8, 1.98), (1.98, 1.62, 1.8)])
def test_known_answer_by_rising_supply(tmp_path, order):
    power = {1.62: 290.0, 1.8: 360.0, 1.98: 440.0}
    for vdd in order:
        make_run(tmp_path, vdd, power[vdd])
    runs = power_sweep.load(tmp_path, [1.62, 1.8, 1.98])
    assert [supply for supply, _ in runs] == [1.62, 1.8, 1.98]
    assert [figures["power_uw"] for _, figures in runs] == [290.0, 360.0, 440.0]
    text = power_sweep.table(runs)
    assert text.splitlines()[3] == "vdd_v,power_uw,power_column_uw,power_timing_uw"
    assert text.splitlines()[4] == "1.62,290.00,174.00,116.00"
    assert text.splitlines()[6] == "1.98,440.00,264.00,176.00"


def test_curve_written(tmp_path):
    make_run(tmp_path, 1.62, 290.0)
    make_run(tmp_path, 1.98, 440.0)
    path = tmp_path / "curve.png"
    power_sweep.curve(power_sweep.load(tmp_path, [1.62, 1.98]), 300.0, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("case", ["garbled", "missing_total", "parts_off", "header", "no_log"])
def test_bad_run_fails(tmp_path, case):
    make_run(tmp_path, 1.8, 360.0)
    if case == "garbled":
        make_run(tmp_path, 1.62, 290.0, log="power_uw = 2x90\npower_column_uw = 290\n")
    elif case == "missing_total":
        make_run(tmp_path, 1.62, 290.0, log="power_column_uw = 290\n")
    elif case == "parts_off":
        make_run(tmp_path, 1.62, 290.0, parts={"column": 145.0})
    elif case == "header":
        make_run(tmp_path, 1.62, 290.0, header="* run at tt, 1.8 V, 27 C")
    else:
        (make_run(tmp_path, 1.62, 290.0) / "run.log").unlink()
    with pytest.raises(ValueError):
        power_sweep.load(tmp_path, [1.62, 1.8])


def test_one_run_is_no_curve(tmp_path):
    make_run(tmp_path, 1.8, 360.0)
    with pytest.raises(ValueError):
        power_sweep.load(tmp_path, [1.8])


def test_missing_supply_fails(tmp_path):
    make_run(tmp_path, 1.62, 290.0)
    make_run(tmp_path, 1.98, 440.0)
    with pytest.raises(ValueError):
        power_sweep.load(tmp_path, [1.62, 1.8, 1.98])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        power_sweep.load(tmp_path / "none", [1.8, 1.98])


def test_limit_from_the_limits_file(tmp_path):
    limits = Path(__file__).resolve().parents[1] / "signoff" / "liven_bank.limits.toml"
    assert power_sweep.power_limit(limits) == 300.0
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]]\nname = \"other\"\nmax = 1\n")
    with pytest.raises(ValueError):
        power_sweep.power_limit(garbled)
