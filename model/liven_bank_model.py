"""Read access time and bit-failure probability of the liven-bank macro.

The access time is that of the slowest read, a '0' on the far cell of row 15 with the opposite value
in the sense latch, from CLK at half supply to Q at half supply. It covers one column, one row
driver, the timing block and the sequencer's clock gate; the input latches, the predecoders and the
supply grid of the whole macro are left out.
"""

import math
from dataclasses import dataclass, fields

BITS = 256
# beyond 30 sigma the tail is taken from its asymptotic series
ASYMPTOTIC_Z = 30


@dataclass(frozen=True)
class Blocks:
    # sequencer clock gate, CLK to CLKP (path deck)
    clock_gate_s: float
    # timing block, CLKP through the clock buffer and busy latch to WLEN (path deck)
    timing_s: float
    # row driver and row wire, WLEN to the far WL (path deck)
    wordline_s: float
    # bitline wire (the column's extraction)
    bitline_wire_f: float
    # cells, precharge, sense and write driver on the bitline (path deck)
    bitline_devices_f: float
    supply_v: float
    # sense inverter trip (sweep deck)
    sense_trip_v: float
    # cell read current less the keeper's, half-way down the swing (sweep deck)
    read_current_a: float
    # sense inverter and latch, bitline at the trip to QLB (sense deck)
    sense_s: float
    # output isolation gate into the Q wire and a kit flop, QLB to Q (sense deck)
    output_s: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{field.name}: not a number ({value!r})")
            if value <= 0:
                raise ValueError(f"{field.name}: {value} is not positive")
        if self.sense_trip_v >= self.supply_v:
            raise ValueError(f"sense trip {self.sense_trip_v} V is not below the supply {self.supply_v} V")

    @classmethod
    def from_mapping(cls, values):
        missing = [field.name for field in fields(cls) if field.name not in values]
        if missing:
            raise ValueError(f"missing {', '.join(missing)}")
        return cls(**{field.name: values[field.name] for field in fields(cls)})


def clock_path(blocks):
    return blocks.clock_gate_s + blocks.timing_s


def bitline_capacitance(blocks):
    return blocks.bitline_wire_f + blocks.bitline_devices_f


def sense_swing(blocks):
    return blocks.supply_v - blocks.sense_trip_v


def bitline_time(capacitance, swing, current):
    return capacitance * swing / current


def bitline_development(blocks):
    return bitline_time(bitline_capacitance(blocks), sense_swing(blocks), blocks.read_current_a)


def access_time(blocks):
    return clock_path(blocks) + blocks.wordline_s + bitline_development(blocks) + blocks.sense_s + blocks.output_s


def agreement_pct(model, simulated):
    if not simulated > 0 or not math.isfinite(model):
        raise ValueError(f"cannot compare {model} with {simulated}")
    return 100 * abs(model - simulated) / simulated


def failure_probability(mean, sigma):
    """Gaussian tail below zero of one margin of one cell."""
    if not (math.isfinite(mean) and math.isfinite(sigma)) or sigma <= 0:
        raise ValueError(f"margin {mean} with sigma {sigma}")
    return 0.5 * math.erfc(mean / (sigma * math.sqrt(2)))


def failure_log10(mean, sigma):
    """log10 of the same tail, which stays finite where the tail itself underflows."""
    if not (math.isfinite(mean) and math.isfinite(sigma)) or sigma <= 0:
        raise ValueError(f"margin {mean} with sigma {sigma}")
    z = mean / sigma
    if z < ASYMPTOTIC_Z:
        return math.log10(0.5 * math.erfc(z / math.sqrt(2)))
    series = 1 - 1 / z ** 2 + 3 / z ** 4 - 15 / z ** 6
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def cell_failure(probabilities):
    """A cell fails when any of its margins fails, the margins taken as independent."""
    survive = 1.0
    for probability in probabilities:
        if not 0 <= probability <= 1:
            raise ValueError(f"probability {probability}")
        survive *= 1 - probability
    return 1 - survive


def cell_failure_log10(logs):
    """log10 of cell_failure for margins given as log10 of their tails."""
    highest = max(logs)
    if highest > -12:
        return math.log10(cell_failure([10 ** value for value in logs]))
    # the union of rare failures is their sum
    return highest + math.log10(sum(10 ** (value - highest) for value in logs))


def array_failure_log10(cell_log, bits=BITS):
    if cell_log > -12:
        return math.log10(array_failure(10 ** cell_log, bits))
    return cell_log + math.log10(bits)


def array_failure(probability, bits=BITS):
    if not 0 <= probability <= 1:
        raise ValueError(f"probability {probability}")
    if probability == 1:
        return 1.0
    # expm1 and log1p keep a tail of 1e-20 from rounding to zero
    return -math.expm1(bits * math.log1p(-probability))
