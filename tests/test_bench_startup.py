import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import startup_post  # noqa: E402

HEADER = " time v(vdds) i(vma) i(vmb) off_drop kick\n"
STEP = 0.1e-6


def leak(value):
    return lambda time: np.full_like(time, value)


def write_record(path, ramp, vdd, output_a, output_b, off_drop=leak(12e-6), kick=leak(1.5e-6)):
    time = np.arange(0, ramp + 1.05e-3 + STEP / 2, STEP)
    supply = np.minimum(time / ramp, 1.0) * vdd
    rows = np.column_stack((time, supply, output_a(time), output_b(time), off_drop(time), kick(time)))
    with open(path, "w") as handle:
        handle.write(HEADER)
        np.savetxt(handle, rows, fmt="%.15e")


def first_order(final, start, tau):
    return lambda time: np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)


def overshoot(final, start, tau, excess):
    return lambda time: np.where(time > start, final * (1 + excess * np.exp(-(time - start) / tau)), 0.0)


def spike(base, at, width, height):
    return lambda time: base(time) + np.where(abs(time - at) < width / 2, height, 0.0)


def write_both(directory, fast_a, fast_b, slow_a, slow_b, vdd=1.8, fast_levels=(), slow_levels=()):
    write_record(directory / "startup_fast.txt", 10e-6, vdd, fast_a, fast_b, *fast_levels)
    write_record(directory / "startup_slow.txt", 1e-3, vdd, slow_a, slow_b, *slow_levels)


def write_steps(directory):
    step = first_order(100e-9, 20e-6, 10e-6)
    late = first_order(100e-9, 1.2e-3, 10e-6)
    write_both(directory, step, step, late, late)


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


# PIN PEAK

def test_peak_of_overshoot(tmp_path):
    # 100 nA with 50 % overshoot decaying from 20 us, sampled every 0.1 us
    fast = overshoot(100e-9, 20e-6, 10e-6, 0.5)
    slow = overshoot(100e-9, 1.2e-3, 10e-6, 0.2)
    write_both(tmp_path, fast, fast, slow, slow)
    figures = startup_post.startup_figures(tmp_path)
    assert figures["peak_fast_na"] == pytest.approx(150, rel=0.01)
    assert figures["peak_slow_na"] == pytest.approx(120, rel=0.01)


def test_peak_ignores_spike_before_trigger(tmp_path):
    # t0 = 9 us on the fast ramp and 900 us on the slow one at 1.8 V
    step = first_order(100e-9, 20e-6, 10e-6)
    late = first_order(100e-9, 1.2e-3, 10e-6)
    write_both(tmp_path, spike(step, 5e-6, 1e-6, 5e-6), step,
               spike(late, 850e-6, 10e-6, 5e-6), late)
    figures = startup_post.startup_figures(tmp_path)
    assert figures["peak_fast_na"] == pytest.approx(100, rel=1e-3)
    assert figures["peak_slow_na"] == pytest.approx(100, rel=1e-3)


def test_peak_counts_spike_after_trigger(tmp_path):
    step = first_order(100e-9, 20e-6, 10e-6)
    late = first_order(100e-9, 1.2e-3, 10e-6)
    write_both(tmp_path, step, spike(step, 9.5e-6, 0.5e-6, 2e-6), late, late)
    assert startup_post.startup_figures(tmp_path)["peak_fast_na"] == pytest.approx(2000, rel=1e-3)


