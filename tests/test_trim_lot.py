import csv
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

import pytest

from virga_trim import Instrument, bench, lot
from virga_trim.bench import TRIM_HORIZON, BenchCircuit, NgspiceInstrument
from virga_trim.ngspice import SimulationError
from virga_trim.procedure import NOMINAL_CODE, SETTLE_TIME

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NANO = 1e-9
HEADER = "part,seed,reading_16_v,current_16_na,code,output_a_na,output_b_na,error_a_pct,error_b_pct,result,reason"
NUMERIC = ("reading_16_v", "current_16_na", "code", "output_a_na", "output_b_na", "error_a_pct", "error_b_pct")


class LinearInstrument(Instrument):
    """Outputs of (29 + code) units seen through a tester with a gain error.

    replacements maps the index of a reading (0 at code 16, then A and B at the
    chosen code) to the raw value returned in its place, or to an exception.
    """

    def __init__(self, unit_a, unit_b, gain, replacements):
        self.unit = {"A": unit_a, "B": unit_b}
        self.gain = gain
        self.replacements = dict(replacements)
        self.code = NOMINAL_CODE
        self.clock = 0.0
        self.code_time = 0.0
        self.connected = {"A": False, "B": False}
        self.reads = 0

    def true_current(self, pin):
        return (29 + self.code) * self.unit[pin]

    def set_code(self, code):
        assert isinstance(code, int) and 0 <= code <= 31
        if code != self.code:
            self.code = code
            self.code_time = self.clock

    def connect_tester(self, pin):
        self.connected[pin] = True

    def disconnect_tester(self, pin):
        self.connected[pin] = False

    def wait(self, seconds):
        self.clock += seconds

    def read_output(self, pin):
        assert self.connected[pin]
        assert self.clock - self.code_time >= SETTLE_TIME
        index = self.reads
        self.reads += 1
        if index in self.replacements:
            replacement = self.replacements[index]
            if isinstance(replacement, Exception):
                raise replacement
            return replacement
        return self.gain * self.true_current(pin) * 100e3


class LinearPart(lot.Part):
    def __init__(self, number, current_16, ratio_b=1.0, gain=1.0, replacements=(), seed=None, delay=0.0):
        self.number = number
        self.seed = seed
        self.unit = current_16 / 45
        self.ratio_b = ratio_b
        self.gain = gain
        self.replacements = dict(replacements)
        self.delay = delay
        self.last = None

    @contextmanager
    def instrument(self):
        time.sleep(self.delay)
        self.last = LinearInstrument(self.unit, self.unit * self.ratio_b, self.gain, self.replacements)
        yield self.last


class BrokenPart(lot.Part):
    """A part whose tester or simulator fails on connection."""

    def __init__(self, number, error):
        self.number = number
        self.seed = None
        self.error = error

    def instrument(self):
        raise self.error


def nominal(number, **options):
    return LinearPart(number, 100 * NANO, **options)


