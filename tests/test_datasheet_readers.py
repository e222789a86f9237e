import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_data as data  # noqa: E402
import datasheet_plots  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "datasheet_known" / "spec"
DRIFT = KNOWN / "drift" / "tt" / "drift.csv"
COMPARE = KNOWN / "model" / "tt" / "compare.csv"
LINE = KNOWN / "line" / "tt"
SWEEP = CASES / "datasheet_sweeps" / "temperature_tt.csv"
LOT = CASES / "datasheet_lot.csv"


def copy_with(tmp_path, source, edit):
    path = tmp_path / Path(source).name
    path.write_text(edit(Path(source).read_text()))
    return path


def write_waveforms(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(header) + "\n")
        np.savetxt(handle, np.array(rows), fmt="%.15e")


# TABLES

def test_drift_known():
    temperature, output_a, output_b = data.read_drift(DRIFT)
    assert list(temperature) == [0, 27, 70]
    assert list(output_a) == [98.0, 100.0, 103.5]
    assert list(output_b) == [97.5, 99.5, 102.0]


def test_compare_sorted_by_code():
    compare = data.read_compare(COMPARE)
    assert list(compare["code"]) == list(range(32))
    assert compare["transistor_a_na"][0] == pytest.approx(69.0)
    assert compare["model_b_na"][31] == pytest.approx(69.3 + 2.4 * 31)


def test_sweep_sorted_along_its_axis():
    sweeps = data.read_sweep(SWEEP, "temperature_c")
    assert sorted(sweeps) == list(range(32))
    temperature, output_a, output_b = sweeps[13]
    assert list(temperature) == [0, 70]
    assert list(output_a) == pytest.approx([69 + 2.4 * 13, 69 + 2.4 * 13 + 7])
    assert list(output_b) == pytest.approx([69.5 + 2.4 * 13, 69.5 + 2.4 * 13 + 7])


def test_lot_keeps_failed_parts_with_errors_and_counts_unread_ones():
    errors_a, errors_b, unread = data.read_lot(LOT)
    assert list(errors_a) == [-0.5, 1.25, 4.5]
    assert list(errors_b) == [0.75, -2.0, 3.0]
    assert unread == ["4"]


def test_line_points_in_nanoamps():
    points = data.read_line_points(LINE)
    assert points[:, 0].tolist() == [1.62, 1.8, 1.98]
    assert points[:, 1] == pytest.approx([99.265, 99.415, 99.556])
    assert points[:, 2] == pytest.approx([99.35, 99.5, 99.64])


@pytest.mark.parametrize("reader, source, edit, message", [
    (data.read_drift, DRIFT, lambda text: text.replace("103.500000", "10e.5"), "drift.csv:4"),
    (data.read_drift, DRIFT, lambda text: text.replace("temperature_c", "temperature"), "header"),
    (data.read_drift, DRIFT, lambda text: text.replace("\n70,", "\n20,"), "rise"),
    (data.read_drift, DRIFT, lambda text: text.splitlines()[0] + "\n", "no data"),
    (data.read_compare, COMPARE, lambda text: text.replace("\n13,", "\n12,"), "each once"),
    (data.read_compare, COMPARE, lambda text: text.replace("143.6000", "nan"), "not finite"),
    (lambda path: data.read_sweep(path, "temperature_c"), SWEEP,
     lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("31,")), "code 31 has 0 points"),
    (lambda path: data.read_sweep(path, "temperature_c"), SWEEP, lambda text: text.replace("\n5,0,", "\n5,70,"),
     "same temperature_c twice"),
    (lambda path: data.read_sweep(path, "temperature_c"), SWEEP, lambda text: text + "32,0,1.8,1,1\n32,70,1.8,1,1\n",
     "outside"),
    (data.read_lot, LOT, lambda text: text.replace(",pass,\n2", ",passed,\n2"), "result 'passed'"),
    (data.read_lot, LOT, lambda text: text.replace("-2.0000", "-2.0x"), "datasheet_lot.csv:3"),
    (data.read_lot, LOT, lambda text: text.replace("0.7500,pass", ",pass"), "'' is not a number"),
    (data.read_line_points, LINE / "run.log", lambda text: text.replace("ib_high ", "ib_top "), "no ib_high"),
    (data.read_line_points, LINE / "run.log", lambda text: text.replace("9.964000e-08", "9.96.4e-08"), "not a number"),
])
def test_garbled_table_fails(tmp_path, reader, source, edit, message):
    path = copy_with(tmp_path, source, edit)
    target = tmp_path if reader is data.read_line_points else path
    with pytest.raises(data.DataError, match=message):
        reader(target)


@pytest.mark.parametrize("reader", [
    data.read_drift,
    data.read_compare,
    data.read_lot,
    data.check_png,
    lambda path: data.read_sweep(path, "vdd_v"),
])
def test_missing_table_fails(tmp_path, reader):
    with pytest.raises(data.DataError, match="absent.csv: missing"):
        reader(tmp_path / "absent.csv")


