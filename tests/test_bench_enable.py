import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import enable_post  # noqa: E402

HEADER = " time v(ens) v(vdds) i(vsup) i(vma) i(vmb)\n"
STEP = 0.5e-6
EDGE = 1e-9
RAMP = 10e-6
FALL = 0.6e-3
RISES = {"low_2u": 0.602e-3, "low_1m": 1.6e-3, "ramp": 1.01e-3}
TAIL = 1.06e-3


def was_on(case):
    return case != "ramp"


def enable_of(time, vdd, case):
    rise = RISES[case]
    up = vdd if was_on(case) else 0.0
    points = [0, RAMP, FALL, FALL + EDGE, rise, rise + EDGE]
    return np.interp(time, points, [0, up, up, 0, 0, vdd])


def restarts(before, low, after, delay, tau=10e-6):
    """before until EN falls (zero from power-on when held off), low while EN is low, then a
    first-order rise to after, delay after EN rises."""
    def current(time, case):
        rise = RISES[case]
        start = rise + delay
        rising = after * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
        if was_on(case):
            head = np.where(time <= FALL, before, low)
        else:
            head = np.full_like(time, low)
        return np.where(time <= rise, head, np.where(time < start, 0.0, rising))
    return current


def overshoots(value, low, excess, tau=10e-6):
    def current(time, case):
        rise = RISES[case]
        bump = value * (1 + excess * np.exp(-np.clip(time - rise, 0, None) / tau))
        head = np.where(time <= FALL, value, low) if was_on(case) else np.full_like(time, low)
        return np.where(time <= rise, head, bump)
    return current


def draws(running, low):
    """Supply current: running before EN falls and after it rises, low in between."""
    def current(time, case):
        rise = RISES[case]
        if was_on(case):
            return np.where((time > FALL) & (time <= rise), low, running)
        return np.where(time <= rise, low, running)
    return current


NORMAL = restarts(100e-9, 0.02e-9, 100e-9, 20e-6)
SUPPLY = draws(340e-9, 0.1e-9)


def write_case(path, case, output_a=NORMAL, output_b=NORMAL, supply=SUPPLY, vdd=1.8, tail=TAIL):
    rise = RISES[case]
    grid = np.arange(0, rise + tail, STEP)
    breaks = [RAMP, FALL, FALL + EDGE, rise, rise + EDGE]
    time = np.unique(np.concatenate((grid, breaks)))
    rows = np.column_stack((time, enable_of(time, vdd, case), np.minimum(time / RAMP, 1.0) * vdd,
                            -supply(time, case), output_a(time, case), output_b(time, case)))
    with open(path, "w") as handle:
        handle.write(HEADER)
        np.savetxt(handle, rows, fmt="%.15e")


def write_all(directory, special=None, vdd=1.8):
    special = special or {}
    for case in RISES:
        write_case(directory / f"enable_{case}.txt", case, vdd=vdd, **special.get(case, {}))


# KNOWN ANSWERS

def test_first_order_restart(tmp_path):
    # zero for 20 us after EN rises, then enters the 5% band tau*ln(20) later
    write_all(tmp_path)
    figures = enable_post.enable_figures(tmp_path)
    for case in RISES:
        assert figures[f"time_{case}_us"] == pytest.approx(20 + 10 * math.log(20), abs=0.05)
        assert figures[f"peak_{case}_na"] == pytest.approx(100, rel=1e-3)
    assert figures["time_us"] == pytest.approx(20 + 10 * math.log(20), abs=0.05)


def test_power_down_figures(tmp_path):
    # 0.1 nA from the supply and 0.02 nA on each pin while EN is low
    write_all(tmp_path)
    figures = enable_post.enable_figures(tmp_path)
    for case in ("low_1m", "ramp"):
        assert figures[f"supply_{case}_na"] == pytest.approx(0.1, rel=1e-6)
        assert figures[f"leak_{case}_na"] == pytest.approx(0.02, rel=1e-6)
    assert "supply_low_2u_na" not in figures
    assert "leak_low_2u_na" not in figures
    assert figures["supply_na"] == pytest.approx(0.1, rel=1e-6)
    assert figures["leak_na"] == pytest.approx(0.02, rel=1e-6)


def test_power_down_read_at_end_of_low(tmp_path):
    # 5 nA on the pin for the first 0.8 ms of EN low, then 0.3 nA
    def decaying(time, case):
        start = FALL if was_on(case) else RAMP
        low = np.where(time < start + 0.8e-3, 5e-9, 0.3e-9)
        return restarts(100e-9, 0.0, 100e-9, 20e-6)(time, case) + np.where(
            (time > start) & (time <= RISES[case]), low, 0.0)
    write_all(tmp_path, {"low_1m": {"output_a": decaying}, "ramp": {"output_a": decaying}})
    figures = enable_post.enable_figures(tmp_path)
    assert figures["leak_low_1m_na"] == pytest.approx(0.3, rel=1e-6)
    assert figures["leak_ramp_na"] == pytest.approx(0.3, rel=1e-6)