def read_back(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


# KNOWN ANSWERS


def test_part_reading_high_and_part_reading_low():
    # 110 nA at 16 asks for 4500 / 110 - 29 = 11.91, so code 12 and 41 units of 110 / 45 nA.
    # 90 nA at 16 asks for exactly 21, so 50 units of 2 nA.
    high, low = LinearPart(1, 110 * NANO), LinearPart(2, 90 * NANO)
    rows = lot.run_lot([high, low])

    assert [row["part"] for row in rows] == ["1", "2"]
    assert rows[0]["code"] == "12"
    assert float(rows[0]["reading_16_v"]) == pytest.approx(0.011, rel=1e-6)
    assert float(rows[0]["current_16_na"]) == pytest.approx(110.0, abs=1e-4)
    assert float(rows[0]["output_a_na"]) == pytest.approx(41 * 110 / 45, abs=1e-4)
    assert float(rows[0]["error_a_pct"]) == pytest.approx(0.2222, abs=1e-4)
    assert rows[0]["result"] == "pass" and rows[0]["reason"] == ""

    assert rows[1]["code"] == "21"
    assert float(rows[1]["output_b_na"]) == pytest.approx(100.0, abs=1e-4)
    assert float(rows[1]["error_b_pct"]) == pytest.approx(0.0, abs=1e-4)
    assert rows[1]["result"] == "pass"


@pytest.mark.parametrize(
    "ratio_b, reason",
    [
        (1.06, "output B reads +6.00 %, outside 4 %"),
        (0.95, "output B reads -5.00 %, outside 4 %"),
    ],
)
def test_output_b_outside_the_window_fails(ratio_b, reason):
    (row,) = lot.run_lot([nominal(1, ratio_b=ratio_b)])
    assert row["code"] == "16"
    assert row["result"] == "fail"
    assert row["reason"] == reason
    assert float(row["error_a_pct"]) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize(
    "current_16, code, error, reason",
    [
        # 4500 / 200 - 29 = -6.5, clamped to 0, so 29 units of 200 / 45 nA
        (200.0, "0", 29 * 200 / 45 - 100, "output A reads +28.89 % and output B reads +28.89 %, outside 4 %"),
        # 4500 / 70 - 29 = 35.3, clamped to 31, so 60 units of 70 / 45 nA
        (70.0, "31", 60 * 70 / 45 - 100, "output A reads -6.67 % and output B reads -6.67 %, outside 4 %"),
    ],
)
def test_parts_beyond_the_trim_range_fail(current_16, code, error, reason):
    (row,) = lot.run_lot([LinearPart(1, current_16 * NANO)])
    assert row["code"] == code
    assert float(row["error_a_pct"]) == pytest.approx(error, abs=1e-3)
    assert row["result"] == "fail"
    assert row["reason"] == reason


# SCALED TESTER


@pytest.mark.parametrize(
    "gain, code, reported_na, true_na",
    [
        # reads 90 nA at 16, picks 21, reads 0.9 * 50 * 100 / 45 = 100 nA, truly 111.1 nA
        (0.9, 21, 100.0, 50 * 100 / 45),
        # reads 110 nA at 16, picks 12, reads 1.1 * 41 * 100 / 45 = 100.2 nA, truly 91.1 nA
        (1.1, 12, 1.1 * 41 * 100 / 45, 41 * 100 / 45),
    ],
)
def test_scaled_tester_passes_parts_that_are_off(gain, code, reported_na, true_na):
    part = nominal(1, gain=gain)
    (row,) = lot.run_lot([part])

    assert row["code"] == str(code)
    assert float(row["reading_16_v"]) == pytest.approx(gain * 0.01, rel=1e-6)
    assert float(row["current_16_na"]) == pytest.approx(gain * 100.0, abs=1e-4)
    assert float(row["output_a_na"]) == pytest.approx(reported_na, abs=1e-4)
    assert float(row["output_b_na"]) == pytest.approx(reported_na, abs=1e-4)
    assert row["result"] == "pass"

    # The report holds what the tester read. The pins carry 1 / gain of the target.
    true_current = part.last.true_current("A")
    assert true_current == pytest.approx(true_na * NANO, rel=1e-9)
    assert abs(true_current / (100 * NANO) - 1.0) > 0.04


# BAD READINGS


BAD_READINGS = [
    ({0: None}, "missing reading at code 16: ", ()),
    ({2: None}, "missing reading of output B at code 16: ", ("reading_16_v", "current_16_na", "code", "output_a_na", "error_a_pct")),
    ({0: "0.0l"}, "garbled reading at code 16: ", ()),
    ({1: [0.01, 0.01]}, "garbled reading of output A at code 16: ", ("reading_16_v", "current_16_na", "code")),
    ({0: -0.01}, "out-of-range reading at code 16: ", ()),
    ({2: 0.0}, "out-of-range reading of output B at code 16: ", ("reading_16_v", "current_16_na", "code", "output_a_na", "error_a_pct")),
    # 60 nA at code 16 asks for code 46
    ({0: 0.006}, "out-of-range reading at code 16: code-16 current 60.00 nA asks for code 46.0", ("reading_16_v", "current_16_na")),
]


@pytest.mark.parametrize("position", [0, 2], ids=["first", "last"])
@pytest.mark.parametrize("replacements, reason, kept", BAD_READINGS)
def test_bad_reading_fails_its_part_and_the_lot_goes_on(tmp_path, position, replacements, reason, kept):
    parts = [nominal(number) for number in (1, 2, 3)]
    parts[position].replacements = replacements
    rows = lot.run_lot(parts)

    bad = rows[position]
    assert bad["result"] == "fail"
    assert bad["reason"].startswith(reason)
    for column in NUMERIC:
        assert (bad[column] != "") == (column in kept), column
    for index, row in enumerate(rows):
        assert row["part"] == str(index + 1)
        if index != position:
            assert row["result"] == "pass" and all(row[column] != "" for column in NUMERIC)

    path = tmp_path / "lot.csv"
    lot.write_report(path, rows)
    assert [row["result"] for row in read_back(path)] == [row["result"] for row in rows]


def test_reading_kept_before_a_later_bad_one():
    (row,) = lot.run_lot([nominal(1, replacements={2: "overload"})])
    assert float(row["reading_16_v"]) == pytest.approx(0.01, rel=1e-9)
    assert float(row["output_a_na"]) == pytest.approx(100.0, abs=1e-4)
    assert row["output_b_na"] == "" and row["error_b_pct"] == ""


@pytest.mark.parametrize("position", [0, 2], ids=["first", "last"])
@pytest.mark.parametrize(
    "make_part, reason",
    [
        (lambda n: nominal(n, replacements={1: SimulationError("ngspice stopped during: resume")}), "ngspice stopped during: resume"),
        (lambda n: BrokenPart(n, SimulationError("ngspice: Error: unknown model")), "ngspice: Error: unknown model"),
        (lambda n: BrokenPart(n, SimulationError("missing model file /nokit/models.spice")), "ngspice: missing model file"),
        (lambda n: BrokenPart(n, ConnectionError("handler timed out")), "ConnectionError: handler timed out"),
    ],
)
def test_part_that_cannot_be_read_gets_a_row(position, make_part, reason):
    parts = [nominal(number) for number in (1, 2, 3)]
    parts[position] = make_part(position + 1)
    rows = lot.run_lot(parts)
    assert [row["part"] for row in rows] == ["1", "2", "3"]
    assert rows[position]["result"] == "fail"
    assert rows[position]["reason"].startswith(reason)
    assert sum(row["result"] == "pass" for row in rows) == 2


def test_long_reason_stays_on_one_line():
    error = SimulationError("ngspice: " + "line\n" * 200)
    (row,) = lot.run_lot([BrokenPart(1, error)])
    assert "\n" not in row["reason"]
    assert len(row["reason"]) <= lot.REASON_LENGTH


# PARALLEL PARTS


def test_rows_stay_in_part_order_with_jobs():
    # the first parts finish last
    parts = [nominal(number, delay=0.05 * (6 - number), seed=7000 + number) for number in range(1, 7)]
    finished = []
    rows = lot.run_lot(parts, jobs=3, progress=lambda row: finished.append(row["part"]))
    assert [row["part"] for row in rows] == ["1", "2", "3", "4", "5", "6"]
    assert [row["seed"] for row in rows] == [str(7000 + number) for number in range(1, 7)]
    assert sorted(finished) == sorted(row["part"] for row in rows)


def test_jobs_must_be_positive():
    with pytest.raises(ValueError):
        lot.run_lot([nominal(1)], jobs=0)


# REPORT


def test_report_columns_and_quoting(tmp_path):
    rows = lot.run_lot([nominal(1, seed=7001), nominal(2, ratio_b=1.06, seed=7002)])
    path = tmp_path / "lot.csv"
    lot.write_report(path, rows)

    lines = path.read_text().splitlines()
    assert lines[0] == HEADER
    assert len(lines) == 3
    assert lines[1].startswith("1,7001,0.01,100.0000,16,100.0000,100.0000,0.0000,0.0000,pass,")
    # the reason holds a comma, so it is quoted
    assert lines[2].endswith(',fail,"output B reads +6.00 %, outside 4 %"')
    assert read_back(path) == rows


def test_part_without_seed_leaves_it_empty():
    (row,) = lot.run_lot([nominal(1)])
    assert row["seed"] == ""


# SUMMARY


def summary_row(part, code, error_a, error_b, result="pass", reason=""):
    row = dict.fromkeys(lot.COLUMNS, "")
    row.update(part=str(part), code=str(code), error_a_pct=str(error_a), error_b_pct=str(error_b))
    row.update(result=result, reason=reason)
    return row


def test_summary_counts_and_statistics():
    rows = [
        summary_row(1, 14, 1.0, -3.0),
        summary_row(2, 15, -2.0, 2.0),
        summary_row(3, 14, 3.0, 0.5),
        summary_row(4, "", "", "", "fail", "missing reading at code 16: no reading"),
    ]
    lines = lot.summary_lines(rows)
    assert lines[0] == "parts 4, passed 3, failed 1"
    assert lines[1] == "codes 14: 2, 15: 1"
    # error_a 1, -2, 3: mean 0.667, sample sigma 2.517
    assert lines[2] == "error_a_pct min -2.000 mean +0.667 max +3.000 sigma 2.517 worst part 3 (+3.000)"
    assert lines[3] == "error_b_pct min -3.000 mean -0.167 max +2.000 sigma 2.566 worst part 1 (-3.000)"
    assert lines[4] == "part 4 failed: missing reading at code 16: no reading"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_part_in_both_orders(order):
    pair = [summary_row(1, 16, -3.0, 0.0), summary_row(2, 16, 2.5, 0.0)]
    rows = [pair[index] for index in order]
    assert lot.worst(rows, "error_a_pct")["part"] == "1"


def test_summary_of_a_lot_with_no_readings():
    rows = [summary_row(1, "", "", "", "fail", "ngspice: died")]
    assert lot.summary_lines(rows) == ["parts 1, passed 0, failed 1", "part 1 failed: ngspice: died"]


# SIMULATED PARTS


def test_part_seeds_of_a_lot():
    assert lot.part_seed(7, 1) == 1_000_007_001
    assert lot.part_seed(7, 100) == 1_000_007_100
    parts = lot.simulated_lot(3, 7, "work")
    assert [(part.number, part.seed) for part in parts] == [
        (1, 1_000_007_001), (2, 1_000_007_002), (3, 1_000_007_003)]
    assert [part.workdir.name for part in parts] == ["part_001", "part_002", "part_003"]
    for lot_seed, number in ((7, 1000), (7, 0), (0, 1), (1_000_000, 1)):
        with pytest.raises(ValueError):
            lot.part_seed(lot_seed, number)


def signoff_sample_seed(seed, sample):
    # signoff's draw of sample k (from 1) under --seed S
    return abs(seed) % 100_000 * 10_000 + sample


def test_part_seeds_never_meet_signoff_samples():
    # lot seed 50 once gave the seeds of make mismatch (--seed 5)
    assert lot.part_seed(50, 1) != signoff_sample_seed(5, 1)
    highest_signoff = signoff_sample_seed(99_999, 10_000)
    assert lot.part_seed(1, 1) > highest_signoff
    assert lot.part_seed(lot.LOT_SEEDS, lot.PARTS_PER_LOT) < 2**31


def test_header_draws_mismatch_at_tt(tmp_path):
    text = lot.write_header(tmp_path / "header.spice", 7042).read_text()
    lines = text.splitlines()
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".option seed=7042" in lines
    assert ".temp 27" in lines and ".param vdd=1.8" in lines
    assert any(line.endswith("combined/continuous/parameters_fet_tt.spice") for line in lines)
    assert any(line.endswith("combined/corners/tt.spice") for line in lines)
    assert not any("_ss" in line or "_ff" in line for line in lines)


def test_header_with_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError):
        lot.write_header(tmp_path / "header.spice", 7001)


