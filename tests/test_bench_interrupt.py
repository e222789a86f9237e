import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import interrupt_post  # noqa: E402

HEADER = " time v(vdds) i(vma) i(vmb)\n"
STEP = 1e-6
SETTLE = 0.6e-3
FALL = 1e-6
RISE = 10e-6
HOLDS = {"off_0u5": (0.0, 0.5e-6), "off_2u": (0.0, 2e-6), "off_10u": (0.0, 10e-6),
         "off_50u": (0.0, 50e-6), "off_200u": (0.0, 200e-6), "dip_0v3": (0.3, 100e-6),
         "dip_0v6": (0.6, 100e-6), "dip_1v0": (1.0, 100e-6), "dip_1v3": (1.3, 100e-6)}


def back_moment(hold):
    return SETTLE + FALL + hold + RISE


def supply_of(time, vdd, level, hold):
    points = [0, 10e-6, SETTLE, SETTLE + FALL, SETTLE + FALL + hold, back_moment(hold)]
    return np.interp(time, points, [0, vdd, vdd, level, level, vdd])


def steady(value):
    return lambda time, back: np.full_like(time, value)


def recovers(before, after, delay, tau=20e-6):
    """before until the supply falls, zero until delay after it is back, then after."""
    def current(time, back):
        start = back + delay
        rising = after * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
        return np.where(time <= SETTLE, before, np.where(time < start, 0.0, rising))
    return current


def write_case(path, level, hold, output_a, output_b, vdd=1.8, extra=1.06e-3):
    # the supply breakpoints are sample times, as in ngspice
    back = back_moment(hold)
    grid = np.arange(0, back + extra, STEP)
    breaks = [10e-6, SETTLE, SETTLE + FALL, SETTLE + FALL + hold, back]
    time = np.unique(np.concatenate((grid, breaks)))
    rows = np.column_stack((time, supply_of(time, vdd, level, hold),
                            output_a(time, back), output_b(time, back)))
    with open(path, "w") as handle:
        handle.write(HEADER)
        np.savetxt(handle, rows, fmt="%.15e")


def write_all(directory, special=None, vdd=1.8):
    special = special or {}
    for case, (level, hold) in HOLDS.items():
        output_a, output_b = special.get(case, (steady(100e-9), steady(100e-9)))
        write_case(directory / f"interrupt_{case}.txt", level, hold, output_a, output_b, vdd)


# KNOWN ANSWERS

def test_every_case_recovers(tmp_path):
    write_all(tmp_path, {"off_2u": (recovers(100e-9, 100e-9, 50e-6),) * 2})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["ratio_off_2u"] == pytest.approx(1.0, abs=1e-6)
    assert figures["ratio_min"] == pytest.approx(1.0, abs=1e-6)
    assert figures["ratio_max"] == pytest.approx(1.0, abs=1e-6)


def test_stuck_case_reads_its_ratio(tmp_path):
    stuck = recovers(100e-9, 0.3e-9, 50e-6)
    write_all(tmp_path, {"off_10u": (stuck, stuck)})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["ratio_off_10u"] == pytest.approx(0.003, rel=1e-3)
    assert figures["ratio_off_2u"] == pytest.approx(1.0, abs=1e-6)
    assert figures["ratio_min"] == pytest.approx(0.003, rel=1e-3)
    assert figures["ratio_max"] == pytest.approx(1.0, abs=1e-6)


def test_read_counts_from_supply_back(tmp_path):
    # 0.8 ms after the supply is back the output is within 1 %, 1.1 ms after it is still zero
    write_all(tmp_path, {"off_200u": (recovers(100e-9, 100e-9, 0.8e-3, tau=10e-6),) * 2,
                         "dip_1v3": (recovers(100e-9, 100e-9, 1.1e-3),) * 2})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["ratio_off_200u"] == pytest.approx(1.0, abs=0.01)
    assert figures["ratio_dip_1v3"] == pytest.approx(0.0, abs=1e-6)


def test_ratio_against_own_value_before(tmp_path):
    # 90 nA before, 112.5 nA after: 1.25
    write_all(tmp_path, {"dip_0v6": (recovers(90e-9, 112.5e-9, 10e-6),) * 2})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["ratio_dip_0v6"] == pytest.approx(1.25, rel=1e-3)
    assert figures["ratio_max"] == pytest.approx(1.25, rel=1e-3)
    assert figures["before_low_na"] == pytest.approx(90, rel=1e-3)


