import csv
import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

FIXED_UNITS = 29
BITS = 5
CODES = 1 << BITS
REFERENCE_TEMPERATURE = 27.0  # C
REFERENCE_SUPPLY = 1.8  # V

MODULE = "virga_bias"
CARD_NAME = "virga_bias_fit"
PARAMETERS = ("iu", "av", "at", "bt", "vfit", "tfit", "vref", "vknee", "gout")

COMPARE_COLUMNS = ("code", "transistor_a_na", "transistor_b_na", "model_a_na", "model_b_na")

# knee search range, V
KNEE_LOW = 1e-3
KNEE_HIGH = 1.0


class FitError(ValueError):
    pass


def _numbers(name, values, count=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise FitError(f"{name} must be a non-empty list of numbers")
    if count is not None and array.size != count:
        raise FitError(f"{name} has {array.size} values, {count} expected")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds NaN or infinite values")
    return array


def _current(name, value):
    (value,) = _numbers(name, [value], 1)
    if not value > 0.0:
        raise FitError(f"{name} is {value} A, not a positive current")
    return float(value)


# COMPLIANCE KNEE


def knee_shape(voltage, vref, vknee, gout):
    voltage = np.asarray(voltage, dtype=float)
    return np.tanh(voltage / vknee) / math.tanh(vref / vknee) * (1.0 + gout * (voltage - vref))


def fit_knee(voltages, currents, vref, flat_from=0.5, rounds=8):
    """vknee and gout of f from a forced output sweep, f(vref) = 1.

    gout is the slope of a straight line through the points at and above
    flat_from, with the tanh of the last round divided out, and vknee is a
    least-squares fit of the tanh to every point with that gout. A few rounds
    settle both.
    """
    voltages = _numbers("voltages", voltages)
    currents = _numbers("currents", currents, voltages.size)
    if np.any(currents <= 0.0):
        raise FitError("a current of the output sweep is not positive")
    flat = voltages >= flat_from
    if np.unique(voltages[flat]).size < 2:
        raise FitError(f"fewer than two sweep points at or above {flat_from} V")
    if np.count_nonzero(~flat) < 2:
        raise FitError(f"fewer than two sweep points below {flat_from} V")

    vknee = KNEE_LOW
    for _ in range(rounds):
        level = currents[flat] / np.tanh(voltages[flat] / vknee)
        slope, offset = np.polyfit(voltages[flat] - vref, level, 1)
        if not offset > 0.0:
            raise FitError("the flat part of the sweep does not give a positive current at vref")
        gout = slope / offset
        ratio = currents / (offset * (1.0 + gout * (voltages - vref)))

        def residual(log_vknee):
            shape = np.tanh(voltages / math.exp(log_vknee))
            return float(np.sum((ratio - shape) ** 2))

        result = minimize_scalar(
            residual, bounds=(math.log(KNEE_LOW), math.log(KNEE_HIGH)), method="bounded",
            options={"xatol": 1e-7},
        )
        vknee = math.exp(result.x)

    if not KNEE_LOW * 1.01 < vknee < KNEE_HIGH * 0.99:
        raise FitError(f"the knee fit ran to the edge of its range ({vknee:.4g} V)")
    return vknee, float(gout)


# UNIT, SUPPLY AND TEMPERATURE


def unit_current(current, units=FIXED_UNITS):
    return _current("reference current", current) / units


def supply_coefficient(low, high, reference_current):
    """a_V from (supply, current) at two supplies and the current at the reference supply."""
    (low_supply, low_current), (high_supply, high_current) = low, high
    reference_current = _current("reference current", reference_current)
    low_current = _current("current at the low supply", low_current)
    high_current = _current("current at the high supply", high_current)
    if not high_supply > low_supply:
        raise FitError(f"supplies {low_supply} and {high_supply} V are not in rising order")
    return (high_current - low_current) / (reference_current * (high_supply - low_supply))


def temperature_coefficients(temperatures, currents, reference=REFERENCE_TEMPERATURE):
    """a_T and b_T of the quadratic through three temperatures, exact."""
    temperatures = _numbers("temperatures", temperatures, 3)
    currents = _numbers("currents", currents, 3)
    if np.any(currents <= 0.0):
        raise FitError("a current of the temperature fit is not positive")
    at_reference = np.flatnonzero(np.isclose(temperatures, reference, rtol=0.0, atol=1e-9))
    if at_reference.size != 1:
        raise FitError(f"exactly one temperature must be {reference} C")
    if np.unique(temperatures).size != 3:
        raise FitError("the three temperatures must differ")

    others = [index for index in range(3) if index != at_reference[0]]
    delta = temperatures[others] - reference
    ratio = currents[others] / currents[at_reference[0]] - 1.0
    matrix = np.column_stack((delta, delta ** 2))
    at, bt = np.linalg.solve(matrix, ratio)
    return float(at), float(bt)


def model_current(parameters, code, supply, temperature, voltage):
    if not 0 <= code < CODES:
        raise FitError(f"code {code} is outside 0..{CODES - 1}")
    delta = temperature - parameters["tfit"]
    return (
        parameters["iu"] * (FIXED_UNITS + code)
        * (1.0 + parameters["av"] * (supply - parameters["vfit"]))
        * (1.0 + parameters["at"] * delta + parameters["bt"] * delta ** 2)
        * float(knee_shape(voltage, parameters["vref"], parameters["vknee"], parameters["gout"]))
    )


# MODEL CARD


def model_card(parameters, title):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"parameters {missing} are missing")
    lines = [f"* {title}", f".model {CARD_NAME} {MODULE}"]
    lines += [f"+ {name}={parameters[name]:.9g}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


def read_card(path):
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.model\s+{CARD_NAME}\s+{MODULE}\s+(.*)$", joined, re.MULTILINE)
    if not match:
        raise FitError(f"{path} holds no .model {CARD_NAME} {MODULE} card")
    parameters = {}
    for item in match.group(1).split():
        name, equals, value = item.partition("=")
        if not equals or name not in PARAMETERS or name in parameters:
            raise FitError(f"{path}: unexpected item {item!r}")
        try:
            parameters[name] = float(value)
        except ValueError as error:
            raise FitError(f"{path}: {name} = {value!r} is not a number") from error
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"{path}: parameters {missing} are missing")
    return parameters