def test_cells_take_the_extracted_leaves(tmp_path):
    for cell in lot.EXTRACTED_CELLS:
        (tmp_path / f"{cell}.spice").write_text("* extracted\n")
    lines = lot.write_cells(tmp_path / "cells.spice", tmp_path).read_text().splitlines()
    includes = [Path(line.split()[1]) for line in lines if line.startswith(".include")]
    extracted = [path for path in includes if path.parent == tmp_path.resolve()]
    assert [path.stem for path in extracted] == list(lot.EXTRACTED_CELLS)
    assert [path.stem for path in includes if path not in extracted] == list(lot.SCHEMATIC_CELLS)
    assert all(path.parent == ROOT / "design" for path in includes if path not in extracted)
    assert sorted([*lot.EXTRACTED_CELLS, *lot.SCHEMATIC_CELLS]) == sorted(
        ["vb_core", "vb_pmirror", "vb_cascode_bias", "vb_startup", "vb_output_mirror", "vb_trim_switch",
         "vb_enable"])


def test_cells_without_an_extracted_leaf_fail(tmp_path):
    with pytest.raises(SimulationError, match="missing extracted leaf"):
        lot.write_cells(tmp_path / "cells.spice", tmp_path / "empty")


def test_spiceinit_selects_the_kit_mode(tmp_path):
    lines = lot.write_spiceinit(tmp_path).read_text().splitlines()
    assert "set ngbehavior=hsa" in lines
    assert "set num_threads=1" in lines


