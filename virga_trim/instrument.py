from abc import ABC, abstractmethod

PINS = ("A", "B")


def check_pin(pin):
    if pin not in PINS:
        raise ValueError(f"unknown output pin {pin!r}, expected one of {PINS}")
    return pin


class Instrument(ABC):
    """Tester channel on the trim pins and on the two outputs of one part.

    A connected output is forced to 0.9 V through the 100 kOhm sense resistor in
    place of its next stage, and read_output returns the voltage across that
    resistor in volts.
    """

    @abstractmethod
    def set_code(self, code: int) -> None: ...

    @abstractmethod
    def connect_tester(self, pin: str) -> None: ...

    @abstractmethod
    def disconnect_tester(self, pin: str) -> None: ...

    @abstractmethod
    def wait(self, seconds: float) -> None: ...

    @abstractmethod
    def read_output(self, pin: str) -> float: ...