@pytest.mark.parametrize("reader", [
    data.read_line_points,
    data.read_trimdac,
    data.read_compliance,
    lambda folder: data.read_startup(folder, "fast"),
    lambda folder: data.read_startup(folder, "slow"),
])
def test_missing_record_fails(tmp_path, reader):
    with pytest.raises(data.DataError, match=str(tmp_path) + ".*: missing"):
        reader(tmp_path)


def test_layout_that_is_not_a_png_fails(tmp_path):
    path = tmp_path / "layout.png"
    path.write_text("GDS\n")
    with pytest.raises(data.DataError, match="not a PNG"):
        data.check_png(path)


def test_committed_layout_png_is_read():
    assert data.check_png(ROOT / "doc" / "vb_core_layout.png")


# WAVEFORM RECORDS

def trimdac_rows(unit=2.5e-9):
    rows = []
    for code in range(32):
        bits = [1.8 * ((code >> k) & 1) for k in range(5)]
        for step in range(10):
            time = code * 100e-6 + step * 10e-6
            rows.append([time, *bits, (29 + code) * unit, (29 + code) * unit * 1.01])
    return rows


def test_trimdac_known(tmp_path):
    write_waveforms(tmp_path / "trimdac.txt", ("time", *data.trimdac_post.COLUMNS), trimdac_rows())
    output_a, output_b = data.read_trimdac(tmp_path)
    assert output_a == pytest.approx([(29 + code) * 2.5 for code in range(32)])
    assert output_b == pytest.approx([(29 + code) * 2.525 for code in range(32)])


def test_trimdac_with_a_code_missing_fails(tmp_path):
    rows = [row for row in trimdac_rows() if row[1:6] != [1.8, 0, 1.8, 1.8, 0]]
    write_waveforms(tmp_path / "trimdac.txt", ("time", *data.trimdac_post.COLUMNS), rows)
    with pytest.raises(data.DataError, match=r"trimdac.txt: codes \[13\]"):
        data.read_trimdac(tmp_path)


def test_compliance_known(tmp_path):
    rows = []
    for level, (force, current) in enumerate(((0.3, 93e-9), (0.9, 93.5e-9), (1.3, 94e-9))):
        for step in range(11):
            rows.append([level * 110e-6 + step * 10e-6, force, current, current * 0.99])
    write_waveforms(tmp_path / "compliance.txt", ("time", *data.compliance_post.COLUMNS), rows)
    voltages, output_a, output_b = data.read_compliance(tmp_path)
    assert list(voltages) == pytest.approx([0.3, 0.9, 1.3])
    assert list(output_a) == pytest.approx([93.0, 93.5, 94.0])
    assert list(output_b) == pytest.approx([92.07, 92.565, 93.06])


