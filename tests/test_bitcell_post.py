import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import bitcell_post  # noqa: E402

VDD = 1.8
SCRIPT = os.path.join(HERE, "..", "scripts", "bitcell_post.py")
HEADER = " v-sweep        v(xsq.q)       v(xsq.qb)      v(xsqb.qb)     v(xsqb.q)"


def step_inverter(trip, points=901):
    """Ideal inverter switching at trip, sampled with its vertical edge."""
    low = np.linspace(0, trip, points // 2)
    high = np.linspace(trip, VDD, points // 2)
    x = np.concatenate([low, [trip, trip], high])
    y = np.concatenate([np.full(low.size, VDD), [VDD, 0.0], np.zeros(high.size)])
    keep = np.concatenate([[True], np.diff(x) + np.abs(np.diff(y)) > 0])
    return x[keep], y[keep]


def ramp_inverter(start, stop, points=1801):
    """Inverter at VDD up to start and at 0 from stop, linear between."""
    x = np.linspace(0, VDD, points)
    y = np.clip(VDD * (stop - x) / (stop - start), 0, VDD)
    return x, y


def butterfly(qb_trip, q_curve):
    """Curves in the (Q, QB) plane: the QB inverter, and the Q inverter mirrored."""
    curve_qb = step_inverter(qb_trip)
    qb_in, q_out = q_curve
    return curve_qb, (q_out, qb_in)


# two step inverters: the lobes are rectangles, 0.7 V and 0.9 V a side
@pytest.mark.parametrize("qb_trip, q_trip", [(0.7, 0.9), (1.1, 0.9)])
def test_step_inverters_pick_smaller_lobe(qb_trip, q_trip):
    curve_qb, curve_q = butterfly(qb_trip, step_inverter(q_trip))
    sides = sorted(bitcell_post.lobe_sides(curve_qb, curve_q))
    assert sides == pytest.approx([0.7, 0.9], abs=2e-3)
    assert bitcell_post.static_noise_margin(curve_qb, curve_q) == pytest.approx(0.7, abs=2e-3)


# QB steps at 0.8 V, the Q inverter ramps from QB = 0.8 V to 1.0 V.
# Lobe with Q low: side 0.8 V, set by the QB trip. Lobe with Q high: the
# square from (0.8, 0) meets the ramp QB = 1.0 - Q / 9 at side 0.82 V.
def test_ramp_lobes_by_hand():
    curve_qb, curve_q = butterfly(0.8, ramp_inverter(0.8, 1.0))
    sides = sorted(bitcell_post.lobe_sides(curve_qb, curve_q))
    assert sides == pytest.approx([0.80, 0.82], abs=2e-3)


def test_swapped_halves_give_same_margin():
    curve_qb, curve_q = butterfly(0.7, step_inverter(0.9))
    forward = bitcell_post.static_noise_margin(curve_qb, curve_q)
    backward = bitcell_post.static_noise_margin(curve_q, curve_qb)
    assert forward == pytest.approx(backward, abs=1e-6)


# a read upset holds Q above 1.0 V, past the QB trip, so only Q high is stable
def test_monostable_is_not_positive():
    qb_in = np.linspace(0, VDD, 1801)
    q_out = np.clip(VDD - 0.8 * (qb_in - 0.5) / 1.3, 1.0, VDD)
    curve_qb, curve_q = butterfly(0.8, (qb_in, q_out))
    assert bitcell_post.static_noise_margin(curve_qb, curve_q) <= 0


def write_butterfly(path, qb_trip, q_trip, points=901):
    sweep = np.linspace(0, VDD, points)
    qb_out = np.where(sweep < qb_trip, VDD, 0.0)
    q_out = np.where(sweep < q_trip, VDD, 0.0)
    with open(path, "w") as handle:
        handle.write(HEADER + "\n")
        for row in zip(sweep, sweep, qb_out, sweep, q_out):
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def test_script_prints_figure(tmp_path):
    write_butterfly(tmp_path / "butterfly.txt", 0.7, 0.9)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "read_snm_mv"
    assert float(value) == pytest.approx(700, abs=5)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_garbled_file_fails(tmp_path):
    with open(os.path.join(HERE, "cases", "butterfly_garbled.txt")) as source:
        (tmp_path / "butterfly.txt").write_text(source.read())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_wrong_columns_fail(tmp_path):
    write_butterfly(tmp_path / "butterfly.txt", 0.7, 0.9)
    text = (tmp_path / "butterfly.txt").read_text().replace("v(xsqb.q)", "v(xsqb.x)")
    (tmp_path / "butterfly.txt").write_text(text)
    with pytest.raises(ValueError):
        bitcell_post.read_butterfly(tmp_path / "butterfly.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "butterfly.txt").write_text("")
    with pytest.raises(ValueError):
        bitcell_post.read_butterfly(tmp_path / "butterfly.txt")
