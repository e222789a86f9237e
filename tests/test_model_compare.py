from pathlib import Path

import pytest

from virga_model.fit import CODES, FitError, read_compare, worst_error, write_compare

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 2.5e-9


def ideal_table():
    return {code: (UNIT * (29 + code), UNIT * (29 + code)) for code in range(CODES)}


def with_error(table, code, output, factor):
    changed = dict(table)
    values = list(changed[code])
    values["AB".index(output)] *= factor
    changed[code] = tuple(values)
    return changed


# KNOWN ERROR


def test_three_percent_at_one_code():
    transistor = ideal_table()
    model = with_error(transistor, 21, "B", 1.03)
    assert worst_error(transistor, model) == (pytest.approx(3.0, abs=1e-9), 21, "B")


def test_error_is_relative_to_the_transistors():
    # the model reads 3 % low; relative to the model it would read 3.09 %
    transistor = ideal_table()
    model = with_error(transistor, 5, "A", 0.97)
    assert worst_error(transistor, model)[0] == pytest.approx(3.0, abs=1e-9)


def test_identical_tables_agree():
    assert worst_error(ideal_table(), ideal_table())[0] == 0.0


# WORST OF SEVERAL


@pytest.mark.parametrize("code", [0, 31])
@pytest.mark.parametrize("output", ["A", "B"])
def test_worst_found_first_and_last(code, output):
    transistor = ideal_table()
    other = 31 - code
    model = with_error(transistor, other, "AB".replace(output, ""), 1.01)
    model = with_error(model, code, output, 0.95)
    assert worst_error(transistor, model) == (pytest.approx(5.0, abs=1e-9), code, output)


def test_worst_in_both_orders():
    transistor = ideal_table()
    small_then_large = with_error(with_error(transistor, 3, "A", 1.02), 30, "B", 1.04)
    large_then_small = with_error(with_error(transistor, 3, "A", 1.04), 30, "B", 1.02)
    assert worst_error(transistor, small_then_large)[1:] == (30, "B")
    assert worst_error(transistor, large_then_small)[1:] == (3, "A")


# BAD TABLES


def test_missing_code_fails():
    transistor = ideal_table()
    model = ideal_table()
    del model[17]
    with pytest.raises(FitError, match="17"):
        worst_error(transistor, model)


def test_extra_code_fails():
    model = ideal_table()
    model[32] = model[31]
    with pytest.raises(FitError):
        worst_error(ideal_table(), model)


@pytest.mark.parametrize("bad", [0.0, -1e-9, float("nan"), float("inf")])
def test_non_positive_or_non_finite_current_fails(bad):
    transistor = with_error(ideal_table(), 9, "A", 1.0)
    transistor[9] = (bad, transistor[9][1])
    with pytest.raises(FitError):
        worst_error(transistor, ideal_table())


# FILES


def test_known_file():
    transistor, model = read_compare(CASES / "model_compare_known.csv")
    assert transistor[13] == pytest.approx((105e-9, 105e-9))
    assert worst_error(transistor, model) == (pytest.approx(3.0, abs=1e-6), 21, "B")


def test_file_round_trip(tmp_path):
    transistor = ideal_table()
    model = with_error(transistor, 0, "A", 1.005)
    path = tmp_path / "compare.csv"
    write_compare(path, transistor, model)
    assert path.read_text().splitlines()[0] == "code,transistor_a_na,transistor_b_na,model_a_na,model_b_na"
    read_transistor, read_model = read_compare(path)
    assert worst_error(read_transistor, read_model) == (pytest.approx(0.5, abs=1e-4), 0, "A")


def test_missing_code_in_file_fails():
    with pytest.raises(FitError, match="17"):
        read_compare(CASES / "model_compare_missing.csv")


def test_garbled_file_fails():
    with pytest.raises(FitError):
        read_compare(CASES / "model_compare_garbled.csv")


def test_repeated_code_fails(tmp_path):
    lines = (CASES / "model_compare_known.csv").read_text().splitlines()
    path = tmp_path / "repeated.csv"
    path.write_text("\n".join(lines + [lines[5]]) + "\n")
    with pytest.raises(FitError, match="twice"):
        read_compare(path)


def test_wrong_header_fails(tmp_path):
    lines = (CASES / "model_compare_known.csv").read_text().splitlines()
    path = tmp_path / "header.csv"
    path.write_text("\n".join(["code,model_a_na,model_b_na,transistor_a_na,transistor_b_na"] + lines[1:]) + "\n")
    with pytest.raises(FitError, match="header"):
        read_compare(path)