def test_supply_sign(tmp_path):
    # the source current is negative while it supplies the macro
    write_all(tmp_path, {"low_1m": {"supply": draws(340e-9, 1.5e-9)}})
    assert enable_post.enable_figures(tmp_path)["supply_na"] == pytest.approx(1.5, rel=1e-6)


def test_settled_value_before_fall(tmp_path):
    # 90 nA before EN falls, so 95 nA after the restart is outside the band for good
    write_all(tmp_path, {"low_1m": {"output_b": restarts(90e-9, 0.0, 95e-9, 20e-6)}})
    assert enable_post.enable_figures(tmp_path)["time_low_1m_us"] == enable_post.FAIL_US


def test_held_off_macro_settles_on_later_value(tmp_path):
    # never on before, so the value 1 ms after EN rises is the target
    write_all(tmp_path, {"ramp": {"output_a": restarts(0.0, 0.0, 120e-9, 30e-6)}})
    figures = enable_post.enable_figures(tmp_path)
    assert figures["time_ramp_us"] == pytest.approx(30 + 10 * math.log(20), abs=0.05)


def test_low_supply_corner(tmp_path):
    write_all(tmp_path, vdd=1.62)
    figures = enable_post.enable_figures(tmp_path)
    assert figures["time_us"] == pytest.approx(20 + 10 * math.log(20), abs=0.05)


def test_peak_of_overshoot(tmp_path):
    write_all(tmp_path, {"low_2u": {"output_a": overshoots(100e-9, 0.0, 0.7),
                                    "output_b": overshoots(100e-9, 0.0, 0.3)}})
    figures = enable_post.enable_figures(tmp_path)
    assert figures["peak_low_2u_na"] == pytest.approx(170, rel=1e-3)
    assert figures["peak_na"] == pytest.approx(170, rel=1e-3)
    assert figures["time_low_2u_us"] == pytest.approx(10 * math.log(14), abs=0.05)


def test_peak_ignores_current_before_rise(tmp_path):
    # 150 nA on the pin just before EN falls counts for nothing
    def early(time, case):
        return NORMAL(time, case) + np.where(abs(time - 0.55e-3) < 2e-6, 50e-9, 0.0)
    write_all(tmp_path, {"low_1m": {"output_b": early}})
    assert enable_post.enable_figures(tmp_path)["peak_low_1m_na"] == pytest.approx(100, rel=1e-3)


# WORST OF TWO OUTPUTS AND OF THE CASES

