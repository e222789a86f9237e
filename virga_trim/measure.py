import numpy as np
from scipy.integrate import trapezoid

REFERENCE_TEMPERATURE = 27.0


class MeasurementError(ValueError):
    pass


def _finite_array(name, values):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def window_average(time, values, start, end):
    """Time-weighted mean of a sampled waveform over [start, end]."""
    time = _finite_array("time", time)
    values = _finite_array("values", values)
    if time.size != values.size:
        raise MeasurementError(f"{time.size} time points against {values.size} values")
    if not end > start:
        raise MeasurementError(f"empty window {start} to {end}")
    if np.any(np.diff(time) < 0.0):
        raise MeasurementError("time is not monotonic")
    if start < time[0] or end > time[-1]:
        raise MeasurementError(f"window {start} to {end} lies outside the data {time[0]} to {time[-1]}")

    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    return float(trapezoid(np.interp(points, time, values), points) / (end - start))


def spread_pct(temperatures, currents, reference=REFERENCE_TEMPERATURE):
    """(max - min) of one output over temperature, in percent of its value at the reference."""
    temperatures = _finite_array("temperatures", temperatures)
    currents = _finite_array("currents", currents)
    if temperatures.size != currents.size:
        raise MeasurementError(f"{temperatures.size} temperatures against {currents.size} currents")
    at_reference = np.flatnonzero(np.isclose(temperatures, reference, rtol=0.0, atol=1e-6))
    if at_reference.size != 1:
        raise MeasurementError(f"exactly one point at {reference} C is needed")
    if np.any(currents <= 0.0):
        raise MeasurementError("an output current is not positive")
    return float((currents.max() - currents.min()) / currents[at_reference[0]] * 100.0)


def worst_spread_pct(temperatures, currents_a, currents_b, reference=REFERENCE_TEMPERATURE):
    return max(
        spread_pct(temperatures, currents_a, reference),
        spread_pct(temperatures, currents_b, reference),
    )
