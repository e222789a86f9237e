import numpy as np
import pytest

from virga_trim.measure import MeasurementError, spread_pct, window_average, worst_spread_pct

# WINDOW AVERAGE


def test_ramp_averages_to_its_midpoint():
    time = np.array([0.0, 1.0, 2.5, 3.0, 7.0, 10.0])
    assert window_average(time, 2.0 * time, 2.0, 4.0) == pytest.approx(6.0)


def test_step_is_weighted_by_time():
    # 0 until 5, then 1 (a 1 ns edge); a window from 4 to 8 spends 3 of 4 units high
    time = np.array([0.0, 5.0, 5.0 + 1e-9, 10.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert window_average(time, values, 4.0, 8.0) == pytest.approx(0.75, abs=1e-9)


def test_uneven_samples_do_not_bias_the_mean():
    # 101 samples at 1 before t = 1, one at 3 at t = 2; a plain sample mean gives 1.02
    time = np.concatenate((np.linspace(0.0, 1.0, 101), [2.0]))
    values = np.where(time <= 1.0, 1.0, 3.0)
    assert window_average(time, values, 0.0, 2.0) == pytest.approx(1.5)


@pytest.mark.parametrize(
    "time, values, start, end",
    [
        (None, [1.0, 2.0], 0.0, 1.0),
        ([0.0, 1.0], None, 0.0, 1.0),
        ([0.0, 1.0], [1.0, float("nan")], 0.0, 1.0),
        ([0.0, 1.0], [1.0, "high"], 0.0, 1.0),
        ([0.0, 1.0, 2.0], [1.0, 2.0], 0.0, 1.0),
        ([0.0, 2.0, 1.0], [1.0, 2.0, 3.0], 0.0, 1.0),
        ([0.0, 1.0], [1.0, 2.0], 0.5, 1.5),
        ([0.0, 1.0], [1.0, 2.0], 0.8, 0.8),
        ([], [], 0.0, 1.0),
    ],
)
def test_window_average_refuses_bad_input(time, values, start, end):
    with pytest.raises(MeasurementError):
        window_average(time, values, start, end)


# DRIFT SPREAD


def test_spread_against_the_value_at_27_c():
    # (102 - 98) / 100 at 27 C, not against the first or the largest value
    temperatures = [0.0, 27.0, 70.0]
    assert spread_pct(temperatures, [98.0, 100.0, 102.0]) == pytest.approx(4.0)
    assert spread_pct(temperatures, [102.0, 100.0, 98.0]) == pytest.approx(4.0)
    assert spread_pct(temperatures, [100.0, 102.0, 98.0]) == pytest.approx(4.0 / 1.02)


def test_spread_does_not_depend_on_order():
    temperatures = [70.0, 0.0, 27.0, 40.0]
    currents = [103.0, 95.0, 100.0, 101.0]
    assert spread_pct(temperatures, currents) == pytest.approx(8.0)
    assert spread_pct(temperatures[::-1], currents[::-1]) == pytest.approx(8.0)


@pytest.mark.parametrize("first, second", [([100.0, 103.0], [100.0, 95.0]), ([100.0, 95.0], [100.0, 103.0])])
def test_worst_output_in_both_orders(first, second):
    temperatures = [27.0, 70.0]
    assert worst_spread_pct(temperatures, first, second) == pytest.approx(5.0)


@pytest.mark.parametrize(
    "temperatures, currents",
    [
        ([0.0, 27.0, 70.0], None),
        (None, [1.0, 2.0, 3.0]),
        ([0.0, 70.0], [1.0, 2.0]),
        ([0.0, 27.0, 27.0], [1.0, 2.0, 3.0]),
        ([0.0, 27.0, 70.0], [1.0, 2.0]),
        ([0.0, 27.0, 70.0], [1.0, float("nan"), 3.0]),
        ([0.0, 27.0, 70.0], [1.0, 0.0, 3.0]),
        ([0.0, 27.0, 70.0], ["1", "two", "3"]),
    ],
)
def test_spread_refuses_bad_input(temperatures, currents):
    with pytest.raises(MeasurementError):
        spread_pct(temperatures, currents)


def test_worst_spread_fails_on_one_missing_output():
    with pytest.raises(MeasurementError):
        worst_spread_pct([0.0, 27.0], [99.0, 100.0], None)
