import math
from dataclasses import replace
from pathlib import Path

import pytest

from epiresidualcount import fusion, model

CASES = Path(__file__).parent / "cases"
IDEAL = replace(model.NOMINAL, t_d=0.0, t_p=0.0, c_out=0.0, a0=math.inf)


def test_ideal_channel_gives_current_over_packet():
    for current in (2e-9, 5e-9, 20e-9):
        prediction = model.predict(current, IDEAL)
        assert prediction.exact_code == pytest.approx(current * fusion.WINDOW_S / IDEAL.packet, rel=1e-9)


def test_ideal_packet_is_cf_times_swing():
    assert IDEAL.packet == pytest.approx(50e-15 * 0.6, rel=1e-12)


def test_dead_time_alone_gives_its_closed_form():
    dead = replace(IDEAL, t_d=10e-9, t_p=25e-9)
    for current in (2e-9, 20e-9):
        expected = fusion.WINDOW_S / (dead.packet / current + 35e-9)
        assert model.predict(current, dead).exact_code == pytest.approx(expected, rel=1e-9)


def test_handover_follows_output_capacitance_over_gm():
    assert model.NOMINAL.handover == pytest.approx(11.2e-12 * 36e-15 / (50e-15 * 1.3e-3), rel=1e-12)
    doubled = replace(model.NOMINAL, c_out=72e-15)
    assert doubled.handover == pytest.approx(2 * model.NOMINAL.handover, rel=1e-12)


def test_residue_lengthens_every_period_but_the_first():
    residue = replace(IDEAL, residue=0.01 * IDEAL.packet)
    first = residue.first_interval(20e-9)
    assert first == pytest.approx(IDEAL.packet / 20e-9, rel=1e-9)
    assert residue.period(20e-9) == pytest.approx(1.01 * first, rel=1e-9)


def test_counts_follow_the_capture_latency():
    period = 1 / fusion.CLOCK_HZ
    # resets sampled at edges 10 and 197 go into N, the one at edge 198 ends n at 0
    assert model.counts([9.5 * period, 196.5 * period, 197.5 * period]) == (2, 0, 0, False)
    assert model.counts([9.5 * period, 197.5 * period + 30 * period]) == (1, 30, 0, False)
    assert model.counts([]) == (0, model.COUNT_MAX, 0, True)


def test_half_cycle_splits_the_period_at_the_falling_edge():
    period = 1 / fusion.CLOCK_HZ
    assert model.counts([197.4 * period]) == (0, 0, 0, False)
    assert model.counts([197.6 * period]) == (0, 0, 1, False)
    assert model.counts([198 * period]) == (0, 0, 1, False)
    assert model.counts([198.2 * period]) == (0, 1, 0, False)
    # a reset exactly at the falling edge is sampled there
    assert model.counts([197.5 * period]) == (0, 0, 0, False)


def test_half_cycle_is_zero_where_n_saturates():
    period = 1 / fusion.CLOCK_HZ
    last = (model.WINDOW_LAST_EDGE + 1 + model.COUNT_MAX) * period
    assert model.counts([last]) == (0, model.COUNT_MAX, 0, False)
    assert model.counts([last + 0.5 * period]) == (0, model.COUNT_MAX, 0, True)


def test_quantized_code_matches_the_fusion_elapsed_time():
    for current in (2e-9, 5e-9, 20e-9):
        for delay in (0.0, 12e-9, 31e-9, 44e-9):
            prediction = model.predict(current, replace(model.NOMINAL, t_d=model.NOMINAL.t_d + delay))
            elapsed = fusion.elapsed_time(prediction.cycles, prediction.half)
            assert abs(elapsed - prediction.true_elapsed) <= 0.25 / fusion.CLOCK_HZ + 1e-15


def test_dark_channel_saturates():
    prediction = model.predict(0.0, model.NOMINAL)
    assert prediction.no_pulse and prediction.code == 0.0


def test_line_error_sign_follows_dead_time():
    assert model.line_error(model.NOMINAL, 20e-9) < 0
    assert model.line_error(model.NOMINAL, 2e-9) > 0


def test_worst_line_error_takes_the_largest_magnitude():
    low = model.worst_line_error(model.NOMINAL, 20e-9)
    assert low < model.line_error(model.NOMINAL, 20e-9)
    high = model.worst_line_error(model.NOMINAL, 2e-9)
    assert high > 0


def test_printed_parameters_read_back(tmp_path):
    path = tmp_path / "command.log"
    lines = [f"{name} = {value!r}" for name, value in model.printed(model.NOMINAL).items()]
    path.write_text("code_2n = 0.58\n" + "\n".join(lines) + "\nagree_max_pct = 0.1\n")
    read = model.read_parameters(path)
    assert read == model.NOMINAL


@pytest.mark.parametrize("case", ["model_missing_gm.txt", "model_garbled_cf.txt", "model_negative_gm.txt",
                                  "absent.txt"])
def test_bad_parameter_file_fails(case):
    with pytest.raises(model.ParameterError):
        model.read_parameters(CASES / case)
