"""Fused code of the residual-time-counting channel, from a channel bench run.

The logic gives N, the resets counted in the window Tc, n, the clock cycles
from the end of the window to the next reset, and h, which is 1 where that
reset came after the falling clock edge ahead of the rising edge that caught
it.  The fused code is the number of reset packets per Tc,

    N_out = Tc (N + 1) / T,    T = Tc - 1/f + (n + h/2 - D + 1/4) / f,

where T is the time from frc falling to reset N + 1 and D is the logic's
fixed capture latency.  The reset lies in the half cycle that ends at the
first clock edge after it, rising or falling, and the quarter cycle puts T in
the middle of that half cycle.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

CLOCK_HZ = 20e6
WINDOW_CYCLES = 200
WINDOW_S = WINDOW_CYCLES / CLOCK_HZ
CAPTURE_LATENCY = 2
CENTRING = 0.25
FIT_CURRENT = 5e-9
TABLE = "channel.dat"

# bench channels and their photocurrents
CHANNELS = {"channel": {"a": 2e-9, "b": 5e-9, "c": 20e-9}, "channel_mc": {"a": 20e-9}}
DEAD_INSTANCE = "xch_c"


class RunError(Exception):
    """The run cannot give a figure."""


@dataclass
class Conversion:
    current: float
    pulses: int
    cycles: int
    half: int
    frc_fall: float
    edges: list
    falls: list = ()

    @property
    def elapsed(self):
        return elapsed_time(self.cycles, self.half)

    @property
    def code(self):
        return fused_code(self.pulses, self.cycles, self.half)

    @property
    def true_elapsed(self):
        """Time from frc falling to reset N + 1, taken from the analog pulse edges."""
        later = [edge for edge in self.edges if edge > self.frc_fall]
        if len(later) <= self.pulses:
            raise RunError(f"the {self.current * 1e9:g} nA channel shows {len(later)} resets after frc fell, "
                           f"and the logic counted {self.pulses} before the last one")
        return later[self.pulses] - self.frc_fall

    @property
    def true_code(self):
        return WINDOW_S * (self.pulses + 1) / self.true_elapsed


def elapsed_time(cycles, half):
    return WINDOW_S + (cycles + half / 2 - 1 - CAPTURE_LATENCY + CENTRING) / CLOCK_HZ


def fused_code(pulses, cycles, half):
    return WINDOW_S * (pulses + 1) / elapsed_time(cycles, half)


def line_error(code, current, fit_code):
    """Error of a code against the line through the origin and the code at FIT_CURRENT."""
    return code / (fit_code * current / FIT_CURRENT) - 1


def rounding_extremes(conversion, fit):
    """Errors with the clock rounding of both conversions at either end of its quarter-cycle bound."""
    bound = CENTRING / CLOCK_HZ
    found = []
    for sign in (-1, 1):
        for fit_sign in (-1, 1):
            code = WINDOW_S * (conversion.pulses + 1) / (conversion.true_elapsed + sign * bound)
            fit_code = WINDOW_S * (fit.pulses + 1) / (fit.true_elapsed + fit_sign * bound)
            found.append(line_error(code, conversion.current, fit_code))
    return found


def worst(values):
    return max(values, key=abs)


# waveform table

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RunError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise RunError(f"{path} line {number} has {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RunError(f"{path} line {number} is not numeric") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get("time")
    if time is None or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise RunError(f"{path} has no rising time column")
    return columns


def column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise RunError(f"the waveform has no column {name}")


def crossings(time, values, level, rising=True):
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def final_count(table, name):
    value = column(table, name)[-1]
    if abs(value - round(value)) > 0.05 or value < -0.05:
        raise RunError(f"{name} ends at {value:.3f}, which is no count")
    return int(round(value))


def read_conversion(table, suffix, current, vdd):
    time = table["time"]
    done = crossings(time, column(table, f"done_{suffix}"), 0.5)
    if not done:
        raise RunError(f"the {current * 1e9:g} nA conversion ended without done")
    if final_count(table, f"no_pulse_{suffix}"):
        raise RunError(f"the {current * 1e9:g} nA conversion saw no pulse after its window")
    frc_falls = crossings(time, column(table, f"frc_{suffix}"), vdd / 2, rising=False)
    if not frc_falls:
        raise RunError(f"frc of the {current * 1e9:g} nA channel never fell")
    pulse = column(table, f"pulse_{suffix}")
    half = final_count(table, f"half_cycle_{suffix}")
    if half not in (0, 1):
        raise RunError(f"half_cycle_{suffix} ends at {half}, which is no bit")
    return Conversion(current, final_count(table, f"count_pulses_{suffix}"),
                      final_count(table, f"count_cycles_{suffix}"), half, frc_falls[0],
                      crossings(time, pulse, vdd / 2), crossings(time, pulse, vdd / 2, rising=False))


def dead_time(slow, fast):
    """Packet and dead time from the mean periods of two currents, P = Q / I + T_d."""
    slow_period = WINDOW_S / slow.true_code
    fast_period = WINDOW_S / fast.true_code
    packet = (slow_period - fast_period) / (1 / slow.current - 1 / fast.current)
    return packet, fast_period - packet / fast.current


def first_intervals(conversion):
    """Ramp times of the first two resets, each from the switch opening to the next pulse.

    The first follows the forced reset, which leaves no residue on the input, so
    the second is longer by the residue of a natural reset over the current.
    """
    rises = [edge for edge in conversion.edges if edge > conversion.frc_fall]
    falls = [edge for edge in conversion.falls if edge > conversion.frc_fall]
    if len(rises) < 2 or len(falls) < 2 or not falls[0] < rises[0] < falls[1] < rises[1]:
        raise RunError(f"the {conversion.current * 1e9:g} nA channel shows no two whole intervals after frc fell")
    return rises[0] - falls[0], rises[1] - falls[1]


def dead_parts(table, instance, start, stop, vdd):
    """Mean crossing-to-switch and switch-closed times of the natural resets of a channel instance.

    A reset closing between start and stop counts from the first rise of out
    through vth after the previous opening to rst rising through half supply,
    and stays closed until rst falls through half supply again.
    """
    time = table["time"]
    out, threshold = column(table, f"{instance}.out"), column(table, "vth")
    gate = column(table, f"{instance}.xcore.rst")
    above = crossings(time, [level - reference for level, reference in zip(out, threshold)], 0.0)
    closes = [moment for moment in crossings(time, gate, vdd / 2) if start < moment < stop]
    opens = crossings(time, gate, vdd / 2, rising=False)
    if not closes:
        raise RunError(f"the reset switch of {instance} never closed between {1e6 * start:.3f} and {1e6 * stop:.3f} us")

    delays, widths = [], []
    for close in closes:
        since = max((moment for moment in opens if moment < close), default=start)
        crossing = next((moment for moment in above if since < moment <= close), None)
        opening = next((moment for moment in opens if moment > close), None)
        if crossing is None:
            raise RunError(f"out of {instance} never crossed vth before the reset at {1e6 * close:.3f} us")
        if opening is None:
            raise RunError(f"the reset switch of {instance} never opened after {1e6 * close:.3f} us")
        delays.append(close - crossing)
        widths.append(opening - close)
    return sum(delays) / len(delays), sum(widths) / len(widths)


def average_current(table, name, start, stop):
    """Mean of a supply source's current between two times, sourced current positive."""
    time, current = table["time"], column(table, name)
    inside = [index for index, moment in enumerate(time) if start <= moment <= stop]
    if len(inside) < 2:
        raise RunError(f"the waveform has no samples of {name} between {start} and {stop}")
    charge = sum((time[b] - time[a]) * (current[a] + current[b]) / 2 for a, b in zip(inside, inside[1:]))
    return -charge / (time[inside[-1]] - time[inside[0]])