def test_peak_at_low_supply_counts_from_ramp_end(tmp_path):
    # at 1.62 V the ramp passes the trigger only at its end, 10 us
    step = first_order(100e-9, 20e-6, 10e-6)
    late = first_order(100e-9, 1.2e-3, 10e-6)
    write_both(tmp_path, spike(step, 9.5e-6, 0.5e-6, 2e-6), step, late, late, vdd=1.62)
    assert startup_post.startup_figures(tmp_path)["peak_fast_na"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_higher_pin_sets_peak(tmp_path, swap):
    high = overshoot(100e-9, 20e-6, 10e-6, 0.8)
    low = overshoot(100e-9, 20e-6, 10e-6, 0.3)
    high_late = overshoot(100e-9, 1.2e-3, 10e-6, 0.6)
    low_late = overshoot(100e-9, 1.2e-3, 10e-6, 0.1)
    if swap:
        write_both(tmp_path, low, high, low_late, high_late)
    else:
        write_both(tmp_path, high, low, high_late, low_late)
    figures = startup_post.startup_figures(tmp_path)
    assert figures["peak_fast_na"] == pytest.approx(180, rel=0.01)
    assert figures["peak_slow_na"] == pytest.approx(160, rel=0.01)


# START-UP BLOCK STATE

def test_levels_read_in_settled_window(tmp_path):
    # OFF 1.2 V below VDD and S at 0.6 V during the kick, then 30 mV and 20 mV
    # until 0.9 ms after the ramp, then 4 mV and 2 mV
    def level(ramp, kick, early, late):
        return lambda time: np.where(time < ramp + 50e-6, kick,
                                     np.where(time < ramp + 0.9e-3, early, late))
    step = first_order(100e-9, 20e-6, 10e-6)
    late = first_order(100e-9, 1.2e-3, 10e-6)
    write_both(tmp_path, step, step, late, late,
               fast_levels=(level(10e-6, 1.2, 0.03, 0.004), level(10e-6, 0.6, 0.02, 0.002)),
               slow_levels=(level(1e-3, 1.2, 0.03, 0.004), level(1e-3, 0.6, 0.02, 0.002)))
    figures = startup_post.startup_figures(tmp_path)
    for ramp in ("fast", "slow"):
        assert figures[f"off_drop_{ramp}_v"] == pytest.approx(0.004, rel=1e-6)
        assert figures[f"kick_{ramp}_v"] == pytest.approx(0.002, rel=1e-6)
    assert figures["off_drop_v"] == pytest.approx(0.004, rel=1e-6)
    assert figures["kick_v"] == pytest.approx(0.002, rel=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_larger_level_wins(tmp_path, swap):
    step = first_order(100e-9, 20e-6, 10e-6)
    late = first_order(100e-9, 1.2e-3, 10e-6)
    small = (leak(0.001), leak(0.0005))
    large = (leak(0.3), leak(0.45))
    fast, slow = (large, small) if swap else (small, large)
    write_both(tmp_path, step, step, late, late, fast_levels=fast, slow_levels=slow)
    figures = startup_post.startup_figures(tmp_path)
    assert figures["off_drop_fast_v"] == pytest.approx(0.3 if swap else 0.001, rel=1e-6)
    assert figures["off_drop_slow_v"] == pytest.approx(0.001 if swap else 0.3, rel=1e-6)
    assert figures["off_drop_v"] == pytest.approx(0.3, rel=1e-6)
    assert figures["kick_fast_v"] == pytest.approx(0.45 if swap else 0.0005, rel=1e-6)
    assert figures["kick_slow_v"] == pytest.approx(0.0005 if swap else 0.45, rel=1e-6)
    assert figures["kick_v"] == pytest.approx(0.45, rel=1e-6)


def test_off_above_supply_reads_negative(tmp_path):
    # OFF above VDD gives a negative drop, and the higher one still wins
    step = first_order(100e-9, 20e-6, 10e-6)
    late = first_order(100e-9, 1.2e-3, 10e-6)
    write_both(tmp_path, step, step, late, late, fast_levels=(leak(-0.002), leak(0.001)),
               slow_levels=(leak(-0.003), leak(0.001)))
    assert startup_post.startup_figures(tmp_path)["off_drop_v"] == pytest.approx(-0.002, rel=1e-6)


def test_missing_level_column_fails(tmp_path):
    write_steps(tmp_path)
    path = tmp_path / "startup_fast.txt"
    lines = path.read_text().splitlines()
    trimmed = [" ".join(line.split()[:5]) for line in lines]
    path.write_text("\n".join(trimmed) + "\n")
    with pytest.raises(ValueError):
        startup_post.startup_figures(tmp_path)


def test_garbled_level_fails(tmp_path):
    write_steps(tmp_path)
    path = tmp_path / "startup_slow.txt"
    lines = path.read_text().splitlines()
    fields = lines[20000].split()
    fields[5] = "nan"
    lines[20000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        startup_post.startup_figures(tmp_path)


# BAD INPUT

def test_missing_record_fails(tmp_path):
    step = first_order(100e-9, 20e-6, 10e-6)
    write_record(tmp_path / "startup_fast.txt", 10e-6, 1.8, step, step)
    with pytest.raises(FileNotFoundError):
        startup_post.startup_figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_steps(tmp_path)
    path = tmp_path / "startup_slow.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        startup_post.startup_figures(tmp_path)


def test_wrong_columns_fail(tmp_path):
    write_steps(tmp_path)
    path = tmp_path / "startup_fast.txt"
    path.write_text(path.read_text().replace("i(vma) i(vmb)", "i(vmb) i(vma)", 1))
    with pytest.raises(ValueError):
        startup_post.startup_figures(tmp_path)


def test_short_record_fails(tmp_path):
    write_steps(tmp_path)
    path = tmp_path / "startup_slow.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:15000]) + "\n")
    with pytest.raises(ValueError):
        startup_post.startup_figures(tmp_path)


def test_script_prints_figures_and_fails_without_data(tmp_path):
    write_steps(tmp_path)
    script = ROOT / "benches" / "startup_post.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path)],
                            capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["fast_us", "slow_us", "settled_low_na", "settled_high_na", "peak_fast_na",
                     "peak_slow_na", "off_drop_fast_v", "off_drop_slow_v", "off_drop_v",
                     "kick_fast_v", "kick_slow_v", "kick_v"]

    empty = tmp_path / "empty"
    empty.mkdir()
    result = subprocess.run([sys.executable, str(script), str(empty)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
