from dataclasses import dataclass
from numbers import Real

import numpy as np

from .instrument import Instrument, PINS

# TESTER AND TARGET
SENSE_RESISTANCE = 100e3  # ohm, tester hardware
FORCE_VOLTAGE = 0.9  # V on the pin side of the sense resistor
TARGET_CURRENT = 100e-9
TOLERANCE_PCT = 4.0
SETTLE_TIME = 50e-6  # after a code change (a bit dumps charge onto NC) or a tester move

# TRIM CODE
FIXED_UNITS = 29
READ_CODE = 16
NOMINAL_CODE = 13
CODE_MIN = 0
CODE_MAX = 31

# A computed code more than this many steps outside 0..31 means a broken part
# or a broken connection rather than a part to be clamped, so it is refused.
# The accepted code-16 current is then 66.2 to 214.3 nA.
CODE_OVERSHOOT_LIMIT = 8


class TrimError(Exception):
    pass


class MissingReadingError(TrimError):
    pass


class GarbledReadingError(TrimError):
    pass


class OutOfRangeReadingError(TrimError):
    pass


def reading_to_current(reading):
    if reading is None:
        raise MissingReadingError("no reading")
    if isinstance(reading, (bool, np.bool_)):
        raise GarbledReadingError(f"reading {reading!r} is not a voltage")
    if isinstance(reading, bytes):
        reading = reading.decode("ascii", errors="replace")
    if isinstance(reading, str) and not reading.strip():
        raise MissingReadingError("empty reading")

    try:
        values = np.asarray(reading, dtype=float)
    except (TypeError, ValueError) as error:
        raise GarbledReadingError(f"reading {reading!r} is not a number") from error
    if values.size == 0:
        raise MissingReadingError("empty reading")
    if values.size > 1:
        raise GarbledReadingError(f"reading {reading!r} holds {values.size} values, not one")

    voltage = float(values.reshape(()))
    if np.isnan(voltage):
        raise MissingReadingError("reading is NaN")
    if not np.isfinite(voltage):
        raise OutOfRangeReadingError(f"reading {voltage} V is not finite")

    current = voltage / SENSE_RESISTANCE
    if current <= 0.0:
        raise OutOfRangeReadingError(f"reading {voltage} V gives a non-positive current")
    return current


def raw_code(current_16):
    return TARGET_CURRENT * (FIXED_UNITS + READ_CODE) / current_16 - FIXED_UNITS


def choose_code(current_16):
    if not isinstance(current_16, Real) or not np.isfinite(current_16) or current_16 <= 0.0:
        raise OutOfRangeReadingError(f"code-16 current {current_16!r} A is not a positive number")
    unclamped = raw_code(current_16)
    if not CODE_MIN - CODE_OVERSHOOT_LIMIT <= unclamped <= CODE_MAX + CODE_OVERSHOOT_LIMIT:
        raise OutOfRangeReadingError(
            f"code-16 current {current_16 * 1e9:.2f} nA asks for code {unclamped:.1f}, "
            f"more than {CODE_OVERSHOOT_LIMIT} steps outside {CODE_MIN}..{CODE_MAX}"
        )

    # Half a step rounds up, so the choice never depends on round-half-to-even.
    code = int(np.floor(unclamped + 0.5))
    return int(np.clip(code, CODE_MIN, CODE_MAX))


def error_pct(current):
    return (current - TARGET_CURRENT) / TARGET_CURRENT * 100.0


def within_tolerance(current):
    # The margin only absorbs float rounding at exactly 4 %.
    return abs(error_pct(current)) <= TOLERANCE_PCT + 1e-9


@dataclass(frozen=True)
class TrimResult:
    current_16: float
    code: int
    current_a: float
    current_b: float

    @property
    def raw_code(self):
        return raw_code(self.current_16)

    @property
    def error_a_pct(self):
        return error_pct(self.current_a)

    @property
    def error_b_pct(self):
        return error_pct(self.current_b)

    @property
    def worst_error_pct(self):
        if abs(self.error_b_pct) > abs(self.error_a_pct):
            return self.error_b_pct
        return self.error_a_pct

    @property
    def passed(self):
        return within_tolerance(self.current_a) and within_tolerance(self.current_b)


def trim(instrument: Instrument) -> TrimResult:
    for pin in PINS:
        instrument.disconnect_tester(pin)

    # READ AT CODE 16
    instrument.set_code(READ_CODE)
    instrument.connect_tester("A")
    instrument.wait(SETTLE_TIME)
    current_16 = reading_to_current(instrument.read_output("A"))
    code = choose_code(current_16)

    # VERIFY BOTH OUTPUTS
    instrument.set_code(code)
    instrument.connect_tester("B")
    instrument.wait(SETTLE_TIME)
    current_a = reading_to_current(instrument.read_output("A"))
    current_b = reading_to_current(instrument.read_output("B"))

    for pin in PINS:
        instrument.disconnect_tester(pin)
    return TrimResult(current_16=current_16, code=code, current_a=current_a, current_b=current_b)
