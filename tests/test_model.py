import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import liven_bank_model as model  # noqa: E402

BLOCKS = dict(clock_gate_s=0.1e-9, timing_s=1.9e-9, wordline_s=0.2e-9, bitline_wire_f=20e-15,
              bitline_devices_f=30e-15, supply_v=1.8, sense_trip_v=1.0, read_current_a=40e-6,
              sense_s=0.4e-9, output_s=0.05e-9)


def blocks(**changes):
    return model.Blocks(**{**BLOCKS, **changes})


def test_clock_path_adds_gate_and_timing():
    assert model.clock_path(blocks()) == pytest.approx(2.0e-9)


def test_bitline_capacitance_adds_wire_and_devices():
    assert model.bitline_capacitance(blocks()) == pytest.approx(50e-15)


def test_sense_swing_is_supply_less_trip():
    assert model.sense_swing(blocks()) == pytest.approx(0.8)
    assert model.sense_swing(blocks(sense_trip_v=1.2)) == pytest.approx(0.6)


def test_bitline_time():
    # 50 fF through 0.8 V at 40 uA
    assert model.bitline_time(50e-15, 0.8, 40e-6) == pytest.approx(1.0e-9)
    assert model.bitline_time(50e-15, 0.8, 80e-6) == pytest.approx(0.5e-9)


def test_access_time_sums_the_path():
    # 0.1 + 1.9 + 0.2 + 1.0 + 0.4 + 0.05 ns
    assert model.access_time(blocks()) == pytest.approx(3.65e-9)
    assert model.access_time(blocks(read_current_a=20e-6)) == pytest.approx(4.65e-9)
    assert model.access_time(blocks(sense_trip_v=1.4)) == pytest.approx(3.15e-9)


def test_agreement_is_relative_to_the_simulation():
    assert model.agreement_pct(3.0e-9, 4.0e-9) == pytest.approx(25)
    assert model.agreement_pct(5.0e-9, 4.0e-9) == pytest.approx(25)
    assert model.agreement_pct(4.0e-9, 5.0e-9) == pytest.approx(20)
    with pytest.raises(ValueError):
        model.agreement_pct(3.0e-9, 0)
    with pytest.raises(ValueError):
        model.agreement_pct(math.nan, 3.0e-9)


def test_failure_probability_is_the_gaussian_tail():
    assert model.failure_probability(0, 0.01) == pytest.approx(0.5)
    assert model.failure_probability(0.03, 0.01) == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.failure_probability(-0.03, 0.01) == pytest.approx(1 - 1.3499e-3, rel=1e-6)
    assert model.failure_probability(0.06, 0.01) == pytest.approx(9.8659e-10, rel=1e-3)
    with pytest.raises(ValueError):
        model.failure_probability(0.03, 0)
    with pytest.raises(ValueError):
        model.failure_probability(math.nan, 0.01)


def test_cell_fails_on_either_margin():
    assert model.cell_failure([0.1, 0.2]) == pytest.approx(0.28)
    assert model.cell_failure([0.2, 0.1]) == pytest.approx(0.28)
    assert model.cell_failure([1e-9, 0]) == pytest.approx(1e-9)
    with pytest.raises(ValueError):
        model.cell_failure([0.1, 1.5])


def test_array_of_256_bits():
    assert model.array_failure(0.01) == pytest.approx(1 - 0.99 ** 256)
    assert model.array_failure(1e-12) == pytest.approx(256e-12, rel=1e-6)
    assert model.array_failure(1e-12, bits=16) == pytest.approx(16e-12, rel=1e-6)
    assert model.array_failure(0) == 0
    assert model.array_failure(1) == 1
    with pytest.raises(ValueError):
        model.array_failure(-0.1)


def test_missing_input_fails():
    values = dict(BLOCKS)
    del values["read_current_a"]
    with pytest.raises(ValueError, match="read_current_a"):
        model.Blocks.from_mapping(values)


@pytest.mark.parametrize("name, value", [("sense_s", "0.4n"), ("read_current_a", math.nan),
                                         ("wordline_s", None), ("bitline_wire_f", -1e-15),
                                         ("output_s", 0), ("timing_s", True)])
def test_garbled_input_fails(name, value):
    with pytest.raises(ValueError, match=name):
        model.Blocks.from_mapping({**BLOCKS, name: value})


def test_trip_at_or_above_the_supply_fails():
    with pytest.raises(ValueError, match="trip"):
        blocks(sense_trip_v=1.8)


def test_tail_in_log10():
    assert model.failure_log10(0.03, 0.01) == pytest.approx(math.log10(1.3499e-3), abs=1e-4)
    assert model.failure_log10(0.06, 0.01) == pytest.approx(math.log10(9.8659e-10), abs=1e-4)
    assert model.failure_log10(-0.03, 0.01) == pytest.approx(math.log10(1 - 1.3499e-3), abs=1e-6)


def test_tail_series_meets_the_exact_tail():
    # at 35 sigma the exact tail is still a normal double
    exact = math.log10(0.5 * math.erfc(35 / math.sqrt(2)))
    assert model.failure_log10(0.35, 0.01) == pytest.approx(exact, abs=1e-6)
    assert model.failure_log10(0.30, 0.01) == pytest.approx(math.log10(0.5 * math.erfc(30 / math.sqrt(2))), abs=1e-6)


def test_tail_far_beyond_a_double():
    # ln of the tail at 60 sigma is -1800 less ln(60 sqrt(2 pi)) to leading order
    assert model.failure_log10(0.6, 0.01) == pytest.approx((-1800 - math.log(60 * math.sqrt(2 * math.pi))) / math.log(10),
                                                            abs=1e-3)
    assert model.failure_log10(0.6, 0.01) < model.failure_log10(0.5, 0.01)


def test_cell_and_array_in_log10():
    assert model.cell_failure_log10([-20, -20]) == pytest.approx(-20 + math.log10(2))
    assert model.cell_failure_log10([-30, -20]) == pytest.approx(-20, abs=1e-9)
    assert model.cell_failure_log10([-20, -30]) == pytest.approx(-20, abs=1e-9)
    assert model.cell_failure_log10([-1, -2]) == pytest.approx(math.log10(1 - 0.9 * 0.99))
    assert model.array_failure_log10(-20) == pytest.approx(-20 + math.log10(256))
    assert model.array_failure_log10(-2) == pytest.approx(math.log10(1 - 0.99 ** 256))