def test_startup_time_counts_from_the_lowest_supply(tmp_path):
    # a 10 us ramp to 1.8 V passes 1.62 V at 9 us
    rows = [[0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [10e-6, 1.8, 50e-9, 49e-9, 1e-5, 1e-6], [20e-6, 1.8, 100e-9, 99e-9, 1e-5, 1e-6]]
    write_waveforms(tmp_path / "startup_fast.txt", ("time", *data.startup_post.COLUMNS), rows)
    record = data.read_startup(tmp_path, "fast")
    assert list(record["time_us"]) == pytest.approx([-9.0, 1.0, 11.0])
    assert list(record["output_a_na"]) == pytest.approx([0.0, 50.0, 100.0])
    assert list(record["output_b_na"]) == pytest.approx([0.0, 49.0, 99.0])


@pytest.mark.parametrize("name, reader", [
    ("trimdac.txt", data.read_trimdac),
    ("compliance.txt", data.read_compliance),
    ("startup_slow.txt", lambda folder: data.read_startup(folder, "slow")),
])
def test_garbled_record_fails(tmp_path, name, reader):
    (tmp_path / name).write_text(" time v(x)\n 0 1\n 1e-6 1\n")
    with pytest.raises(data.DataError, match=name + ": columns"):
        reader(tmp_path)


def test_startup_record_that_never_reaches_the_supply_fails(tmp_path):
    rows = [[0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [10e-6, 1.2, 50e-9, 49e-9, 1e-5, 1e-6]]
    write_waveforms(tmp_path / "startup_fast.txt", ("time", *data.startup_post.COLUMNS), rows)
    with pytest.raises(data.DataError, match="startup_fast.txt: the supply ends"):
        data.read_startup(tmp_path, "fast")


# WHOLE SCRIPT

def test_script_names_the_missing_input_and_writes_nothing(tmp_path, capsys):
    signoff = tmp_path / "signoff"
    shutil.copytree(CASES / "datasheet_known", signoff)
    out = tmp_path / "out"
    status = datasheet_plots.main([
        "--signoff", str(signoff), "--config", str(CASES / "datasheet_config.toml"),
        "--sweeps", str(CASES / "datasheet_sweeps"), "--lot", str(LOT), "--out", str(out),
    ])
    assert status == 2
    assert "drift/ss/drift.csv: missing" in capsys.readouterr().err
    assert not out.exists()


def startup_rows(ramp, vdd=1.8):
    time = np.arange(0, ramp + 1.2e-3, 1e-6)
    supply = np.minimum(time / ramp, 1.0) * vdd
    output = np.where(time > ramp, 100e-9 * (1 + 0.4 * np.exp(-(time - ramp) / 20e-6)), 0.0)
    return np.column_stack((time, supply, output, output * 0.99, np.full_like(time, 1e-5), np.full_like(time, 1e-6)))


def test_script_writes_every_plot_and_the_table(tmp_path):
    signoff = tmp_path / "signoff"
    shutil.copytree(CASES / "datasheet_known", signoff)
    spec = signoff / "spec"
    sweeps = tmp_path / "sweeps"
    sweeps.mkdir()
    shutil.copy(SWEEP, sweeps)
    for corner in ("tt", "ss", "ff"):
        (spec / "drift" / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(DRIFT, spec / "drift" / corner)
        (spec / "line" / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(LINE / "run.log", spec / "line" / corner)
        (spec / "supply_rejection" / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(KNOWN / "supply_rejection" / "tt" / "supply_rejection.txt", spec / "supply_rejection" / corner)
        lines = ["code,temperature_c,vdd_v,output_a_na,output_b_na"]
        lines += [f"{code},27,{vdd:.2f},{(29 + code) * 2.4 * (1 + 0.01 * (vdd - 1.8)):.4f},{(29 + code) * 2.4:.4f}"
                  for code in range(32) for vdd in (1.62, 1.8, 1.98)]
        (sweeps / f"supply_{corner}.csv").write_text("\n".join(lines) + "\n")
    for bench, corner in (("trimdac", "tt"), ("compliance", "ss"), ("startup", "ss"), ("startup", "ff")):
        (spec / bench / corner).mkdir(parents=True)
    write_waveforms(spec / "trimdac" / "tt" / "trimdac.txt", ("time", *data.trimdac_post.COLUMNS), trimdac_rows())
    rows = [[level * 110e-6 + step * 10e-6, 0.3 + 0.1 * level, 93e-9 + level * 0.02e-9, 93e-9]
            for level in range(11) for step in range(11)]
    write_waveforms(spec / "compliance" / "ss" / "compliance.txt", ("time", *data.compliance_post.COLUMNS), rows)
    for corner in ("ss", "ff"):
        for name, ramp in (("startup_fast.txt", 10e-6), ("startup_slow.txt", 1e-3)):
            write_waveforms(spec / "startup" / corner / name, ("time", *data.startup_post.COLUMNS), startup_rows(ramp))

    out = tmp_path / "out"
    status = datasheet_plots.main([
        "--signoff", str(signoff), "--config", str(CASES / "datasheet_config.toml"),
        "--sweeps", str(sweeps), "--lot", str(LOT), "--out", str(out),
    ])
    assert status == 0
    for name, _ in datasheet_plots.PLOTS:
        png = (out / name).read_bytes()
        width = int.from_bytes(png[16:20], "big")
        assert png.startswith(data.PNG_SIGNATURE)
        assert 600 <= width <= 900
        assert len(png) < 120_000
    table = (out / "datasheet_characteristics.rst").read_text()
    assert table.startswith(".. Generated by doc/datasheet_plots.py")
    assert "   * - agreement" in table


# SUPPLY REJECTION

REJECTION = KNOWN / "supply_rejection" / "tt"


def test_rejection_known():
    curves = data.read_rejection(REJECTION)
    assert list(curves["frequency"]) == [10, 1e3, 1e6]
    assert list(curves["held_a"]) == pytest.approx([1.5, 1.4, 51])
    assert list(curves["loaded_b"]) == pytest.approx([2.1, 2.08, 260])


def test_rejection_missing_fails(tmp_path):
    with pytest.raises(data.DataError, match="missing"):
        data.read_rejection(tmp_path)


def test_rejection_garbled_fails(tmp_path):
    copy_with(tmp_path, REJECTION / "supply_rejection.txt", lambda text: text.replace("5.1e+01", "5.1x+01"))
    with pytest.raises(data.DataError):
        data.read_rejection(tmp_path)


def test_rejection_swapped_columns_fail(tmp_path):
    copy_with(tmp_path, REJECTION / "supply_rejection.txt", lambda text: text.replace("held_a          held_b", "held_b          held_a"))
    with pytest.raises(data.DataError, match="columns"):
        data.read_rejection(tmp_path)


def test_rejection_falling_frequency_fails(tmp_path):
    copy_with(tmp_path, REJECTION / "supply_rejection.txt", lambda text: text.replace(" 1.0e+06", " 1.0e+02"))
    with pytest.raises(data.DataError, match="frequency"):
        data.read_rejection(tmp_path)


def test_plot_view_counts_leaves():
    assert data.plot_view([]) == "schematic"
    assert data.plot_view(["vb_core"]) == "vb_core extracted"
    assert data.plot_view(["vb_core", "vb_pmirror", "vb_startup"]) == "3 leaves extracted"
