import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mismatch_summary  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "mismatch_known"
HEADER = "row,where,value,unit,netlist\n"
ALL_ROWS = ["error", "fast", "settled", "branch"]


def summary(folder, names, samples=3, corners=("tt", "ss")):
    lines, _views = mismatch_summary.summarise([(Path(folder), samples, names, list(corners))])
    return {(line["row"], line["where"].split()[0]): line for line in lines}


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return folder


def error_lines(values, corner="tt"):
    return [f"error,{corner} temp=27 vdd=1.8 sample {50001 + k},{value},%,schematic" for k, value in enumerate(values)]


def run_main(capsys, *runs):
    arguments = []
    for run in runs:
        arguments += ["--run", *run]
    status = mismatch_summary.main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# KNOWN ANSWERS

def test_statistics_of_known_values():
    lines = summary(KNOWN, ["error"])
    tt = lines[("error", "tt")]
    assert tt["where"] == "tt temp=27 vdd=1.8"
    assert tt["mean"] == pytest.approx(-2 / 3, rel=1e-9)
    assert tt["sigma"] == pytest.approx(2.516611, rel=1e-6)
    assert (tt["least"], tt["least_sample"]) == (-3.0, 50002)
    assert (tt["greatest"], tt["greatest_sample"]) == (2.0, 50003)

    ss = lines[("error", "ss")]
    assert ss["mean"] == pytest.approx(2.0, rel=1e-9)
    assert ss["sigma"] == pytest.approx(2.179449, rel=1e-6)
    assert (ss["least"], ss["greatest"], ss["greatest_sample"]) == (0.5, 4.5, 50002)


def test_other_rows():
    lines = summary(KNOWN, ["fast", "branch"])
    fast_tt, fast_ss = lines[("fast", "tt")], lines[("fast", "ss")]
    assert (fast_tt["mean"], fast_tt["sigma"]) == (pytest.approx(70.0), pytest.approx(10.0))
    assert fast_ss["sigma"] == pytest.approx(104.0433, rel=1e-6)
    assert lines[("branch", "tt")]["sigma"] == pytest.approx(0.1, rel=1e-9)
    assert lines[("branch", "ss")]["sigma"] == pytest.approx(0.0, abs=1e-12)

    settled = summary(KNOWN, ["settled"], corners=["ss"])[("settled", "ss")]
    assert settled["mean"] == pytest.approx(250 / 3, rel=1e-9)
    assert (settled["least"], settled["least_sample"]) == (70.0, 50003)


def test_exit_status_and_table(capsys):
    status, out, _ = run_main(capsys, (str(KNOWN), "3", "error,fast,branch", "tt,ss"))
    assert status == 0
    assert "Netlist label in values.csv: schematic\n" in out
    row = next(line for line in out.splitlines() if line.startswith("error") and " ss " in line)
    assert row.split()[4:11] == ["3", "of", "3", "2", "2.179", "0.5", "50001"]


# EXTREMES IN EITHER ORDER

@pytest.mark.parametrize("values", [[-3.5, 1.0, 3.0], [3.0, 1.0, -3.5], [1.0, -3.5, 3.0]])
def test_extremes_in_any_order(tmp_path, values):
    folder = write_values(tmp_path, error_lines(values) + error_lines([0, 0, 0], "ss"))
    line = summary(folder, ["error"])[("error", "tt")]
    assert (line["least"], line["least_sample"]) == (-3.5, 50001 + values.index(-3.5))
    assert (line["greatest"], line["greatest_sample"]) == (3.0, 50001 + values.index(3.0))


def test_line_order_does_not_matter(tmp_path):
    known = (KNOWN / "spec" / "values.csv").read_text().splitlines()
    write_values(tmp_path, reversed(known[1:]))
    assert summary(KNOWN, ALL_ROWS) == summary(tmp_path, ALL_ROWS)


# MISSING VALUES

def test_sample_without_value(capsys):
    lines = summary(CASES / "mismatch_missing", ["fast", "settled", "branch"])
    fast_ss = lines[("fast", "ss")]
    assert (fast_ss["samples"], fast_ss["missing"], fast_ss["note"]) == (2, 1, "no value from 50002")
    for corner in ("tt", "ss"):
        branch = lines[("branch", corner)]
        assert (branch["samples"], branch["missing"]) == (0, 3)
        assert "mean" not in branch

    status, out, err = run_main(capsys, (str(CASES / "mismatch_missing"), "3", "fast,branch", "tt,ss"))
    assert status == 1
    assert "not measured" in out and "7 samples gave no value" in out


def test_corner_with_no_values(tmp_path):
    line = summary(write_values(tmp_path, error_lines([0, 1, 2])), ["error"])[("error", "ss")]
    assert (line["samples"], line["missing"]) == (0, 3)


# BROKEN INPUTS

def test_garbled_value(capsys):
    status, _, err = run_main(capsys, (str(CASES / "mismatch_garbled"), "3", "fast", "tt"))
    assert status == 2
    assert "'7O.0' is not a number" in err


@pytest.mark.parametrize("text, message", [
    ("row,where,value\n", "header"),
    ("", "header"),
    (HEADER + "fast,tt sample 50001,60.0,us\n", "4 fields"),
    (HEADER + "fast,tt sample 50001,nan,us,schematic\n", "not finite"),
    (HEADER + "fast,tt sample 50001,,us,schematic\n", "not a number"),
    (HEADER + "fast,tt,60.0,us,schematic\n", "names no sample"),
    (HEADER + "fast,tt sample 50001,60,us,schematic\nfast,tt sample 50001,61,us,schematic\n", "twice"),
    (HEADER + "fast,ff sample 50001,60,us,schematic\n", "outside the corners"),
])
def test_broken_values(tmp_path, text, message):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(mismatch_summary.SummaryError, match=message):
        summary(tmp_path, ["fast"])


def test_more_samples_than_run():
    with pytest.raises(mismatch_summary.SummaryError, match="expected 2"):
        summary(KNOWN, ["fast"], samples=2)


def test_missing_file(tmp_path, capsys):
    status, _, err = run_main(capsys, (str(tmp_path / "nowhere"), "3", "fast", "tt"))
    assert status == 2
    assert "values.csv: missing" in err


@pytest.mark.parametrize("run", [
    ("x", "1", "fast", "tt"),
    ("x", "many", "fast", "tt"),
    ("x", "3", ",", "tt"),
    ("x", "3", "fast", ""),
])
def test_bad_arguments(capsys, run):
    with pytest.raises(SystemExit):
        run_main(capsys, run)
