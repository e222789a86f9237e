import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trimdac_post  # noqa: E402

UNIT = 100e-9 / 42
HEADER = " time v(t0) v(t1) v(t2) v(t3) v(t4) i(vma) i(vmb)\n"


def units(code, bit3=8):
    return 29 + (code & 7) + bit3 * ((code >> 3) & 1) + 16 * ((code >> 4) & 1)


def write_record(path, output_a, output_b, codes=range(32), settle=400e-6, slot=120e-6, vdd=1.8):
    """Codes in the given order, each settling from the last with a 5 us time constant."""
    rows = []
    start = 0.0
    previous = (0.0, 0.0)
    for n, code in enumerate(codes):
        stop = settle + (n + 1) * slot
        time = np.append(np.arange(start + 1e-9, stop, 1e-6), stop)
        bits = [vdd * ((code >> k) & 1) for k in range(5)]
        approach = 1 - np.exp(-(time - start) / 5e-6)
        a = previous[0] + (output_a(code) - previous[0]) * approach
        b = previous[1] + (output_b(code) - previous[1]) * approach
        for k in range(len(time)):
            rows.append([time[k], *bits, a[k], b[k]])
        previous = (output_a(code), output_b(code))
        start = stop
    with open(path, "w") as handle:
        handle.write(HEADER)
        np.savetxt(handle, np.array(rows), fmt="%.15e")


def figures_of(tmp_path, output_a, output_b, **options):
    write_record(tmp_path / "trimdac.txt", output_a, output_b, **options)
    waveforms = trimdac_post.read_waveforms(tmp_path / "trimdac.txt", trimdac_post.COLUMNS)
    return trimdac_post.trim_figures(*trimdac_post.code_currents(waveforms))


# KNOWN ANSWERS

def test_ideal_units(tmp_path):
    ideal = lambda code: UNIT * units(code)  # noqa: E731
    figures = figures_of(tmp_path, ideal, ideal)
    assert figures["reach_down_pct"] == pytest.approx(100 - 29 * UNIT * 1e9, abs=1e-6)
    assert figures["reach_up_pct"] == pytest.approx(60 * UNIT * 1e9 - 100, abs=1e-6)
    assert figures["max_step_pct"] == pytest.approx(UNIT * 1e9, abs=1e-6)
    assert figures["min_step_pct"] == pytest.approx(UNIT * 1e9, abs=1e-6)
    for k in range(5):
        assert figures[f"bit{k}_units"] == pytest.approx(2 ** k, abs=1e-6)
        assert figures[f"bit{k}b_units"] == pytest.approx(2 ** k, abs=1e-6)


def test_bit_built_with_six_units(tmp_path):
    ideal = lambda code: UNIT * units(code)  # noqa: E731
    short = lambda code: UNIT * units(code, bit3=6)  # noqa: E731
    figures = figures_of(tmp_path, ideal, short)
    assert figures["bit3b_units"] == pytest.approx(6, abs=1e-6)
    assert figures["bit3_units"] == pytest.approx(8, abs=1e-6)
    assert figures["min_step_pct"] == pytest.approx(-UNIT * 1e9, abs=1e-6)
    assert figures["max_step_pct"] == pytest.approx(3 * UNIT * 1e9, abs=1e-6)


# WORST OF TWO OUTPUTS

@pytest.mark.parametrize("swap", [False, True])
def test_worst_output_sets_each_figure(tmp_path, swap):
    high = lambda code: 1.01 * UNIT * units(code)  # noqa: E731
    low = lambda code: 0.99 * UNIT * units(code)  # noqa: E731
    figures = figures_of(tmp_path, *((low, high) if swap else (high, low)))
    assert figures["reach_down_pct"] == pytest.approx(100 - 1.01 * 29 * UNIT * 1e9, abs=1e-6)
    assert figures["reach_up_pct"] == pytest.approx(0.99 * 60 * UNIT * 1e9 - 100, abs=1e-6)
    assert figures["max_step_pct"] == pytest.approx(1.01 * UNIT * 1e9, abs=1e-6)
    assert figures["min_step_pct"] == pytest.approx(0.99 * UNIT * 1e9, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_large_step_on_either_output(tmp_path, swap):
    ideal = lambda code: UNIT * units(code)  # noqa: E731
    jump = lambda code: UNIT * (units(code) + (0.5 if code >= 20 else 0))  # noqa: E731
    figures = figures_of(tmp_path, *((jump, ideal) if swap else (ideal, jump)))
    assert figures["max_step_pct"] == pytest.approx(1.5 * UNIT * 1e9, abs=1e-6)


# FAILING CIRCUITS AND BAD INPUT

def test_dead_outputs_fail_every_row(tmp_path):
    dead = lambda code: 1e-12  # noqa: E731
    figures = figures_of(tmp_path, dead, dead)
    assert figures["reach_down_pct"] < 0
    assert figures["reach_up_pct"] < 0
    assert figures["max_step_pct"] > 2.5
    assert figures["min_step_pct"] < 0


def test_missing_code_fails(tmp_path):
    ideal = lambda code: UNIT * units(code)  # noqa: E731
    with pytest.raises(ValueError, match="never applied"):
        figures_of(tmp_path, ideal, ideal, codes=range(31))


def test_repeated_code_fails(tmp_path):
    ideal = lambda code: UNIT * units(code)  # noqa: E731
    with pytest.raises(ValueError, match="twice"):
        figures_of(tmp_path, ideal, ideal, codes=[*range(32), 5])


def test_short_slot_fails(tmp_path):
    ideal = lambda code: UNIT * units(code)  # noqa: E731
    with pytest.raises(ValueError, match="too short"):
        figures_of(tmp_path, ideal, ideal, slot=60e-6)


def test_missing_and_garbled_records_fail(tmp_path):
    script = ROOT / "benches" / "trimdac_post.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""

    ideal = lambda code: UNIT * units(code)  # noqa: E731
    write_record(tmp_path / "trimdac.txt", ideal, ideal)
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "reach_down_pct = " in result.stdout

    path = tmp_path / "trimdac.txt"
    lines = path.read_text().splitlines()
    lines[1000] = " ".join(lines[1000].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
