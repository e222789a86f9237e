import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import startup_post  # noqa: E402

HEADER = " time v(vdds) i(vma) i(vmb)\n"
STEP = 0.1e-6


def write_record(path, ramp, vdd, output_a, output_b):
    time = np.arange(0, ramp + 1.05e-3 + STEP / 2, STEP)
    supply = np.minimum(time / ramp, 1.0) * vdd
    rows = np.column_stack((time, supply, output_a(time), output_b(time)))
    with open(path, "w") as handle:
        handle.write(HEADER)
        np.savetxt(handle, rows, fmt="%.15e")


def first_order(final, start, tau):
    return lambda time: np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)


def overshoot(final, start, tau, excess):
    return lambda time: np.where(time > start, final * (1 + excess * np.exp(-(time - start) / tau)), 0.0)


def write_both(directory, fast_a, fast_b, slow_a, slow_b, vdd=1.8):
    write_record(directory / "startup_fast.txt", 10e-6, vdd, fast_a, fast_b)
    write_record(directory / "startup_slow.txt", 1e-3, vdd, slow_a, slow_b)


# KNOWN ANSWERS

def test_first_order_step(tmp_path):
    # enters the 5% band tau*ln(20) after it starts; t0 = ramp*1.62/1.8
    step_fast = first_order(100e-9, 20e-6, 10e-6)
    step_slow = first_order(100e-9, 1.2e-3, 10e-6)
    write_both(tmp_path, step_fast, step_fast, step_slow, step_slow)
    figures = startup_post.startup_figures(tmp_path)
    assert figures["fast_us"] == pytest.approx(20 + 10 * math.log(20) - 9, abs=0.05)
    assert figures["slow_us"] == pytest.approx(1200 + 10 * math.log(20) - 900, abs=0.05)
    assert figures["settled_low_na"] == pytest.approx(100, rel=1e-6)
    assert figures["settled_high_na"] == pytest.approx(100, rel=1e-6)


def test_overshoot_counts_until_it_falls_back(tmp_path):
    fast = overshoot(100e-9, 20e-6, 10e-6, 0.5)
    slow = overshoot(100e-9, 1.2e-3, 10e-6, 0.5)
    write_both(tmp_path, fast, fast, slow, slow)
    figures = startup_post.startup_figures(tmp_path)
    assert figures["fast_us"] == pytest.approx(20 + 10 * math.log(10) - 9, abs=0.05)
    assert figures["slow_us"] == pytest.approx(1200 + 10 * math.log(10) - 900, abs=0.05)


def test_low_supply_corner_starts_at_ramp_end(tmp_path):
    step_fast = first_order(100e-9, 20e-6, 10e-6)
    step_slow = first_order(100e-9, 1.2e-3, 10e-6)
    write_both(tmp_path, step_fast, step_fast, step_slow, step_slow, vdd=1.62)
    figures = startup_post.startup_figures(tmp_path)
    assert figures["fast_us"] == pytest.approx(20 + 10 * math.log(20) - 10, abs=0.05)
    assert figures["slow_us"] == pytest.approx(200 + 10 * math.log(20), abs=0.05)


def test_settled_before_supply_passes_trigger(tmp_path):
    early = first_order(100e-9, 0.5e-3, 10e-6)
    step_fast = first_order(100e-9, 20e-6, 10e-6)
    write_both(tmp_path, step_fast, step_fast, early, early)
    assert startup_post.startup_figures(tmp_path)["slow_us"] == 0


# WORST OF TWO OUTPUTS

@pytest.mark.parametrize("swap", [False, True])
def test_slower_and_extreme_outputs_win(tmp_path, swap):
    quick = first_order(90e-9, 20e-6, 10e-6)
    slow = first_order(110e-9, 20e-6, 30e-6)
    quick_late = first_order(90e-9, 1.2e-3, 10e-6)
    slow_late = first_order(110e-9, 1.2e-3, 30e-6)
    if swap:
        write_both(tmp_path, slow, quick, slow_late, quick_late)
    else:
        write_both(tmp_path, quick, slow, quick_late, slow_late)
    figures = startup_post.startup_figures(tmp_path)
    assert figures["fast_us"] == pytest.approx(20 + 30 * math.log(20) - 9, abs=0.05)
    assert figures["slow_us"] == pytest.approx(1200 + 30 * math.log(20) - 900, abs=0.05)
    assert figures["settled_low_na"] == pytest.approx(90, rel=1e-6)
    assert figures["settled_high_na"] == pytest.approx(110, rel=1e-6)


# FAILING CIRCUITS

def test_dead_output_fails(tmp_path):
    step = first_order(100e-9, 20e-6, 10e-6)
    late = first_order(100e-9, 1.2e-3, 10e-6)
    dead = lambda time: np.full_like(time, 1e-12)  # noqa: E731
    write_both(tmp_path, step, dead, late, late)
    figures = startup_post.startup_figures(tmp_path)
    assert figures["fast_us"] == startup_post.FAIL_US
    assert figures["settled_low_na"] < 0.01


def test_output_that_keeps_moving_fails(tmp_path):
    step = first_order(100e-9, 20e-6, 10e-6)
    late = first_order(100e-9, 1.2e-3, 10e-6)
    ringing = lambda time: 100e-9 * (1 + 0.2 * np.sin(2 * np.pi * time / 30e-6))  # noqa: E731
    write_both(tmp_path, step, step, late, ringing)
    assert startup_post.startup_figures(tmp_path)["slow_us"] == startup_post.FAIL_US


# BAD INPUT

def test_missing_record_fails(tmp_path):
    step = first_order(100e-9, 20e-6, 10e-6)
    write_record(tmp_path / "startup_fast.txt", 10e-6, 1.8, step, step)
    with pytest.raises(FileNotFoundError):
        startup_post.startup_figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    step = first_order(100e-9, 20e-6, 10e-6)
    late = first_order(100e-9, 1.2e-3, 10e-6)
    write_both(tmp_path, step, step, late, late)
    path = tmp_path / "startup_slow.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        startup_post.startup_figures(tmp_path)


def test_wrong_columns_fail(tmp_path):
    step = first_order(100e-9, 20e-6, 10e-6)
    late = first_order(100e-9, 1.2e-3, 10e-6)
    write_both(tmp_path, step, step, late, late)
    path = tmp_path / "startup_fast.txt"
    path.write_text(path.read_text().replace("i(vma) i(vmb)", "i(vmb) i(vma)", 1))
    with pytest.raises(ValueError):
        startup_post.startup_figures(tmp_path)


def test_short_record_fails(tmp_path):
    step = first_order(100e-9, 20e-6, 10e-6)
    late = first_order(100e-9, 1.2e-3, 10e-6)
    write_both(tmp_path, step, step, late, late)
    path = tmp_path / "startup_slow.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:15000]) + "\n")
    with pytest.raises(ValueError):
        startup_post.startup_figures(tmp_path)


def test_script_prints_figures_and_fails_without_data(tmp_path):
    step = first_order(100e-9, 20e-6, 10e-6)
    late = first_order(100e-9, 1.2e-3, 10e-6)
    write_both(tmp_path, step, step, late, late)
    script = ROOT / "benches" / "startup_post.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path)],
                            capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["fast_us", "slow_us", "settled_low_na", "settled_high_na"]

    empty = tmp_path / "empty"
    empty.mkdir()
    result = subprocess.run([sys.executable, str(script), str(empty)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
