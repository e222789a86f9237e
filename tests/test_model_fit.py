import numpy as np
import pytest

from virga_model.fit import (
    PARAMETERS,
    FitError,
    fit_knee,
    knee_shape,
    model_card,
    model_current,
    read_card,
    supply_coefficient,
    temperature_coefficients,
    unit_current,
)

PARAMETERS_KNOWN = {
    "iu": 2.4e-9,
    "av": 0.006,
    "at": 8e-4,
    "bt": 4e-6,
    "vfit": 1.8,
    "tfit": 27.0,
    "vref": 0.9,
    "vknee": 0.04,
    "gout": 0.003,
}


# UNIT CURRENT


def test_unit_current_from_the_fixed_units():
    assert unit_current(29 * 2.4e-9) == pytest.approx(2.4e-9, rel=1e-12)


@pytest.mark.parametrize("bad", [0.0, -69e-9, float("nan")])
def test_unit_current_needs_a_started_sink(bad):
    with pytest.raises(FitError):
        unit_current(bad)


# SUPPLY


def test_supply_coefficient_known():
    reference = 70e-9
    low = (1.62, reference * (1 - 0.18 * 0.006))
    high = (1.98, reference * (1 + 0.18 * 0.006))
    assert supply_coefficient(low, high, reference) == pytest.approx(0.006, rel=1e-9)


def test_supply_coefficient_sign():
    reference = 70e-9
    falling = supply_coefficient((1.62, reference * 1.001), (1.98, reference * 0.999), reference)
    assert falling == pytest.approx(-0.002 / 0.36, rel=1e-9)


def test_supply_coefficient_needs_rising_supplies():
    with pytest.raises(FitError):
        supply_coefficient((1.98, 70e-9), (1.62, 70e-9), 70e-9)


# TEMPERATURE


def quadratic(temperatures, at, bt, reference=70e-9):
    delta = np.asarray(temperatures) - 27.0
    return reference * (1 + at * delta + bt * delta ** 2)


@pytest.mark.parametrize("order", [(0.0, 27.0, 70.0), (70.0, 0.0, 27.0), (27.0, 70.0, 0.0)])
def test_temperature_quadratic_recovered(order):
    at, bt = temperature_coefficients(order, quadratic(order, 8e-4, 4e-6))
    assert at == pytest.approx(8e-4, rel=1e-9)
    assert bt == pytest.approx(4e-6, rel=1e-9)


def test_temperature_signs_show():
    at, bt = temperature_coefficients((0.0, 27.0, 70.0), quadratic((0.0, 27.0, 70.0), -8e-4, -4e-6))
    assert at == pytest.approx(-8e-4, rel=1e-9)
    assert bt == pytest.approx(-4e-6, rel=1e-9)


def test_swapped_currents_show():
    # the 0 C and 70 C readings exchanged must not give the same fit
    temperatures = (0.0, 27.0, 70.0)
    currents = quadratic(temperatures, 8e-4, 4e-6)
    at, _ = temperature_coefficients(temperatures, currents[::-1])
    assert at < 0.0


@pytest.mark.parametrize(
    "temperatures",
    [(0.0, 25.0, 70.0), (0.0, 27.0, 27.0), (0.0, 27.0)],
)
def test_temperature_fit_needs_three_points_with_27(temperatures):
    with pytest.raises(FitError):
        temperature_coefficients(temperatures, [70e-9] * len(temperatures))


# KNEE


def sweep(vknee=0.04, gout=0.003, vref=0.9, scale=70e-9):
    voltages = np.array([0.9, 1.1, 1.3, 1.5, 0.7, 0.5, 0.4, 0.35, 0.3, 0.25, 0.2, 0.15, 0.1, 0.05, 0.02])
    return voltages, scale * knee_shape(voltages, vref, vknee, gout)


def test_knee_shape_is_one_at_vref():
    assert float(knee_shape(0.9, 0.9, 0.04, 0.003)) == pytest.approx(1.0, abs=1e-15)


@pytest.mark.parametrize("vknee", [0.02, 0.04, 0.1])
@pytest.mark.parametrize("gout", [0.003, -0.003, 0.0])
def test_knee_recovered(vknee, gout):
    voltages, currents = sweep(vknee, gout)
    fitted_knee, fitted_gout = fit_knee(voltages, currents, 0.9)
    assert fitted_knee == pytest.approx(vknee, rel=1e-4)
    assert fitted_gout == pytest.approx(gout, abs=1e-9)


def test_knee_needs_points_on_both_sides():
    voltages, currents = sweep()
    flat = voltages >= 0.5
    with pytest.raises(FitError):
        fit_knee(voltages[flat], currents[flat], 0.9)
    with pytest.raises(FitError):
        fit_knee(voltages[~flat], currents[~flat], 0.9)


def test_knee_rejects_a_dead_point():
    voltages, currents = sweep()
    currents[3] = 0.0
    with pytest.raises(FitError):
        fit_knee(voltages, currents, 0.9)


# MODEL EQUATION AND CARD


def test_model_current_known():
    parameters = dict(PARAMETERS_KNOWN)
    assert model_current(parameters, 13, 1.8, 27.0, 0.9) == pytest.approx(42 * 2.4e-9, rel=1e-12)
    expected = 42 * 2.4e-9 * (1 + 0.006 * 0.18) * (1 + 8e-4 * 43 + 4e-6 * 43 ** 2)
    assert model_current(parameters, 13, 1.98, 70.0, 0.9) == pytest.approx(expected, rel=1e-12)


def test_card_round_trip(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text(model_card(PARAMETERS_KNOWN, "known card"))
    assert read_card(path) == pytest.approx(PARAMETERS_KNOWN, rel=1e-8)


def test_card_with_a_missing_parameter_fails(tmp_path):
    path = tmp_path / "card.spice"
    text = model_card(PARAMETERS_KNOWN, "known card")
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("+ bt=")) + "\n")
    with pytest.raises(FitError, match="bt"):
        read_card(path)


def test_garbled_card_fails(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text(model_card(PARAMETERS_KNOWN, "known card").replace("+ iu=2.4e-09", "+ iu=2.4n?"))
    with pytest.raises(FitError, match="iu"):
        read_card(path)


def test_card_lists_every_parameter():
    text = model_card(PARAMETERS_KNOWN, "known card")
    assert [line.split("=")[0][2:] for line in text.splitlines() if line.startswith("+ ")] == list(PARAMETERS)