# COMPARISON


def check_table(name, table):
    """A table maps every code 0..31 to its (output A, output B) currents."""
    if set(table) != set(range(CODES)):
        missing = sorted(set(range(CODES)) - set(table))
        extra = sorted(set(table) - set(range(CODES)), key=str)
        raise FitError(f"{name} table: codes {missing} missing, {extra} unexpected")
    values = _numbers(f"{name} table", [value for code in range(CODES) for value in table[code]], 2 * CODES)
    if np.any(values <= 0.0):
        raise FitError(f"{name} table holds a current that is not positive")
    return values.reshape(CODES, 2)


def worst_error(transistor, model):
    """Largest |model - transistor| / transistor in percent, with its code and output."""
    reference = check_table("transistor", transistor)
    errors = np.abs(check_table("model", model) - reference) / reference * 100.0
    code, column = np.unravel_index(int(np.argmax(errors)), errors.shape)
    return float(errors[code, column]), int(code), "AB"[column]


def write_compare(path, transistor, model):
    reference = check_table("transistor", transistor)
    fitted = check_table("model", model)
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COMPARE_COLUMNS)
        for code in range(CODES):
            writer.writerow([code] + [f"{value * 1e9:.6f}" for value in (*reference[code], *fitted[code])])


def read_compare(path):
    """The transistor and model tables of a compare.csv, in A."""
    transistor, model = {}, {}
    with Path(path).open(newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or tuple(rows[0]) != COMPARE_COLUMNS:
        raise FitError(f"{path}: header is not {','.join(COMPARE_COLUMNS)}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COMPARE_COLUMNS):
            raise FitError(f"{path}:{number}: {len(row)} fields")
        try:
            code = int(row[0])
            values = [float(field) * 1e-9 for field in row[1:]]
        except ValueError as error:
            raise FitError(f"{path}:{number}: {error}") from error
        if code in transistor:
            raise FitError(f"{path}:{number}: code {code} appears twice")
        transistor[code] = tuple(values[:2])
        model[code] = tuple(values[2:])
    check_table("transistor", transistor)
    check_table("model", model)
    return transistor, model
