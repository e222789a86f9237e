import math

import pytest

from virga_trim import (
    GarbledReadingError,
    Instrument,
    MissingReadingError,
    OutOfRangeReadingError,
    TrimResult,
    choose_code,
    reading_to_current,
    trim,
)
from virga_trim.procedure import SETTLE_TIME, error_pct, within_tolerance

NANO = 1e-9


class FakePart(Instrument):
    """A part whose outputs are (29 + code) units, read through an ideal tester."""

    def __init__(self, unit_a, unit_b=None, readings=None):
        self.unit = {"A": unit_a, "B": unit_a if unit_b is None else unit_b}
        self.readings = list(readings or [])
        self.code = 13
        self.clock = 0.0
        self.code_time = 0.0
        self.connected = {"A": False, "B": False}
        self.connect_time = {"A": 0.0, "B": 0.0}
        self.read_codes = []

    def set_code(self, code):
        assert isinstance(code, int) and 0 <= code <= 31
        if code != self.code:
            self.code = code
            self.code_time = self.clock

    def connect_tester(self, pin):
        if not self.connected[pin]:
            self.connected[pin] = True
            self.connect_time[pin] = self.clock

    def disconnect_tester(self, pin):
        self.connected[pin] = False

    def wait(self, seconds):
        assert seconds > 0
        self.clock += seconds

    def current(self, pin):
        return (29 + self.code) * self.unit[pin]

    def read_output(self, pin):
        assert self.connected[pin], "read without the tester on the pin"
        assert self.clock - self.code_time >= SETTLE_TIME
        assert self.clock - self.connect_time[pin] >= SETTLE_TIME
        self.read_codes.append((pin, self.code))
        if self.readings:
            return self.readings.pop(0)
        return self.current(pin) * 100e3


def part_reading_at_16(current_16, unit_b=None):
    return FakePart(current_16 / 45, unit_b)


# KNOWN ANSWERS


def test_sense_voltage_to_current():
    # 10 mV across 100 kOhm is 100 nA
    assert reading_to_current(0.01) == pytest.approx(100 * NANO, rel=1e-12)
    assert reading_to_current("0.0107") == pytest.approx(107 * NANO, rel=1e-12)


def test_code_16_reads_100_na():
    # 4500 / 100 - 29 = 16
    assert choose_code(100 * NANO) == 16


def test_code_13_from_107_nA():
    # 4500 / (4500 / 42) - 29 = 42 - 29 = 13
    assert choose_code(4500 / 42 * NANO) == 13


def test_low_part_gets_higher_code():
    # 4500 / 90 - 29 = 50 - 29 = 21
    part = part_reading_at_16(90 * NANO)
    result = trim(part)
    assert result.code == 21
    assert part.code == 21
    # unit 2 nA, (29 + 21) * 2 = 100 nA
    assert result.current_a == pytest.approx(100 * NANO, rel=1e-9)
    assert result.passed


def test_high_part_gets_lower_code():
    # 4500 / 110 - 29 = 11.91, rounds to 12
    part = part_reading_at_16(110 * NANO)
    result = trim(part)
    assert result.code == 12
    # unit 110 / 45 nA, (29 + 12) * 110 / 45 = 100.22 nA
    assert result.current_a == pytest.approx(41 * 110 / 45 * NANO, rel=1e-9)
    assert result.error_a_pct == pytest.approx(0.2222, abs=1e-3)


@pytest.mark.parametrize(
    "current_16, code",
    [
        (150.0, 1),  # 30 - 29
        (160.0, 0),  # 28.1 - 29 = -0.9, clamped
        (78.0, 29),  # 57.7 - 29 = 28.7
        (74.0, 31),  # 60.8 - 29 = 31.8, clamped
    ],
)
def test_codes_near_the_ends(current_16, code):
    assert choose_code(current_16 * NANO) == code


def test_code_is_read_from_output_a_only():
    part = FakePart(unit_a=100 / 45 * NANO, unit_b=110 / 45 * NANO)
    result = trim(part)
    assert result.code == 16
    assert part.read_codes == [("A", 16), ("A", 16), ("B", 16)]
    assert result.current_b == pytest.approx(110 * NANO, rel=1e-9)
    assert not result.passed