# COMMAND


def test_lot_without_the_extracted_leaves_fails_every_part(tmp_path, capsys):
    report = tmp_path / "lot.csv"
    report.write_text("stale\n")
    arguments = ["--parts", "3", "--jobs", "2", "--report", str(report), "--workdir", str(tmp_path / "parts")]
    status = lot.main([*arguments, "--extracted", str(tmp_path / "no_leaves")])

    assert status == 1
    rows = read_back(report)
    assert [row["part"] for row in rows] == ["1", "2", "3"]
    assert [row["seed"] for row in rows] == ["1000007001", "1000007002", "1000007003"]
    assert all(row["result"] == "fail" and "missing extracted leaf" in row["reason"] for row in rows)
    assert "parts 3, passed 0, failed 3" in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [["--parts", "0"], ["--parts", "1000"], ["--seed", "0"], ["--seed", "1000000"], ["--jobs", "0"]])
def test_lot_refuses_bad_options(arguments, tmp_path):
    with pytest.raises(SystemExit):
        lot.main([*arguments, "--report", str(tmp_path / "lot.csv"), "--workdir", str(tmp_path)])


# TESTER ON A KNOWN LOAD


class ResistorPart(lot.Part):
    """Resistors in place of the macro, read through the trim testbench."""

    def __init__(self, workdir):
        self.number = 1
        self.seed = None
        self.workdir = workdir

    @contextmanager
    def instrument(self):
        lot.write_spiceinit(self.workdir)
        header = lot.write_header(self.workdir / "header.spice", 7001)
        cells = CASES / "trim_resistor_cells.spice"
        with BenchCircuit(header, cells, self.workdir, "resistor.sp") as circuit:
            circuit.power_up(NOMINAL_CODE, 27.0, 1.8, TRIM_HORIZON)
            yield NgspiceInstrument(circuit)


