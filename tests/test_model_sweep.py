import csv

import numpy as np
import pytest

from virga_model.sweep import SweepError, line_pct_per_v, misses, summarize, write_rows

SUPPLIES = np.round(np.arange(1.62, 1.98 + 0.03, 0.06), 6)
TEMPERATURES = np.arange(0.0, 71.0, 1.0)


def rows_over_temperature(spread_of_code=lambda code: 0.0):
    rows = []
    for code in range(32):
        unit = 2.4e-9 * (29 + code)
        for temperature in TEMPERATURES:
            # linear in temperature, so the spread is exactly the slope times 70 C
            value = unit * (1 + spread_of_code(code) / 100 * (temperature - 27.0) / 70.0)
            rows.append((code, float(temperature), 1.8, value, value))
    return rows


def rows_over_supply(slope_of_code=lambda code: 0.0):
    rows = []
    for code in range(32):
        unit = 2.4e-9 * (29 + code)
        for supply in SUPPLIES:
            value = unit * (1 + slope_of_code(code) / 100 * (supply - 1.8))
            rows.append((code, 27.0, float(supply), value, value))
    return rows


# LINE


def test_line_known():
    currents = 100e-9 * (1 + 0.01 * (SUPPLIES - 1.8))
    assert line_pct_per_v(SUPPLIES, currents, currents) == pytest.approx(1.0, rel=1e-9)


def test_line_worst_output_in_both_orders():
    flat = np.full(SUPPLIES.shape, 100e-9)
    steep = 100e-9 * (1 - 0.03 * (SUPPLIES - 1.8))
    assert line_pct_per_v(SUPPLIES, flat, steep) == pytest.approx(3.0, rel=1e-9)
    assert line_pct_per_v(SUPPLIES, steep, flat) == pytest.approx(3.0, rel=1e-9)


def test_line_needs_the_reference_supply():
    with pytest.raises(SweepError):
        line_pct_per_v([1.62, 1.98], [1e-7, 1e-7], [1e-7, 1e-7])


def test_line_rejects_a_dead_output():
    currents = np.full(SUPPLIES.shape, 100e-9)
    dead = currents.copy()
    dead[2] = 0.0
    with pytest.raises(SweepError):
        line_pct_per_v(SUPPLIES, currents, dead)


# SUMMARY AND MISSES


def test_summary_known_and_misses_listed():
    drift = {0: 16.0, 31: 9.0}
    slope = {31: -2.5, 7: 1.5}
    summary = summarize(
        rows_over_temperature(lambda code: drift.get(code, 5.0)),
        rows_over_supply(lambda code: slope.get(code, 0.5)),
    )
    figures = {code: (drift_pct, line) for code, drift_pct, line in summary}
    assert figures[0][0] == pytest.approx(16.0, rel=1e-6)
    assert figures[13][0] == pytest.approx(5.0, rel=1e-6)
    assert figures[31][1] == pytest.approx(2.5, rel=1e-6)
    assert figures[7][1] == pytest.approx(1.5, rel=1e-6)

    found = misses(summary)
    assert len(found) == 2
    assert any(item.startswith("code 0: drift") for item in found)
    assert any(item.startswith("code 31: line") for item in found)


def test_summary_needs_every_code():
    rows = [row for row in rows_over_temperature() if row[0] != 17]
    with pytest.raises(SweepError, match="17"):
        summarize(rows, rows_over_supply())


def test_summary_needs_27_c():
    rows = [row for row in rows_over_temperature() if row[1] != 27.0]
    with pytest.raises(SweepError, match="27"):
        summarize(rows, rows_over_supply())


def test_tables_in_nanoamperes(tmp_path):
    path = tmp_path / "temperature_tt.csv"
    write_rows(path, [(13, 27.0, 1.8, 100e-9, 99.5e-9)])
    with path.open() as stream:
        rows = list(csv.reader(stream))
    assert rows == [
        ["code", "temperature_c", "vdd_v", "output_a_na", "output_b_na"],
        ["13", "27", "1.8", "100.000000", "99.500000"],
    ]