def test_procedure_leaves_the_tester_off():
    part = part_reading_at_16(95 * NANO)
    trim(part)
    assert part.connected == {"A": False, "B": False}


# VERDICT AND WORST OUTPUT


@pytest.mark.parametrize(
    "current, passes",
    [(103.9, True), (104.0, True), (104.1, False), (96.1, True), (96.0, True), (95.9, False)],
)
def test_verdict_at_four_percent(current, passes):
    assert within_tolerance(current * NANO) is passes
    assert TrimResult(100 * NANO, 16, current * NANO, 100 * NANO).passed is passes
    assert TrimResult(100 * NANO, 16, 100 * NANO, current * NANO).passed is passes


def test_error_sign():
    assert error_pct(104 * NANO) == pytest.approx(4.0)
    assert error_pct(96 * NANO) == pytest.approx(-4.0)


@pytest.mark.parametrize("first, second", [(97.0, 102.0), (102.0, 97.0)])
def test_worst_output_in_both_orders(first, second):
    result = TrimResult(100 * NANO, 16, first * NANO, second * NANO)
    assert result.worst_error_pct == pytest.approx(-3.0)


@pytest.mark.parametrize("first, second", [(100.0, 104.5), (104.5, 100.0), (95.5, 100.0), (100.0, 95.5)])
def test_one_bad_output_fails_in_both_orders(first, second):
    assert not TrimResult(100 * NANO, 16, first * NANO, second * NANO).passed


# BAD READINGS


@pytest.mark.parametrize("reading", [None, float("nan"), "", "   ", [], "nan"])
def test_missing_reading(reading):
    with pytest.raises(MissingReadingError):
        reading_to_current(reading)


@pytest.mark.parametrize("reading", ["abc", "1.2.3", "0.01 V", True, [0.01, 0.02], object()])
def test_garbled_reading(reading):
    with pytest.raises(GarbledReadingError):
        reading_to_current(reading)


@pytest.mark.parametrize("reading", [0.0, -0.01, float("inf")])
def test_impossible_reading(reading):
    with pytest.raises(OutOfRangeReadingError):
        reading_to_current(reading)


@pytest.mark.parametrize("current_16", [60.0, 250.0, 1e-3])
def test_code_far_outside_the_range(current_16):
    # 60 nA asks for 46, 250 nA for -11, both more than 8 steps out
    with pytest.raises(OutOfRangeReadingError):
        choose_code(current_16 * NANO)


def test_accepted_bounds():
    # 66.2 nA asks for 38.98 and 214.3 nA for -8.0, both just inside
    assert choose_code(66.2 * NANO) == 31
    assert choose_code(214.2 * NANO) == 0


def test_missing_first_reading_stops_the_trim():
    part = part_reading_at_16(100 * NANO)
    part.readings = [None]
    with pytest.raises(MissingReadingError):
        trim(part)
    assert part.code == 16


def test_garbled_verify_reading_stops_the_trim():
    part = part_reading_at_16(100 * NANO)
    part.readings = [0.01, "overload"]
    with pytest.raises(GarbledReadingError):
        trim(part)


def test_open_pin_reading_stops_the_trim():
    # an unconnected pin reads about 0 V, far outside the trim range
    part = part_reading_at_16(100 * NANO)
    part.readings = [1e-6]
    with pytest.raises(OutOfRangeReadingError):
        trim(part)


def test_negative_verify_reading_stops_the_trim():
    part = part_reading_at_16(100 * NANO)
    part.readings = [0.01, 0.01, -0.002]
    with pytest.raises(OutOfRangeReadingError):
        trim(part)


def test_result_keeps_the_unclamped_code():
    result = TrimResult(160 * NANO, 0, 100 * NANO, 100 * NANO)
    assert result.raw_code == pytest.approx(4500 / 160 - 29)
    assert math.isfinite(result.worst_error_pct)