def test_tester_reads_known_resistors(tmp_path):
    # 0.9 V through 100 kOhm into 4.4 MOhm is 200.0 nA on output A, and into
    # 9.9 MOhm 90.0 nA on output B. 200 nA at code 16 asks for -6.5, clamped to 0.
    (row,) = lot.run_lot([ResistorPart(tmp_path)])
    assert float(row["reading_16_v"]) == pytest.approx(0.02, rel=1e-3)
    assert float(row["current_16_na"]) == pytest.approx(200.0, rel=1e-3)
    assert row["code"] == "0"
    assert float(row["output_a_na"]) == pytest.approx(200.0, rel=1e-3)
    assert float(row["output_b_na"]) == pytest.approx(90.0, rel=1e-3)
    assert row["result"] == "fail"
    assert row["reason"] == "output A reads +100.00 % and output B reads -10.00 %, outside 4 %"


# SIMULATED LOT


@pytest.mark.slow
def test_short_simulated_lot(tmp_path):
    # The leaves are extracted into the test's own folder, because a clean clone
    # has no build/extracted and signoff run may be extracting beside this test.
    extract = subprocess.run(
        ["signoff", "extract", "signoff/virga_bias.toml", *lot.EXTRACTED_CELLS,
         "--to", str(tmp_path / "extracted"), "--out", str(tmp_path / "extract")],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert extract.returncode == 0, extract.stdout + extract.stderr

    report = tmp_path / "lot.csv"
    run = subprocess.run(
        [sys.executable, "-m", "virga_trim", "lot", "--parts", "2", "--jobs", "2",
         "--report", str(report), "--workdir", str(tmp_path / "parts"),
         "--extracted", str(tmp_path / "extracted")],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    assert "parts 2, passed 2, failed 0" in run.stdout

    rows = read_back(report)
    assert [(row["part"], row["seed"]) for row in rows] == [("1", "1000007001"), ("2", "1000007002")]
    for row in rows:
        assert row["result"] == "pass" and row["reason"] == ""
        assert all(row[column] != "" for column in NUMERIC)
        assert 66.2 < float(row["current_16_na"]) < 214.3
        assert abs(float(row["error_a_pct"])) <= 4.0 and abs(float(row["error_b_pct"])) <= 4.0
        assert float(row["reading_16_v"]) == pytest.approx(float(row["current_16_na"]) * 1e-4, rel=1e-6)

    # each part keeps its deck and log, with its own seed
    for number in (1, 2):
        folder = tmp_path / "parts" / f"part_{number:03d}"
        assert (folder / "trim.sp").is_file() and (folder / "trim.log").is_file()
        assert f".option seed={1_000_007_000 + number}" in (folder / "header.spice").read_text()
    assert rows[0]["current_16_na"] != rows[1]["current_16_na"]


# MODULES


def test_bench_does_not_import_the_lot():
    run = subprocess.run(
        [sys.executable, "-c", "import sys, virga_trim.bench; print('virga_trim.lot' in sys.modules)"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "False"


def test_bench_command_refuses_lot():
    with pytest.raises(SystemExit):
        bench.main(["lot"])
