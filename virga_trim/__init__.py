from .instrument import PINS, Instrument
from .procedure import (
    GarbledReadingError,
    MissingReadingError,
    OutOfRangeReadingError,
    TrimError,
    TrimResult,
    choose_code,
    reading_to_current,
    trim,
)

__all__ = [
    "PINS",
    "GarbledReadingError",
    "Instrument",
    "MissingReadingError",
    "OutOfRangeReadingError",
    "TrimError",
    "TrimResult",
    "choose_code",
    "reading_to_current",
    "trim",
]
