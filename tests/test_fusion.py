import math
from bisect import bisect_right
from pathlib import Path

import pytest

from epiresidualcount import fusion

CASES = Path(__file__).parent / "cases"
VDD = 1.8
CLOCK = 1 / fusion.CLOCK_HZ
INT_RISE = 1.5e-6
FRC_FALL = INT_RISE + CLOCK
INT_FALL = INT_RISE + fusion.WINDOW_S
PULSE_WIDTH = 25e-9
EDGE = 0.2e-9
CROSSING = 8e-9
V_REF = 0.6
V_TH = 1.2


def ideal_counts(period, shift=0.0):
    """N, n and h that an ideal logic gives for resets every period after frc falls."""
    edges = [FRC_FALL + k * period - shift for k in range(1, 40)]
    pulses = sum(edge < INT_FALL for edge in edges)
    elapsed = edges[pulses] - FRC_FALL
    halves = round(2 * ((elapsed - fusion.WINDOW_S) * fusion.CLOCK_HZ + 1 + fusion.CAPTURE_LATENCY - 0.25))
    return pulses, halves // 2, halves % 2, edges


def piecewise(points, moments):
    """Values at the given moments of the line through (time, value) points."""
    times = [time for time, _ in points]
    values = []
    for moment in moments:
        index = min(max(bisect_right(times, moment), 1), len(points) - 1)
        (t0, v0), (t1, v1) = points[index - 1], points[index]
        values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
    return values


def ramps(openings, closings, stop):
    """Integrator output that leaves V_REF at each opening and crosses V_TH CROSSING ahead of the next closing."""
    points = [(0.0, V_REF)]
    for opening, closing in zip(openings, closings):
        slope = (V_TH - V_REF) / (closing - CROSSING - opening)
        points += [(opening, V_REF), (closing, V_TH + slope * CROSSING)]
    return points + [(openings[len(closings)], V_REF), (stop, V_REF)]


def waveform(periods, currents=None, stop=22e-6, step=5e-9, shifts=None):
    """A table as the channel deck writes it, with ideal resets every period.

    A shift makes every reset come that much earlier, which shortens only the
    first interval, as a first interval without residue does.
    """
    moments = {round(k * step, 15) for k in range(int(stop / step) + 1)}
    columns = {}
    for suffix, period in periods.items():
        pulses, cycles, half, edges = ideal_counts(period, (shifts or {}).get(suffix, 0.0))
        done_at = edges[pulses] + 4 * CLOCK
        high = [(0.0, FRC_FALL + PULSE_WIDTH)] + [(edge, edge + PULSE_WIDTH) for edge in edges] + [(done_at - CLOCK, stop)]
        for start, end in high:
            moments |= {start - EDGE, start + EDGE, end - EDGE, end + EDGE}
        moments |= {FRC_FALL - EDGE, FRC_FALL + EDGE, done_at - EDGE, done_at + EDGE, INT_RISE - EDGE, INT_RISE + EDGE}
        natural = [edge for edge in edges if edge < done_at - CLOCK]
        openings = [FRC_FALL + PULSE_WIDTH] + [edge + PULSE_WIDTH for edge in natural]
        moments |= set(natural) | set(openings) | {edge - CROSSING for edge in natural}
        columns[suffix] = (pulses, cycles, half, high, done_at, ramps(openings, natural, stop))
    time = sorted(moment for moment in moments if 0 <= moment <= stop)

    def level(moment, start, end, top):
        if moment <= start - EDGE or moment >= end + EDGE:
            return 0.0
        if moment >= start + EDGE and moment <= end - EDGE:
            return top
        rising = moment < start + EDGE
        share = (moment - (start - EDGE)) / (2 * EDGE) if rising else ((end + EDGE) - moment) / (2 * EDGE)
        return top * share

    table = {"time": time, "v(vth)": [V_TH] * len(time)}
    for suffix, (pulses, cycles, half, high, done_at, out) in columns.items():
        table[f"v(pulse_{suffix})"] = [max(level(t, a, b, VDD) for a, b in high) for t in time]
        table[f"v(xch_{suffix}.xcore.rst)"] = table[f"v(pulse_{suffix})"]
        table[f"v(xch_{suffix}.out)"] = piecewise(out, time)
        table[f"v(frc_{suffix})"] = [max(level(t, -1.0, FRC_FALL, VDD), level(t, done_at - CLOCK, stop + 1, VDD)) for t in time]
        table[f"v(int_{suffix})"] = [level(t, INT_RISE, INT_FALL, 1.0) for t in time]
        table[f"v(done_{suffix})"] = [level(t, done_at, stop + 1, 1.0) for t in time]
        table[f"v(no_pulse_{suffix})"] = [0.0] * len(time)
        table[f"v(count_pulses_{suffix})"] = [pulses if t > INT_FALL else 0.0 for t in time]
        table[f"v(count_cycles_{suffix})"] = [cycles if t > done_at - CLOCK else 0.0 for t in time]
        table[f"v(half_cycle_{suffix})"] = [half if t > done_at - CLOCK else 0.0 for t in time]
        if currents:
            table[f"i(vdd_{suffix})"] = [-currents[suffix]] * len(time)
    return table


