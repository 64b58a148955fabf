"""Conversions for the logic testbench, with the model's counts for each."""

import math
import random
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from epiresidualcount import model
from epiresidualcount.fusion import CLOCK_HZ, WINDOW_CYCLES

PERIOD_PS = round(1e12 / CLOCK_HZ)
MARGIN_PS = 100
FULL_SCALE = 20e-9
SEED = 7
RANDOM_CASES = 200
HORIZON_S = (WINDOW_CYCLES + model.COUNT_MAX + 4) / CLOCK_HZ

# start offsets in cycles from the done edge before; -1 and -2 reach the
# synchroniser before done and come out of it in idle
STARTS = (0, -1, 3, -2, 1, 0, 8, 2)


class CaseError(Exception):
    """A conversion that the testbench cannot drive unambiguously."""


@dataclass
class Case:
    tag: str
    current: float
    start: int
    reset: int
    width: int
    rises: list
    pulses: int
    cycles: int
    half: int
    no_pulse: bool

    def line(self):
        fields = [self.tag, f"{1e9 * self.current:.6g}", self.start, self.reset, self.width,
                  self.pulses, self.cycles, self.half, int(self.no_pulse), len(self.rises), *self.rises]
        return " ".join(map(str, fields))


def clear_of_edges(time):
    """time in ps moved to at least MARGIN_PS from the nearest clock edge, rising or falling."""
    half = PERIOD_PS // 2
    phase = time % half
    if phase < MARGIN_PS:
        return time + MARGIN_PS - phase
    if phase > half - MARGIN_PS:
        return time - (phase - (half - MARGIN_PS))
    return time


def expected(rises):
    """The model's N, n, h and no_pulse for rises in ps after the clock edge at which frc falls."""
    return model.counts([1e-12 * time for time in rises])


def train(current, parameters, keep=()):
    """Rising reset pulses in ps, up to the one after the reset that ends n.

    Each edge is moved off the clock edges unless it is in keep, where the
    testbench applies it ahead of the clock edge as the model's rule does.
    """
    rises = []
    for time in model.reset_times(current, parameters, HORIZON_S):
        picoseconds = round(1e12 * time)
        rises.append(picoseconds if picoseconds in keep else clear_of_edges(picoseconds))
    later = [index for index, time in enumerate(rises)
             if math.ceil(time / PERIOD_PS) > model.WINDOW_LAST_EDGE]
    return rises[:later[1] + 1] if len(later) > 1 else rises


def make_case(tag, current, parameters, start, reset=-1, keep=()):
    if not -2 <= start <= 64:
        raise CaseError(f"{tag}: start offset {start} is outside -2 to 64 cycles")
    if not (math.isfinite(current) and current >= 0):
        raise CaseError(f"{tag}: current {current} is not a current")
    rises = train(current, parameters, keep)
    width = round(1e12 * parameters.t_p)
    if any(later - earlier <= width for earlier, later in zip(rises, rises[1:])) or rises and rises[0] <= 0:
        raise CaseError(f"{tag}: the reset pulses overlap or come before frc falls")
    pulses, cycles, half, no_pulse = expected(rises)
    if reset >= (WINDOW_CYCLES + cycles) * PERIOD_PS:
        raise CaseError(f"{tag}: rst_n falls after the conversion has ended")
    return Case(tag, current, start, reset, width, rises, pulses, cycles, half, no_pulse)


def placed(target, index, parameters):
    """Current at which reset number index rises exactly target ps after frc falls."""
    low, high = 1e-14, 1e-5
    for _ in range(200):
        middle = math.sqrt(low * high)
        times = model.reset_times(middle, parameters, 2 * target * 1e-12)
        if len(times) > index and times[index] <= target * 1e-12:
            high = middle
        else:
            low = middle
    times = model.reset_times(high, parameters, 2 * target * 1e-12)
    if round(1e12 * times[index]) != target:
        raise CaseError(f"no current puts reset {index} at {target} ps")
    return high


def varied(generator):
    nominal = model.NOMINAL
    packet = nominal.packet
    return replace(nominal,
                   t_p=generator.uniform(15e-9, 40e-9),
                   t_d=generator.uniform(5e-9, 20e-9),
                   v_trip=generator.uniform(1.1, 1.3),
                   comp_offset=generator.gauss(0.0, 5e-3),
                   residue=generator.uniform(-0.03, 0.03) * packet,
                   leakage=generator.uniform(0.0, 20e-12),
                   frc_delay=generator.uniform(0.0, 1 / CLOCK_HZ))


def cases(seed=SEED):
    generator = random.Random(seed)
    starts = iter(STARTS * 64)
    nominal = model.NOMINAL
    found = []

    # dark and the saturation of n
    found.append(make_case("dark", 0.0, nominal, next(starts)))
    found.append(make_case("dark", 0.0, replace(nominal, leakage=2e-12), next(starts)))
    saturation = (model.WINDOW_LAST_EDGE + 1 + model.COUNT_MAX) * PERIOD_PS
    for target in (saturation, saturation + PERIOD_PS // 2, saturation + PERIOD_PS):
        current = placed(target, 0, nominal)
        found.append(make_case("saturation", current, nominal, next(starts), keep={target}))

    # nominal currents from 0.1 nA to ten times full scale
    for current in (0.1e-9, 0.2e-9, 0.5e-9, 1e-9, 2e-9, 5e-9, 10e-9, 20e-9, 50e-9, 100e-9, 200e-9):
        found.append(make_case("nominal", current, nominal, next(starts)))
    smallest = replace(nominal, v_trip=1.1, t_d=5e-9, t_p=15e-9)
    for phase in range(4):
        shifted = replace(smallest, frc_delay=phase * 12.5e-9)
        found.append(make_case("full_scale_x10", 10 * FULL_SCALE, shifted, next(starts)))

    # a reset on both sides of the last counted edge, of INT falling and of
    # the falling edges between them
    for cycles in (196.98, 197, 197.02, 197.48, 197.5, 197.52, 197.98, 198, 198.02, 198.48, 198.5, 198.52,
                   198.98, 199, 199.02, 199.48, 199.5, 199.52, 200):
        target = round(cycles * PERIOD_PS)
        for index in (0, 3, 20):
            parameters = varied(generator)
            current = placed(target, index, parameters)
            found.append(make_case("window_edge", current, parameters, next(starts), keep={target}))

    # rst_n in mid-conversion, then the next conversion as usual
    for cycles in (3, 120, 198, 199, 230):
        reset = cycles * PERIOD_PS + PERIOD_PS // 3
        found.append(make_case("reset", 5e-9, nominal, next(starts), reset=reset))
        found.append(make_case("after_reset", 5e-9, nominal, next(starts)))

    # random currents, parameters and clock phases
    for _ in range(RANDOM_CASES):
        current = math.exp(generator.uniform(math.log(0.1e-9), math.log(10 * FULL_SCALE)))
        found.append(make_case("random", current, varied(generator), next(starts)))
    return found


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m epiresidualcount.logic_cases CASES [SEED]", file=sys.stderr)
        return 2
    path = Path(argv[0])
    try:
        seed = int(argv[1]) if len(argv) == 2 else SEED
        lines = [case.line() for case in cases(seed)]
        path.write_text("\n".join(lines) + "\n")
    except (ValueError, CaseError, OSError) as error:
        print(f"logic_cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