def test_low_supply_corner(tmp_path):
    stuck = recovers(93e-9, 0.279e-9, 50e-6)
    write_all(tmp_path, {"off_2u": (stuck, stuck)}, vdd=1.62)
    assert interrupt_post.interrupt_figures(tmp_path)["ratio_min"] == pytest.approx(0.003, rel=1e-3)


# WORST OF TWO OUTPUTS AND OF THE CASES

@pytest.mark.parametrize("swap", [False, True])
def test_lower_output_sets_case(tmp_path, swap):
    low = recovers(100e-9, 60e-9, 10e-6)
    high = recovers(100e-9, 120e-9, 10e-6)
    pair = (high, low) if swap else (low, high)
    write_all(tmp_path, {"off_50u": pair})
    assert interrupt_post.interrupt_figures(tmp_path)["ratio_off_50u"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_lower_output_before_is_kept(tmp_path, swap):
    low = recovers(95e-9, 95e-9, 10e-6)
    high = recovers(104e-9, 104e-9, 10e-6)
    pair = (high, low) if swap else (low, high)
    write_all(tmp_path, {"off_200u": pair})
    assert interrupt_post.interrupt_figures(tmp_path)["before_low_na"] == pytest.approx(95, rel=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_extreme_cases_set_min_and_max(tmp_path, swap):
    low = (recovers(100e-9, 40e-9, 10e-6),) * 2
    high = (recovers(100e-9, 130e-9, 10e-6),) * 2
    first, last = (high, low) if swap else (low, high)
    write_all(tmp_path, {"off_0u5": first, "dip_1v3": last})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["ratio_min"] == pytest.approx(0.4, rel=1e-3)
    assert figures["ratio_max"] == pytest.approx(1.3, rel=1e-3)


# FAILING CIRCUITS

def test_macro_dead_before_interruption_fails(tmp_path):
    dead = recovers(0.2e-9, 100e-9, 10e-6)
    write_all(tmp_path, {"dip_0v3": (dead, steady(100e-9))})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["ratio_dip_0v3"] == interrupt_post.FAIL_RATIO
    assert figures["ratio_min"] == interrupt_post.FAIL_RATIO


# BAD INPUT

def test_missing_case_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "interrupt_dip_1v0.txt").unlink()
    with pytest.raises(FileNotFoundError):
        interrupt_post.interrupt_figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "interrupt_off_10u.txt"
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        interrupt_post.interrupt_figures(tmp_path)


def test_swapped_columns_fail(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "interrupt_off_2u.txt"
    path.write_text(path.read_text().replace("v(vdds) i(vma)", "i(vma) v(vdds)", 1))
    with pytest.raises(ValueError):
        interrupt_post.interrupt_figures(tmp_path)


def test_record_without_interruption_fails(tmp_path):
    write_all(tmp_path)
    write_case(tmp_path / "interrupt_off_50u.txt", 1.8, 50e-6, steady(100e-9), steady(100e-9))
    with pytest.raises(ValueError):
        interrupt_post.interrupt_figures(tmp_path)


def test_record_ending_before_read_fails(tmp_path):
    write_all(tmp_path)
    write_case(tmp_path / "interrupt_dip_0v6.txt", 0.6, 100e-6, steady(100e-9), steady(100e-9),
               extra=0.9e-3)
    with pytest.raises(ValueError):
        interrupt_post.interrupt_figures(tmp_path)


def test_supply_below_range_fails(tmp_path):
    write_all(tmp_path, vdd=1.5)
    with pytest.raises(ValueError):
        interrupt_post.interrupt_figures(tmp_path)


def test_script_prints_figures_and_fails_without_data(tmp_path):
    write_all(tmp_path)
    script = ROOT / "benches" / "interrupt_post.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path)],
                            capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == [f"ratio_{case}" for case in HOLDS] + ["ratio_min", "ratio_max", "before_low_na"]

    empty = tmp_path / "empty"
    empty.mkdir()
    result = subprocess.run([sys.executable, str(script), str(empty)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