def write(table, folder):
    names = list(table)
    lines = [" ".join(names)] + [" ".join(f"{table[name][row]:.12e}" for name in names) for row in range(len(table["time"]))]
    (folder / fusion.TABLE).write_text("\n".join(lines) + "\n")
    return folder


def ideal_period(current, packet=30e-15, dead=37e-9):
    return packet / current + dead


# equations

def test_fused_code_known_value():
    # n = 103 puts reset N+1 at 10 us + (103 - 1 - 2 + 1/4) cycles = 15.0125 us, and h = 1
    # half a cycle later
    assert fusion.CAPTURE_LATENCY == 2
    assert fusion.elapsed_time(103, 0) == pytest.approx(15.0125e-6)
    assert fusion.elapsed_time(103, 1) == pytest.approx(15.0375e-6)
    assert fusion.fused_code(0, 103, 0) == pytest.approx(10 / 15.0125)
    assert fusion.fused_code(7, 103, 1) == pytest.approx(80 / 15.0375)


def test_elapsed_time_grows_by_half_cycles():
    assert fusion.elapsed_time(10, 1) - fusion.elapsed_time(10, 0) == pytest.approx(CLOCK / 2)
    assert fusion.elapsed_time(11, 0) - fusion.elapsed_time(10, 1) == pytest.approx(CLOCK / 2)
    assert fusion.elapsed_time(11, 0) - fusion.elapsed_time(10, 0) == pytest.approx(CLOCK)


def test_line_error_order_and_sign():
    assert fusion.line_error(6.0, 20e-9, 1.5) == pytest.approx(0)
    assert fusion.line_error(5.7, 20e-9, 1.5) == pytest.approx(-0.05)
    assert fusion.line_error(1.5, 5e-9, 5.7) != pytest.approx(0)
    assert fusion.line_error(0.63, 2e-9, 1.5) == pytest.approx(0.05)


def test_worst_takes_largest_magnitude_in_either_order():
    assert fusion.worst([-3.0, 2.0]) == -3.0
    assert fusion.worst([2.0, -3.0]) == -3.0
    assert fusion.worst([3.0, -2.0]) == 3.0
    assert fusion.worst([-2.0, 3.0]) == 3.0


def test_crossings_rising_and_falling():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert fusion.crossings(time, values, 0.5) == pytest.approx([0.5])
    assert fusion.crossings(time, values, 0.5, rising=False) == pytest.approx([2.5])
    assert fusion.crossings(time, values, 0.25) == pytest.approx([0.25])


