import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import compliance_post  # noqa: E402

HEADER = " time v(force) i(vma1) i(vmb2)\n"
STAIR = [round(0.3 + 0.05 * k, 2) for k in range(21)]


def staircase(levels=STAIR, dwell=60e-6):
    corners_time = [0.0, 400e-6]
    corners_force = [levels[0], levels[0]]
    for k in range(1, len(levels)):
        start = 400e-6 + (k - 1) * dwell
        corners_time += [start + 1e-6, start + dwell]
        corners_force += [levels[k], levels[k]]
    time = np.union1d(np.arange(0, corners_time[-1], 0.5e-6), corners_time)
    force = np.interp(time, corners_time, corners_force)
    steps = np.array(corners_time[2::2]) - 1e-6
    return time, force, steps


def write_stair(path, output_a, output_b, **options):
    """A staircase with 1 us edges and a 5% kick after every step that dies in 3 us."""
    time, force, steps = staircase(**options)
    since_step = np.full_like(time, np.inf)
    for step in steps:
        since_step = np.where(time > step, time - step, since_step)
    kick = 1 + 0.05 * np.exp(-since_step / 3e-6)
    rows = np.column_stack((time, force, output_a(force) * kick, output_b(force) * kick))
    with open(path, "w") as handle:
        handle.write(HEADER)
        np.savetxt(handle, rows, fmt="%.15e")


def sloped(slope):
    return lambda volts: 94e-9 * (1 + slope * (volts - 0.9))


def deviation_of(tmp_path, output_a, output_b, **options):
    write_stair(tmp_path / "compliance.txt", output_a, output_b, **options)
    waveforms = compliance_post.read_waveforms(tmp_path / "compliance.txt", compliance_post.COLUMNS)
    return compliance_post.deviation_pct(*compliance_post.level_currents(waveforms))


# KNOWN ANSWERS

def test_linear_output_conductance(tmp_path):
    # 0.5%/V reaches 0.3% at 0.3 V, which lies 0.6 V from the reference
    assert deviation_of(tmp_path, sloped(0.005), sloped(0.005)) == pytest.approx(0.3, abs=1e-4)


def test_knee_at_the_low_end(tmp_path):
    knee = lambda volts: 94e-9 * np.where(volts < 0.325, 0.98, 1.0)  # noqa: E731
    assert deviation_of(tmp_path, knee, knee) == pytest.approx(2.0, abs=1e-4)


# WORST OF TWO OUTPUTS

@pytest.mark.parametrize("swap", [False, True])
def test_worse_output_wins(tmp_path, swap):
    outputs = (sloped(0.005), sloped(-0.02))
    if swap:
        outputs = outputs[::-1]
    assert deviation_of(tmp_path, *outputs) == pytest.approx(1.2, abs=1e-4)


# FAILING CIRCUITS AND BAD INPUT

def test_dead_output_fails(tmp_path):
    dead = lambda volts: np.full_like(volts, 1e-12)  # noqa: E731
    assert deviation_of(tmp_path, sloped(0.005), dead) == compliance_post.FAIL_PCT


@pytest.mark.parametrize("levels", [STAIR[:-1], STAIR[1:], [v for v in STAIR if v != 0.9]])
def test_missing_level_fails(tmp_path, levels):
    with pytest.raises(ValueError, match="never holds"):
        deviation_of(tmp_path, sloped(0.005), sloped(0.005), levels=levels)


def test_short_dwell_reads_nothing(tmp_path):
    with pytest.raises(ValueError, match="never holds"):
        deviation_of(tmp_path, sloped(0.005), sloped(0.005), dwell=40e-6)


def test_missing_and_garbled_records_fail(tmp_path):
    script = ROOT / "benches" / "compliance_post.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""

    write_stair(tmp_path / "compliance.txt", sloped(0.005), sloped(0.005))
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.startswith("deviation_pct = 0.3")

    path = tmp_path / "compliance.txt"
    path.write_text(path.read_text().replace("e-08", "nan", 1))
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
