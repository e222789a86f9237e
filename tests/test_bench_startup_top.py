import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import startup_post  # noqa: E402
import startup_top_post  # noqa: E402
from test_bench_startup import STEP, first_order, overshoot  # noqa: E402

HEADER = " time v(vdds) i(vma) i(vmb)\n"


def write_record(directory, output_a, output_b, vdd=1.8, ramp=10e-6):
    time = np.arange(0, ramp + 1.05e-3 + STEP / 2, STEP)
    supply = np.minimum(time / ramp, 1.0) * vdd
    rows = np.column_stack((time, supply, output_a(time), output_b(time)))
    with open(directory / "startup_fast.txt", "w") as handle:
        handle.write(HEADER)
        np.savetxt(handle, rows, fmt="%.15e")


# KNOWN ANSWERS

def test_first_order_step(tmp_path):
    # enters the 5% band tau*ln(20) after it starts; t0 = 10 us * 1.62 / 1.8
    step = first_order(100e-9, 20e-6, 10e-6)
    write_record(tmp_path, step, step)
    figures = startup_top_post.fast_ramp_figures(tmp_path)
    assert figures["fast_us"] == pytest.approx(20 + 10 * math.log(20) - 9, abs=0.05)
    assert figures["settled_low_na"] == pytest.approx(100, rel=1e-6)
    assert figures["settled_high_na"] == pytest.approx(100, rel=1e-6)
    assert figures["peak_fast_na"] == pytest.approx(100, rel=1e-3)


def test_overshoot_peak(tmp_path):
    step = overshoot(100e-9, 20e-6, 10e-6, 0.5)
    write_record(tmp_path, step, step)
    assert startup_top_post.fast_ramp_figures(tmp_path)["peak_fast_na"] == pytest.approx(150, rel=0.01)


# WORST OF TWO OUTPUTS

@pytest.mark.parametrize("swap", [False, True])
def test_slower_and_higher_output_wins(tmp_path, swap):
    quick = overshoot(90e-9, 20e-6, 10e-6, 0.8)
    slow = first_order(110e-9, 20e-6, 30e-6)
    write_record(tmp_path, *((slow, quick) if swap else (quick, slow)))
    figures = startup_top_post.fast_ramp_figures(tmp_path)
    assert figures["fast_us"] == pytest.approx(20 + 30 * math.log(20) - 9, abs=0.05)
    assert figures["settled_low_na"] == pytest.approx(90, rel=1e-6)
    assert figures["settled_high_na"] == pytest.approx(110, rel=1e-6)
    assert figures["peak_fast_na"] == pytest.approx(162, rel=0.01)


def test_dead_output_fails(tmp_path):
    step = first_order(100e-9, 20e-6, 10e-6)
    write_record(tmp_path, step, lambda time: np.full_like(time, 1e-12))
    assert startup_top_post.fast_ramp_figures(tmp_path)["fast_us"] == startup_post.FAIL_US


# BAD INPUT

def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        startup_top_post.fast_ramp_figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    step = first_order(100e-9, 20e-6, 10e-6)
    write_record(tmp_path, step, step)
    path = tmp_path / "startup_fast.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        startup_top_post.fast_ramp_figures(tmp_path)


def test_record_of_the_leaves_bench_fails(tmp_path):
    # the startup bench of the leaves writes two more columns
    step = first_order(100e-9, 20e-6, 10e-6)
    write_record(tmp_path, step, step)
    path = tmp_path / "startup_fast.txt"
    path.write_text(path.read_text().replace("i(vmb)\n", "i(vmb) off_drop kick\n", 1))
    with pytest.raises(ValueError):
        startup_top_post.fast_ramp_figures(tmp_path)


def test_script_prints_figures_and_fails_without_data(tmp_path):
    step = first_order(100e-9, 20e-6, 10e-6)
    write_record(tmp_path, step, step)
    script = ROOT / "benches" / "startup_top_post.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path)],
                            capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["fast_us", "settled_low_na", "settled_high_na", "peak_fast_na"]

    empty = tmp_path / "empty"
    empty.mkdir()
    result = subprocess.run([sys.executable, str(script), str(empty)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