def test_rounding_extremes_bracket_the_true_error():
    fit = fusion.Conversion(5e-9, 1, 0, 0, 0.0, [6e-6, 12.05e-6])
    conversion = fusion.Conversion(20e-9, 6, 0, 0, 0.0, [1.537e-6 * k for k in range(1, 9)])
    true = fusion.line_error(conversion.true_code, 20e-9, fit.true_code)
    extremes = fusion.rounding_extremes(conversion, fit)
    assert min(extremes) < true < max(extremes)
    # each end moves by two quarter cycles over its interval, in both conversions
    spread = 0.25 * CLOCK * (1 / conversion.true_elapsed + 1 / fit.true_elapsed)
    assert max(extremes) - min(extremes) == pytest.approx(2 * spread, rel=0.05)


def test_average_current_of_a_constant_supply():
    table = {"time": [0.0, 1e-6, 2e-6, 3e-6], "i(vdd_c)": [-150e-6] * 4}
    assert fusion.average_current(table, "i(vdd_c)", 0.5e-6, 3e-6) == pytest.approx(150e-6)


# whole runs

def test_channel_run_with_known_periods(tmp_path):
    periods = {"a": ideal_period(2e-9), "b": ideal_period(5e-9), "c": ideal_period(20e-9)}
    folder = write(waveform(periods, currents={"a": 140e-6, "b": 140e-6, "c": 151e-6}), tmp_path)
    table = fusion.read_table(folder / fusion.TABLE)
    figures = fusion.channel_figures(table, VDD)

    assert figures["code_5n_true"] == pytest.approx(fusion.WINDOW_S / periods["b"], rel=1e-4)
    assert figures["code_5n"] == pytest.approx(fusion.WINDOW_S / periods["b"], rel=0.003)
    assert figures["pulses_20n"] == 6
    assert figures["pulses_2n"] == 0
    # dead time costs (30 fC + 5 nA x 37 ns) / (30 fC + 20 nA x 37 ns) - 1 at 20 nA
    expected = (30e-15 + 5e-9 * 37e-9) / (30e-15 + 20e-9 * 37e-9) - 1
    assert figures["err_20n_low_pct"] < 100 * expected < figures["err_20n_high_pct"]
    assert abs(figures["err_20n_pct"]) >= abs(100 * expected)
    assert figures["err_20n_pct"] == pytest.approx(100 * expected, abs=0.3)
    assert figures["pulse_err_2n_pct"] == pytest.approx(-100)
    assert figures["idd_20n_ua"] == pytest.approx(151)
    assert figures["dead_ns"] == pytest.approx(37, abs=0.5)
    assert figures["packet_fc"] == pytest.approx(30, abs=0.1)
    assert figures["residue_fc"] == pytest.approx(0, abs=0.003)
    # 8 ns to the switch and 25 ns closed leave 4 ns of the 37 ns
    assert figures["dead_crossing_ns"] == pytest.approx(8, abs=0.01)
    assert figures["dead_closed_ns"] == pytest.approx(25, abs=0.01)
    assert figures["dead_recovery_ns"] == pytest.approx(4, abs=0.5)


def test_dead_time_and_packet_from_two_currents():
    fit = fusion.Conversion(5e-9, 1, 0, 0, 0.0, [ideal_period(5e-9) * k for k in (1, 2)])
    fast = fusion.Conversion(20e-9, 6, 0, 0, 0.0, [ideal_period(20e-9) * k for k in range(1, 9)])
    packet, dead = fusion.dead_time(fit, fast)
    assert packet == pytest.approx(30e-15, rel=1e-9)
    assert dead == pytest.approx(37e-9, rel=1e-9)
    # a swapped pair must not give the same answer with the sign turned
    assert fusion.dead_time(fast, fit)[1] == pytest.approx(37e-9, rel=1e-9)


