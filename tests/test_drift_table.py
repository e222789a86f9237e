import pytest

from virga_trim.bench import write_drift_table


def test_drift_table_in_nanoamps(tmp_path):
    record = {"temperatures": [0.0, 27.0, 70.0], "currents": {"A": [98e-9, 100e-9, 103.5e-9], "B": [97e-9, 99e-9, 101e-9]}}
    path = tmp_path / "drift.csv"
    write_drift_table(path, record)
    assert path.read_text().splitlines() == [
        "temperature_c,output_a_na,output_b_na",
        "0,98.000000,97.000000",
        "27,100.000000,99.000000",
        "70,103.500000,101.000000",
    ]


def test_drift_table_with_a_missing_current_fails(tmp_path):
    record = {"temperatures": [0.0, 27.0, 70.0], "currents": {"A": [98e-9, 100e-9], "B": [97e-9, 99e-9, 101e-9]}}
    with pytest.raises(ValueError):
        write_drift_table(tmp_path / "drift.csv", record)
