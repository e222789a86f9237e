import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_case(name):
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / name)],
        cwd=ROOT, capture_output=True, text=True, timeout=120, check=True,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(gain|return_dc)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# Hand values: T = g_forward * R_diode * g_return * R_forward at low frequency,
# positive when the forward stage sinks current as the diode node rises. A
# conductance on the drain side adds to the diode side's: 0.5 / (1 + 0.5).
@pytest.mark.parametrize("name, gain, return_dc", [
    ("loop_known_lowpass.sp", 1e-6 * 1e6 * 0.5e-6 * 1e6, 0.5),
    ("loop_known_negative.sp", 1e-6 * 1e6 * 0.2e-6 * 1e6, -0.2),
    ("loop_known_drain_load.sp", 0.5 / (1 + 0.5), 0.5 / (1 + 0.5)),
])
def test_low_frequency_loops(name, gain, return_dc):
    figures = run_case(name)
    assert figures["gain"] == pytest.approx(gain, rel=0.02)
    assert figures["return_dc"] == pytest.approx(return_dc, rel=0.02)


def test_peak_is_taken_over_frequency():
    # the tank is a short at DC and leaves R_forward alone at 10 kHz
    figures = run_case("loop_known_resonant.sp")
    assert figures["gain"] == pytest.approx(1e-6 * 1e6 * 0.8e-6 * 1e6, rel=0.02)
    assert abs(figures["return_dc"]) < 1e-3


def test_rejected_operating_point_fails():
    figures = run_case("loop_known_not_started.sp")
    assert figures["gain"] == 99
    assert "return_dc" not in figures