def switch_table(delays, widths, start=1e-6, stop=5e-6):
    """One channel's out, vth and rst around three natural resets, with forced resets at both ends."""
    closings = [2e-6, 3e-6, 4e-6][:len(delays)]
    openings = [start + 30e-9] + [closing + width for closing, width in zip(closings, widths)]
    points = [(0.0, V_REF)]
    for opening, closing, delay in zip(openings, closings, delays):
        slope = (V_TH - V_REF) / (closing - delay - opening)
        points += [(opening, V_REF), (closing, V_TH + slope * delay)]
    points += [(openings[-1], V_REF), (6e-6, V_REF)]
    gate = [(0.0, VDD), (openings[0] - EDGE, VDD), (openings[0] + EDGE, 0.0)]
    for closing, opening in zip(closings, openings[1:]):
        gate += [(closing - EDGE, 0.0), (closing + EDGE, VDD), (opening - EDGE, VDD), (opening + EDGE, 0.0)]
    gate += [(stop + 20e-9 - EDGE, 0.0), (stop + 20e-9 + EDGE, VDD), (6e-6, VDD)]
    moments = sorted({round(k * 1e-9, 15) for k in range(6001)} | {time for time, _ in points + gate})
    return {"time": moments, "v(vth)": [V_TH] * len(moments),
            "v(xch_c.out)": piecewise(points, moments), "v(xch_c.xcore.rst)": piecewise(gate, moments)}


def test_dead_parts_of_known_resets():
    table = switch_table([10e-9, 12e-9, 14e-9], [24e-9, 25e-9, 26e-9])
    crossing, closed = fusion.dead_parts(table, "xch_c", 1e-6, 5e-6, VDD)
    assert crossing == pytest.approx(12e-9, abs=0.01e-9)
    assert closed == pytest.approx(25e-9, abs=0.01e-9)


def test_dead_parts_leave_out_the_forced_resets():
    table = switch_table([10e-9], [30e-9])
    assert fusion.dead_parts(table, "xch_c", 1e-6, 5e-6, VDD) == pytest.approx((10e-9, 30e-9), abs=0.01e-9)


def test_dead_parts_without_the_switch_gate_fail():
    table = switch_table([10e-9, 12e-9, 14e-9], [24e-9, 25e-9, 26e-9])
    del table["v(xch_c.xcore.rst)"]
    with pytest.raises(fusion.RunError, match="xch_c.xcore.rst"):
        fusion.dead_parts(table, "xch_c", 1e-6, 5e-6, VDD)


def test_dead_parts_without_a_threshold_crossing_fail():
    table = switch_table([10e-9, 12e-9, 14e-9], [24e-9, 25e-9, 26e-9])
    table["v(vth)"] = [1.5] * len(table["time"])
    with pytest.raises(fusion.RunError, match="never crossed vth"):
        fusion.dead_parts(table, "xch_c", 1e-6, 5e-6, VDD)


def test_dead_parts_without_a_reset_fail():
    table = switch_table([10e-9, 12e-9, 14e-9], [24e-9, 25e-9, 26e-9])
    with pytest.raises(fusion.RunError, match="never closed"):
        fusion.dead_parts(table, "xch_c", 4.5e-6, 5e-6, VDD)


def test_dead_parts_of_a_switch_stuck_closed_fail():
    table = fusion.read_table(CASES / "switch_stuck_closed.dat")
    with pytest.raises(fusion.RunError, match="never opened"):
        fusion.dead_parts(table, "xch_c", 1e-6, 5e-6, VDD)


def test_residue_from_the_first_two_intervals(tmp_path):
    periods = {"a": ideal_period(2e-9), "b": ideal_period(5e-9), "c": ideal_period(20e-9)}
    # 0.3 fC of residue at 5 nA lengthens every natural interval by 60 ns
    table = waveform(periods, currents={"a": 1e-4, "b": 1e-4, "c": 1e-4}, shifts={"b": 60e-9})
    figures = fusion.channel_figures(table, VDD)
    assert figures["interval2_5n_ns"] - figures["interval1_5n_ns"] == pytest.approx(60, abs=0.5)
    assert figures["interval2_5n_ns"] == pytest.approx(1e9 * (periods["b"] - PULSE_WIDTH), abs=0.5)
    assert figures["residue_fc"] == pytest.approx(0.3, abs=0.003)
    assert figures["residue_pct"] == pytest.approx(1.0, abs=0.05)


