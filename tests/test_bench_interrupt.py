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


def spike(value, height, at, width=2e-6):
    """value throughout, with a pulse to height starting at after the supply is back."""
    def current(time, back):
        inside = (time >= back + at) & (time <= back + at + width)
        return np.where(inside, height, value)
    return current


def write_case(path, level, hold, output_a, output_b, vdd=1.8, extra=1.06e-3, near_end=False):
    # the supply breakpoints are sample times, as in ngspice; near_end adds a
    # sample 3 ns before the ramp ends, inside the tolerance of the final supply
    back = back_moment(hold)
    grid = np.arange(0, back + extra, STEP)
    breaks = [10e-6, SETTLE, SETTLE + FALL, SETTLE + FALL + hold, back] + ([back - 3e-9] if near_end else [])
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
    assert figures["ratio_a_off_2u"] == pytest.approx(1.0, abs=1e-6)
    assert figures["ratio_b_off_2u"] == pytest.approx(1.0, abs=1e-6)
    assert figures["ratio_min"] == pytest.approx(1.0, abs=1e-6)
    assert figures["ratio_max"] == pytest.approx(1.0, abs=1e-6)


def test_stuck_case_reads_its_ratio(tmp_path):
    stuck = recovers(100e-9, 0.3e-9, 50e-6)
    write_all(tmp_path, {"off_10u": (stuck, stuck)})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["ratio_a_off_10u"] == pytest.approx(0.003, rel=1e-3)
    assert figures["ratio_a_off_2u"] == pytest.approx(1.0, abs=1e-6)
    assert figures["ratio_min"] == pytest.approx(0.003, rel=1e-3)
    assert figures["ratio_max"] == pytest.approx(1.0, abs=1e-6)
    assert figures["recovery_off_10u_us"] == interrupt_post.FAIL_US
    assert figures["recovery_us"] == interrupt_post.FAIL_US


def test_read_counts_from_supply_back(tmp_path):
    # 0.8 ms after the supply is back the output is within 1 %, 1.1 ms after it is still zero
    write_all(tmp_path, {"off_200u": (recovers(100e-9, 100e-9, 0.8e-3, tau=10e-6),) * 2,
                         "dip_1v3": (recovers(100e-9, 100e-9, 1.1e-3),) * 2})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["ratio_a_off_200u"] == pytest.approx(1.0, abs=0.01)
    assert figures["ratio_a_dip_1v3"] == pytest.approx(0.0, abs=1e-6)


def test_ratio_against_own_value_before(tmp_path):
    # 90 nA before, 112.5 nA after: 1.25
    write_all(tmp_path, {"dip_0v6": (recovers(90e-9, 112.5e-9, 10e-6),) * 2})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["ratio_a_dip_0v6"] == pytest.approx(1.25, rel=1e-3)
    assert figures["ratio_max"] == pytest.approx(1.25, rel=1e-3)
    assert figures["before_low_na"] == pytest.approx(90, rel=1e-3)


def test_low_supply_corner(tmp_path):
    stuck = recovers(93e-9, 0.279e-9, 50e-6)
    write_all(tmp_path, {"off_2u": (stuck, stuck)}, vdd=1.62)
    assert interrupt_post.interrupt_figures(tmp_path)["ratio_min"] == pytest.approx(0.003, rel=1e-3)


def test_recovery_counts_from_supply_passing_lowest(tmp_path):
    # zero for 50 us after the supply is back, then 1 - exp(-t / 20 us): inside 5 % after
    # 20 us * ln 20 = 59.9 us; at 1.8 V the 10 us ramp from 0 V passes 1.62 V 1 us before its end
    write_all(tmp_path, {"off_50u": (recovers(100e-9, 100e-9, 50e-6),) * 2})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["recovery_off_50u_us"] == pytest.approx(1 + 50 + 59.91, abs=0.3)
    assert figures["recovery_us"] == pytest.approx(1 + 50 + 59.91, abs=0.3)
    assert figures["recovery_off_2u_us"] == pytest.approx(0.0, abs=1e-9)


def test_recovery_from_a_dip(tmp_path):
    # from 0.6 V the ramp rises 1.2 V in 10 us and passes 1.62 V 1.5 us before its end
    write_all(tmp_path, {"dip_0v6": (recovers(100e-9, 100e-9, 20e-6, tau=10e-6),) * 2})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["recovery_dip_0v6_us"] == pytest.approx(1.5 + 20 + 29.96, abs=0.3)


def test_recovery_at_lowest_supply(tmp_path):
    # at 1.62 V the supply passes 1.62 V at the end of its ramp
    write_all(tmp_path, {"off_0u5": (recovers(93e-9, 93e-9, 40e-6),) * 2}, vdd=1.62)
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["recovery_off_0u5_us"] == pytest.approx(40 + 59.91, abs=0.3)