# figures

def channel_figures(table, vdd):
    conversions = {current: read_conversion(table, suffix, current, vdd) for suffix, current in CHANNELS["channel"].items()}
    fit = conversions[FIT_CURRENT]
    figures = {"code_5n": fit.code, "code_5n_true": fit.true_code}
    for current, name in ((2e-9, "2n"), (20e-9, "20n")):
        conversion = conversions[current]
        logic = line_error(conversion.code, current, fit.code)
        extremes = rounding_extremes(conversion, fit)
        figures[f"code_{name}"] = conversion.code
        figures[f"pulses_{name}"] = conversion.pulses
        figures[f"cycles_{name}"] = conversion.cycles
        figures[f"half_{name}"] = conversion.half
        figures[f"err_{name}_logic_pct"] = 100 * logic
        figures[f"err_{name}_low_pct"] = 100 * min(extremes)
        figures[f"err_{name}_high_pct"] = 100 * max(extremes)
        figures[f"err_{name}_pct"] = 100 * worst([logic, *extremes])
    figures["pulse_err_2n_pct"] = 100 * line_error(conversions[2e-9].pulses, 2e-9, fit.code)

    fast = conversions[20e-9]
    packet, dead = dead_time(fit, fast)
    first, second = first_intervals(fit)
    residue = FIT_CURRENT * (second - first)
    figures.update(packet_fc=1e15 * packet, dead_ns=1e9 * dead, interval1_5n_ns=1e9 * first,
                   interval2_5n_ns=1e9 * second, residue_fc=1e15 * residue, residue_pct=100 * residue / packet)

    # dead time of the 20 nA channel in its three parts
    time = table["time"]
    ends = [moment for moment in crossings(time, column(table, "frc_c"), vdd / 2) if moment > fast.frc_fall]
    if not ends:
        raise RunError("frc of the 20 nA channel never rose after its conversion")
    crossing, closed = dead_parts(table, DEAD_INSTANCE, fast.frc_fall, ends[0], vdd)
    figures.update(dead_crossing_ns=1e9 * crossing, dead_closed_ns=1e9 * closed,
                   dead_recovery_ns=1e9 * (dead - crossing - closed))

    window = crossings(time, column(table, "int_c"), 0.5)
    done = crossings(time, column(table, "done_c"), 0.5)
    if not window:
        raise RunError("INT of the 20 nA channel never rose")
    figures["idd_20n_ua"] = 1e6 * average_current(table, "i(vdd_c)", window[0], done[0])
    return figures


def channel_mc_figures(table, vdd):
    conversion = read_conversion(table, "a", 20e-9, vdd)
    return {"code_20n": conversion.code, "code_20n_true": conversion.true_code, "pulses_20n": conversion.pulses}


def main(argv):
    if len(argv) != 2 or argv[0] not in CHANNELS:
        print(f"usage: python3 -m epiresidualcount.fusion {{{','.join(CHANNELS)}}} RUN_FOLDER", file=sys.stderr)
        return 2
    bench, folder = argv
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise RunError("SIGNOFF_VDD is not set")
        vdd = float(os.environ["SIGNOFF_VDD"])
        table = read_table(Path(folder) / TABLE)
        figures = (channel_figures if bench == "channel" else channel_mc_figures)(table, vdd)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