def test_no_two_intervals_fails():
    conversion = fusion.Conversion(5e-9, 1, 0, 0, 1e-6, [7e-6], [1.025e-6, 7.025e-6])
    with pytest.raises(fusion.RunError, match="two whole intervals"):
        fusion.first_intervals(conversion)


def test_code_within_a_quarter_cycle_for_either_half():
    halves = set()
    for step in range(8):
        period = ideal_period(20e-9) + step * CLOCK / 8
        table = waveform({"a": period})
        figures = fusion.channel_mc_figures(table, VDD)
        conversion = fusion.read_conversion(table, "a", 20e-9, VDD)
        halves.add(conversion.half)
        bound = 0.25 * CLOCK / conversion.true_elapsed
        assert abs(figures["code_20n"] / figures["code_20n_true"] - 1) <= 1.001 * bound
    assert halves == {0, 1}


def test_channel_mc_run(tmp_path):
    period = ideal_period(20e-9)
    folder = write(waveform({"a": period}), tmp_path)
    figures = fusion.channel_mc_figures(fusion.read_table(folder / fusion.TABLE), VDD)
    assert figures["code_20n_true"] == pytest.approx(fusion.WINDOW_S / period, rel=1e-4)
    assert figures["code_20n"] == pytest.approx(fusion.WINDOW_S / period, rel=0.003)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(waveform({"a": ideal_period(20e-9)}), tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert fusion.main(["channel_mc", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(lines["pulses_20n"]), 6)


# broken runs

def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert fusion.main(["channel", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_supply_setting_fails(tmp_path, monkeypatch):
    write(waveform({"a": ideal_period(20e-9)}), tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert fusion.main(["channel_mc", str(tmp_path)]) == 1


def test_unknown_bench_fails(tmp_path):
    assert fusion.main(["loop", str(tmp_path)]) == 2


@pytest.mark.parametrize("case", ["garbled_row.dat", "short_row.dat", "backward_time.dat", "header_only.dat"])
def test_garbled_tables_fail(case):
    with pytest.raises(fusion.RunError):
        fusion.read_table(CASES / case)


def test_conversion_without_done_fails(tmp_path):
    table = waveform({"a": ideal_period(20e-9)})
    table["v(done_a)"] = [0.0] * len(table["time"])
    with pytest.raises(fusion.RunError, match="without done"):
        fusion.channel_mc_figures(table, VDD)


@pytest.mark.parametrize("name", ["count_cycles_a", "half_cycle_a"])
def test_missing_column_fails(name):
    table = waveform({"a": ideal_period(20e-9)})
    del table[f"v({name})"]
    with pytest.raises(fusion.RunError, match=name):
        fusion.channel_mc_figures(table, VDD)


def test_half_cycle_that_is_no_bit_fails():
    table = waveform({"a": ideal_period(20e-9)})
    table["v(half_cycle_a)"][-1] = 2.0
    with pytest.raises(fusion.RunError, match="no bit"):
        fusion.channel_mc_figures(table, VDD)


def test_count_that_is_no_integer_fails():
    table = waveform({"a": ideal_period(20e-9)})
    table["v(count_pulses_a)"][-1] = 5.5
    with pytest.raises(fusion.RunError, match="no count"):
        fusion.channel_mc_figures(table, VDD)


def test_too_few_resets_for_the_count_fails():
    table = waveform({"a": ideal_period(20e-9)})
    table["v(pulse_a)"] = [0.0] * len(table["time"])
    with pytest.raises(fusion.RunError, match="resets"):
        fusion.channel_mc_figures(table, VDD)