def test_recovery_with_a_sample_just_below_lowest_supply(tmp_path):
    # at 1.62 V a sample 3 ns before the ramp end lies within the tolerance of the
    # final supply but below 1.62 V, so the crossing is still the ramp end
    write_all(tmp_path, vdd=1.62)
    write_case(tmp_path / "interrupt_off_2u.txt", 0.0, 2e-6, recovers(93e-9, 93e-9, 40e-6),
               recovers(93e-9, 93e-9, 40e-6), vdd=1.62, near_end=True)
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["recovery_off_2u_us"] == pytest.approx(40 + 59.91, abs=0.3)


def test_peak_after_supply_passes_lowest(tmp_path):
    # 150 nA for 2 us, 30 us after the supply is back; 400 nA inside the dip does not count
    def dip_and_spike(time, back):
        during = (time > SETTLE + FALL) & (time < back - 5e-6)
        return np.where(during, 400e-9, spike(100e-9, 150e-9, 30e-6)(time, back))
    write_all(tmp_path, {"dip_1v0": (dip_and_spike, steady(100e-9))})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["peak_dip_1v0_na"] == pytest.approx(150, rel=1e-6)
    assert figures["peak_na"] == pytest.approx(150, rel=1e-6)
    assert figures["peak_off_2u_na"] == pytest.approx(100, rel=1e-6)


# WORST OF TWO OUTPUTS AND OF THE CASES

@pytest.mark.parametrize("swap", [False, True])
def test_both_outputs_judged(tmp_path, swap):
    low = recovers(100e-9, 60e-9, 10e-6)
    high = recovers(100e-9, 120e-9, 10e-6)
    pair = (high, low) if swap else (low, high)
    write_all(tmp_path, {"off_50u": pair})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["ratio_min"] == pytest.approx(0.6, rel=1e-3)
    assert figures["ratio_max"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_one_output_high_beside_a_normal_one(tmp_path, swap):
    normal = recovers(100e-9, 100e-9, 10e-6)
    high = recovers(100e-9, 112e-9, 10e-6)
    pair = (high, normal) if swap else (normal, high)
    write_all(tmp_path, {"dip_0v3": pair})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["ratio_max"] == pytest.approx(1.12, rel=1e-3)
    assert figures["ratio_min"] == pytest.approx(1.0, abs=1e-6)
    assert figures["recovery_dip_0v3_us"] == interrupt_post.FAIL_US


@pytest.mark.parametrize("swap", [False, True])
def test_slower_output_sets_recovery(tmp_path, swap):
    fast = recovers(100e-9, 100e-9, 10e-6)
    slow = recovers(100e-9, 100e-9, 70e-6)
    pair = (slow, fast) if swap else (fast, slow)
    write_all(tmp_path, {"off_10u": pair})
    assert interrupt_post.interrupt_figures(tmp_path)["recovery_off_10u_us"] == pytest.approx(
        1 + 70 + 59.91, abs=0.3)


@pytest.mark.parametrize("swap", [False, True])
def test_higher_pin_sets_peak(tmp_path, swap):
    pair = (spike(100e-9, 180e-9, 5e-6), spike(100e-9, 130e-9, 8e-6))
    write_all(tmp_path, {"off_200u": pair[::-1] if swap else pair})
    assert interrupt_post.interrupt_figures(tmp_path)["peak_off_200u_na"] == pytest.approx(180, rel=1e-6)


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


@pytest.mark.parametrize("swap", [False, True])
def test_slowest_case_sets_recovery(tmp_path, swap):
    # from 0 V the ramp passes 1.62 V 1 us before its end, from 1.0 V 2.25 us before
    quick = (recovers(100e-9, 100e-9, 5e-6),) * 2
    slow = (recovers(100e-9, 100e-9, 90e-6),) * 2
    first, last = (slow, quick) if swap else (quick, slow)
    write_all(tmp_path, {"off_2u": first, "dip_1v0": last})
    figures = interrupt_post.interrupt_figures(tmp_path)
    before_end = 1 if swap else 2.25
    assert figures["recovery_us"] == pytest.approx(before_end + 90 + 59.91, abs=0.3)


# FAILING CIRCUITS

def test_macro_dead_before_interruption_fails(tmp_path):
    dead = recovers(0.2e-9, 100e-9, 10e-6)
    write_all(tmp_path, {"dip_0v3": (dead, steady(100e-9))})
    figures = interrupt_post.interrupt_figures(tmp_path)
    assert figures["ratio_a_dip_0v3"] == interrupt_post.FAIL_RATIO
    assert figures["ratio_min"] == interrupt_post.FAIL_RATIO
    assert figures["recovery_us"] == interrupt_post.FAIL_US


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
    per_case = [[f"ratio_a_{case}", f"ratio_b_{case}", f"recovery_{case}_us", f"peak_{case}_na",
                 f"before_low_{case}_na"] for case in HOLDS]
    assert names == sum(per_case, []) + ["ratio_min", "ratio_max", "recovery_us", "peak_na", "before_low_na"]

    empty = tmp_path / "empty"
    empty.mkdir()
    result = subprocess.run([sys.executable, str(script), str(empty)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
