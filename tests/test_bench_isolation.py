import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import isolation_post  # noqa: E402

HEADER = " time v(stepb) i(vma) v(stepa) i(vmb)\n"
STEP = 0.05e-6
STEP_AT = 800e-6
END = 920e-6
HELD = 0.9
SWING = 0.5
BASE = 100e-9


def source(time, at=STEP_AT):
    return np.interp(time, [0, at, at + 0.1e-6, END], [HELD, HELD, HELD + SWING, HELD + SWING])


def steady(level=BASE):
    return lambda time: np.full_like(time, level)


def triangle(base, start, width, height):
    """base plus a triangle of the given height over [start, start + width]; its area is
    height * width / 2."""
    return lambda time: base(time) + np.interp(time, [start, start + width / 2, start + width],
                                               [0.0, height, 0.0], left=0.0, right=0.0)


def write_record(path, held_a, held_b, end=END, step_b=STEP_AT, step_a=STEP_AT):
    """held_a is the current of pin A while B steps, held_b that of pin B while A steps."""
    time = np.arange(0, end + STEP / 2, STEP)
    rows = np.column_stack((time, source(time, step_b), held_a(time), source(time, step_a), held_b(time)))
    with open(path, "w") as handle:
        handle.write(HEADER)
        np.savetxt(handle, rows, fmt="%.15e")


def spike_and_tail(height, tail):
    # 1 us triangle just after the edge, then a 40 us negative triangle
    spike = triangle(steady(), STEP_AT + 0.1e-6, 2e-6, height)
    return triangle(spike, STEP_AT + 10e-6, 40e-6, -tail)


# KNOWN ANSWERS

def test_spikes_of_both_signs_add(tmp_path):
    # +10 nA over 2 us is 10 fC, -0.25 nA over 40 us is 5 fC: 15 fC in magnitude, 5 fC net
    write_record(tmp_path / "isolation.txt", spike_and_tail(10e-9, 0.25e-9), steady())
    figures = isolation_post.isolation_figures(tmp_path)
    assert figures["charge_b_fc"] == pytest.approx(15.0, rel=1e-6)
    assert figures["peak_b_na"] == pytest.approx(10.0, rel=1e-6)
    assert figures["charge_a_fc"] == pytest.approx(0.0, abs=1e-9)
    assert figures["quiet_b_fc"] == pytest.approx(0.0, abs=1e-9)


def test_negative_spike_reads_positive(tmp_path):
    write_record(tmp_path / "isolation.txt", steady(), triangle(steady(), STEP_AT + 0.1e-6, 4e-6, -3e-9))
    figures = isolation_post.isolation_figures(tmp_path)
    assert figures["charge_a_fc"] == pytest.approx(6.0, rel=1e-6)
    assert figures["peak_a_na"] == pytest.approx(3.0, rel=1e-6)


def test_zero_crossing_inside_a_sample_interval():
    # +2 nA to -2 nA over 1 us crosses zero halfway: 0.5 fC each side
    time = np.array([0.0, 1e-6])
    values = np.array([2e-9, -2e-9])
    assert isolation_post.absolute_integral(time, values, 0.0, 1e-6) == pytest.approx(1e-15, rel=1e-9)


def test_only_the_window_after_the_step_counts(tmp_path):
    # a spike 150 us after the step lies outside the 100 us window
    late = triangle(steady(), STEP_AT + 150e-6, 2e-6, 10e-9)
    write_record(tmp_path / "isolation.txt", late, steady(), end=STEP_AT + 200e-6)
    assert isolation_post.isolation_figures(tmp_path)["charge_b_fc"] == pytest.approx(0.0, abs=1e-9)


def test_drift_before_the_step_shows_as_quiet_charge(tmp_path):
    # 2 nA over 4 us, 60 us before the step, lies in the quiet window: 4 fC
    early = triangle(steady(), STEP_AT - 60e-6, 4e-6, 2e-9)
    write_record(tmp_path / "isolation.txt", early, steady())
    figures = isolation_post.isolation_figures(tmp_path)
    assert figures["quiet_b_fc"] == pytest.approx(4.0, rel=1e-6)
    assert figures["charge_b_fc"] == pytest.approx(0.0, abs=1e-9)


def test_step_found_from_the_source(tmp_path):
    # the step at 700 us, and a spike just after it
    at = 700e-6
    spike = triangle(steady(), at + 0.1e-6, 2e-6, 5e-9)
    write_record(tmp_path / "isolation.txt", spike, steady(), step_b=at)
    assert isolation_post.isolation_figures(tmp_path)["charge_b_fc"] == pytest.approx(5.0, rel=1e-6)


# WORSE OF TWO ORDERS

@pytest.mark.parametrize("swap", [False, True])
def test_worse_order_wins(tmp_path, swap):
    large = spike_and_tail(10e-9, 0.25e-9)
    small = triangle(steady(), STEP_AT + 0.1e-6, 2e-6, 6e-9)
    held_a, held_b = (small, large) if swap else (large, small)
    write_record(tmp_path / "isolation.txt", held_a, held_b)
    figures = isolation_post.isolation_figures(tmp_path)
    assert figures["charge_b_fc"] == pytest.approx(6.0 if swap else 15.0, rel=1e-6)
    assert figures["charge_a_fc"] == pytest.approx(15.0 if swap else 6.0, rel=1e-6)
    assert figures["charge_fc"] == pytest.approx(15.0, rel=1e-6)
    assert figures["peak_na"] == pytest.approx(10.0, rel=1e-6)


# FAILING CIRCUITS AND RECORDS

def test_dead_output_fails(tmp_path):
    write_record(tmp_path / "isolation.txt", steady(1e-12), steady())
    figures = isolation_post.isolation_figures(tmp_path)
    assert figures["charge_b_fc"] == isolation_post.FAIL_FC
    assert figures["charge_fc"] == isolation_post.FAIL_FC
    assert figures["peak_na"] == isolation_post.FAIL_NA


def test_record_ending_inside_the_window_fails(tmp_path):
    write_record(tmp_path / "isolation.txt", steady(), steady(), end=STEP_AT + 50e-6)
    with pytest.raises(ValueError):
        isolation_post.isolation_figures(tmp_path)


def test_source_that_never_steps_fails(tmp_path):
    write_record(tmp_path / "isolation.txt", steady(), steady(), step_a=2 * END)
    with pytest.raises(ValueError):
        isolation_post.isolation_figures(tmp_path)


def test_missing_column_fails(tmp_path):
    write_record(tmp_path / "isolation.txt", steady(), steady())
    path = tmp_path / "isolation.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    with pytest.raises(ValueError):
        isolation_post.isolation_figures(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_record(tmp_path / "isolation.txt", steady(), steady())
    path = tmp_path / "isolation.txt"
    lines = path.read_text().splitlines()
    fields = lines[16002].split()
    fields[2] = "nan"
    lines[16002] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        isolation_post.isolation_figures(tmp_path)


def test_script_prints_figures(tmp_path):
    write_record(tmp_path / "isolation.txt", spike_and_tail(10e-9, 0.25e-9), steady())
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "isolation_post.py"), str(tmp_path)],
                            capture_output=True, text=True, check=True)
    assert "charge_fc = 15" in result.stdout


def test_script_fails_on_missing_record(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "isolation_post.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
