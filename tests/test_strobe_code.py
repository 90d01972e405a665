# Strobe code choice tests

import pytest

from newel.lane import dqs_code, strobe_skew_ps


def test_code_centres_the_strobe_on_the_earliest_run():
    print("strobe code: 10 ps a code, 1270 ps of range")
    delays = [400.0 + 10.0 * code for code in range(128)]
    # Skew 35 ps: 215, 715 or 1215 ps may be added, and 215 is the earliest
    code, target = dqs_code(delays, 35.0)
    assert target == pytest.approx(215.0)
    assert code in (21, 22)


def test_skew_past_half_a_ui_wraps():
    delays = [400.0 + 10.0 * code for code in range(128)]
    code, target = dqs_code(delays, 380.0)
    # 250 - 380 wraps to 370
    assert target == pytest.approx(370.0)
    assert abs(delays[code] - delays[0] - target) <= 5.0


def test_a_run_cut_off_at_code_0_is_skipped():
    print("strobe code: a centre 150 ps above code 0 has no failing codes below it")
    delays = [400.0 + 10.0 * code for code in range(128)]
    code, target = dqs_code(delays, 100.0)
    assert target == pytest.approx(650.0)
    assert code == 65


def test_uneven_table_takes_the_nearest_code_in_either_order():
    print("strobe code: the nearest delay wins whichever side it lies")
    delays = [0.0] * 128
    for code in range(1, 128):
        delays[code] = delays[code - 1] + (6.0 if code % 2 else 14.0)
    code, target = dqs_code(delays, 0.0)
    best = min(range(128), key=lambda index: abs(delays[index] - target))
    assert code == best
    reversed_steps = [0.0] * 128
    for index in range(1, 128):
        reversed_steps[index] = reversed_steps[index - 1] + (14.0 if index % 2 else 6.0)
    code, target = dqs_code(reversed_steps, 0.0)
    assert code == min(range(128), key=lambda index: abs(reversed_steps[index] - target))


def test_short_line_fails():
    with pytest.raises(ValueError):
        dqs_code([0.0, 50.0, 100.0], 0.0)


def test_skew_from_block_delays():
    parameters = {"dqs_receiver_ps": 100.0, "dqs_delay_rise_ps": [500.0, 515.0], "dqs_tree_ps": 350.0,
                  "tx_dqs_minus_dq_ps": -20.0}
    assert strobe_skew_ps(parameters) == pytest.approx(930.0)
    assert strobe_skew_ps(parameters, code=1) == pytest.approx(945.0)
    with pytest.raises(KeyError):
        strobe_skew_ps({"dqs_receiver_ps": 100.0})