@pytest.mark.parametrize("swap", [False, True])
def test_larger_leak_wins(tmp_path, swap):
    small = restarts(100e-9, 0.05e-9, 100e-9, 20e-6)
    large = restarts(100e-9, 0.4e-9, 100e-9, 20e-6)
    pair = {"output_a": large, "output_b": small} if swap else {"output_a": small, "output_b": large}
    write_all(tmp_path, {"low_1m": pair})
    figures = enable_post.enable_figures(tmp_path)
    assert figures["leak_low_1m_na"] == pytest.approx(0.4, rel=1e-6)
    assert figures["leak_na"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_leak_of_either_sign(tmp_path, swap):
    # a pin that sources 0.4 nA leaks more than one that sinks 0.1 nA
    sourcing = restarts(100e-9, -0.4e-9, 100e-9, 20e-6)
    sinking = restarts(100e-9, 0.1e-9, 100e-9, 20e-6)
    pair = {"output_a": sinking, "output_b": sourcing} if swap else {"output_a": sourcing, "output_b": sinking}
    write_all(tmp_path, {"ramp": pair})
    assert enable_post.enable_figures(tmp_path)["leak_ramp_na"] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_slower_output_sets_time(tmp_path, swap):
    quick = restarts(100e-9, 0.0, 100e-9, 20e-6)
    slow = restarts(100e-9, 0.0, 100e-9, 20e-6, tau=30e-6)
    pair = {"output_a": slow, "output_b": quick} if swap else {"output_a": quick, "output_b": slow}
    write_all(tmp_path, {"low_2u": pair})
    assert enable_post.enable_figures(tmp_path)["time_low_2u_us"] == pytest.approx(
        20 + 30 * math.log(20), abs=0.05)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_case_wins(tmp_path, swap):
    slow = {"output_a": restarts(100e-9, 0.0, 100e-9, 60e-6), "output_b": overshoots(100e-9, 0.0, 0.2),
            "supply": draws(340e-9, 0.7e-9)}
    high = {"output_a": overshoots(100e-9, 0.0, 0.9), "supply": draws(340e-9, 0.2e-9),
            "output_b": restarts(100e-9, 0.6e-9, 100e-9, 20e-6)}
    first, last = (high, slow) if swap else (slow, high)
    write_all(tmp_path, {"low_1m": first, "ramp": last})
    figures = enable_post.enable_figures(tmp_path)
    assert figures["time_us"] == pytest.approx(60 + 10 * math.log(20), abs=0.05)
    assert figures["peak_na"] == pytest.approx(190, rel=1e-3)
    assert figures["supply_na"] == pytest.approx(0.7, rel=1e-6)
    assert figures["leak_na"] == pytest.approx(0.6, rel=1e-6)


# FAILING CIRCUITS

def test_dead_macro_before_fall_fails(tmp_path):
    write_all(tmp_path, {"low_2u": {"output_a": restarts(0.2e-9, 0.0, 0.2e-9, 20e-6)}})
    assert enable_post.enable_figures(tmp_path)["time_low_2u_us"] == enable_post.FAIL_US


def test_output_that_stays_off_fails(tmp_path):
    write_all(tmp_path, {"low_1m": {"output_b": restarts(100e-9, 0.0, 0.0, 20e-6)}})
    figures = enable_post.enable_figures(tmp_path)
    assert figures["time_low_1m_us"] == enable_post.FAIL_US
    assert figures["time_us"] == enable_post.FAIL_US


def test_held_off_macro_that_never_starts_fails(tmp_path):
    write_all(tmp_path, {"ramp": {"output_a": restarts(0.0, 0.0, 0.0, 20e-6)}})
    assert enable_post.enable_figures(tmp_path)["time_ramp_us"] == enable_post.FAIL_US


def test_output_that_keeps_moving_fails(tmp_path):
    def ringing(time, case):
        return np.where(time <= RISES[case], NORMAL(time, case),
                        100e-9 * (1 + 0.2 * np.sin(2 * np.pi * time / 30e-6)))
    write_all(tmp_path, {"ramp": {"output_b": ringing}})
    assert enable_post.enable_figures(tmp_path)["time_ramp_us"] == enable_post.FAIL_US


# BAD INPUT

def test_missing_case_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "enable_ramp.txt").unlink()
    with pytest.raises(FileNotFoundError):
        enable_post.enable_figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "enable_low_1m.txt"
    lines = path.read_text().splitlines()
    lines[900] = lines[900].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        enable_post.enable_figures(tmp_path)


def test_swapped_columns_fail(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "enable_low_2u.txt"
    path.write_text(path.read_text().replace("i(vma) i(vmb)", "i(vmb) i(vma)", 1))
    with pytest.raises(ValueError):
        enable_post.enable_figures(tmp_path)


def test_enable_that_never_falls_fails(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "enable_low_1m.txt"
    time = np.arange(0, 2e-3, STEP)
    rows = np.column_stack((time, np.minimum(time / RAMP, 1.0) * 1.8, np.minimum(time / RAMP, 1.0) * 1.8,
                            np.full_like(time, -340e-9), np.full_like(time, 100e-9), np.full_like(time, 100e-9)))
    with open(path, "w") as handle:
        handle.write(HEADER)
        np.savetxt(handle, rows, fmt="%.15e")
    with pytest.raises(ValueError):
        enable_post.enable_figures(tmp_path)


def test_enable_ending_low_fails(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "enable_ramp.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1500]) + "\n")
    with pytest.raises(ValueError):
        enable_post.enable_figures(tmp_path)


def test_record_ending_before_read_fails(tmp_path):
    write_all(tmp_path)
    write_case(tmp_path / "enable_ramp.txt", "ramp", tail=0.9e-3)
    with pytest.raises(ValueError):
        enable_post.enable_figures(tmp_path)


def test_no_case_low_long_enough_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(RISES, "low_1m", 0.7e-3)
    monkeypatch.setitem(RISES, "ramp", 0.5e-3)
    write_all(tmp_path)
    with pytest.raises(ValueError):
        enable_post.enable_figures(tmp_path)


def test_supply_below_range_fails(tmp_path):
    write_all(tmp_path, vdd=1.5)
    with pytest.raises(ValueError):
        enable_post.enable_figures(tmp_path)


def test_script_prints_figures_and_fails_without_data(tmp_path):
    write_all(tmp_path)
    script = ROOT / "benches" / "enable_post.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path)],
                            capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["supply_low_1m_na", "supply_ramp_na", "supply_na", "leak_low_1m_na", "leak_ramp_na",
                     "leak_na", "time_low_2u_us", "time_low_1m_us", "time_ramp_us", "time_us",
                     "peak_low_2u_na", "peak_low_1m_na", "peak_ramp_na", "peak_na"]

    empty = tmp_path / "empty"
    empty.mkdir()
    result = subprocess.run([sys.executable, str(script), str(empty)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
