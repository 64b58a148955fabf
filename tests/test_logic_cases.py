import math

import pytest

from epiresidualcount import logic_cases, model

PERIOD = logic_cases.PERIOD_PS


def test_counts_of_a_hand_made_train():
    rises = [10 * PERIOD + PERIOD // 2, 100 * PERIOD + PERIOD // 2, 197 * PERIOD, 250 * PERIOD + PERIOD // 2]
    assert logic_cases.expected(rises) == (3, 53, 0, False)
    assert logic_cases.expected([198 * PERIOD]) == (0, 0, 1, False)
    assert logic_cases.expected([]) == (0, model.COUNT_MAX, 0, True)


def test_nominal_20na_by_hand():
    # resets every 1.654 us reach edges 34, 67, 100, 133, 166 and 199
    case = logic_cases.make_case("nominal", 20e-9, model.NOMINAL, 0)
    assert (case.pulses, case.cycles, case.half, case.no_pulse) == (5, 1, 0, False)
    assert [math.ceil(time / PERIOD) for time in case.rises[:6]] == [34, 67, 100, 133, 166, 199]


def test_edges_kept_off_the_clock_unless_asked():
    assert logic_cases.clear_of_edges(5 * PERIOD) == 5 * PERIOD + logic_cases.MARGIN_PS
    assert logic_cases.clear_of_edges(5 * PERIOD - 30) == 5 * PERIOD - logic_cases.MARGIN_PS
    assert logic_cases.clear_of_edges(5 * PERIOD + 400) == 5 * PERIOD + 400
    falling = 5 * PERIOD + PERIOD // 2
    assert logic_cases.clear_of_edges(falling + 30) == falling + logic_cases.MARGIN_PS
    assert logic_cases.clear_of_edges(falling - 30) == falling - logic_cases.MARGIN_PS
    target = 197 * PERIOD
    current = logic_cases.placed(target, 3, model.NOMINAL)
    assert target in logic_cases.train(current, model.NOMINAL, keep={target})
    assert target not in logic_cases.train(current, model.NOMINAL)


def test_case_set_covers_the_corners(tmp_path):
    path = tmp_path / "cases.txt"
    assert logic_cases.main([str(path)]) == 0
    rows = [line.split() for line in path.read_text().splitlines()]
    compared = [row for row in rows if row[3] == "-1"]
    assert len(compared) >= 200
    assert any(row[0] == "dark" and row[8] == "1" for row in rows)
    assert any(float(row[1]) == 200 for row in rows)
    assert {"-2", "-1", "0"} <= {row[2] for row in rows}
    assert sum(row[0] == "reset" for row in rows) >= 2
    assert all(int(row[9]) == len(row) - 10 for row in rows)
    assert sum(row[7] == "1" for row in compared) >= 50 and sum(row[7] == "0" for row in compared) >= 50


def test_bad_input_fails(tmp_path):
    assert logic_cases.main([]) == 2
    assert logic_cases.main([str(tmp_path / "missing" / "cases.txt")]) == 1
    assert logic_cases.main([str(tmp_path / "cases.txt"), "seven"]) == 1
    with pytest.raises(logic_cases.CaseError):
        logic_cases.make_case("early", 5e-9, model.NOMINAL, -3)
    with pytest.raises(logic_cases.CaseError):
        logic_cases.make_case("garbled", math.nan, model.NOMINAL, 0)
