"""Known-answer and bad-input tests of the model's parameter fits."""

import math

import numpy as np
import pytest

from model import fit
from model.fit import FitError

FREQUENCY = np.logspace(6, 10.5, 181)
S = 2j * math.pi * FREQUENCY


def test_two_pole_gives_back_its_poles():
    values = 8.8 / ((1 + S / (2 * math.pi * 2.5e9)) * (1 + S / (2 * math.pi * 9e9)))
    gain, tau1, tau2 = fit.two_pole(FREQUENCY, values)
    poles = fit.pole_pair(tau1, tau2)
    assert gain == pytest.approx(8.8, rel=1e-3)
    assert poles[0].real == pytest.approx(2.5e9, rel=1e-3)
    assert poles[1].real == pytest.approx(9e9, rel=1e-3)


def test_two_pole_of_an_inverted_response_fails():
    values = -8.8 / ((1 + S / (2 * math.pi * 2.5e9)) * (1 + S / (2 * math.pi * 9e9)))
    with pytest.raises(FitError):
        fit.two_pole(FREQUENCY, values)


def test_admittance_gives_conductance_and_capacitance():
    conductance, capacitance = fit.admittance(FREQUENCY, 1.45e-3 + S * 8e-15)
    assert conductance == pytest.approx(1.45e-3, rel=1e-3)
    assert capacitance == pytest.approx(8e-15, rel=1e-3)


def test_input_admittance_gives_both_conductances_and_the_lag():
    tau = 1 / (2 * math.pi * 2.5e9)
    values = S * 70e-15 + 7.4e-3 - (7.4e-3 - 5.4e-3) / (1 + S * tau)
    low, high, lag, capacitance = fit.input_admittance(FREQUENCY, values)
    assert low == pytest.approx(5.4e-3, rel=1e-3)
    assert high == pytest.approx(7.4e-3, rel=1e-3)
    assert lag == pytest.approx(tau, rel=1e-3)
    assert capacitance == pytest.approx(70e-15, rel=1e-3)


def test_output_stage_gives_back_its_elements():
    values = fit.stage_impedance(FREQUENCY, 0.93e-3, 21e-15, 40e-15, 3e3)
    gm5, cgs5, load, resistance = fit.output_stage(FREQUENCY, values)
    assert gm5 == pytest.approx(0.93e-3, rel=1e-3)
    assert cgs5 == pytest.approx(21e-15, rel=1e-3)
    assert load == pytest.approx(40e-15, rel=1e-3)
    assert resistance == pytest.approx(3e3, rel=1e-3)


def test_output_stage_over_codes_shares_the_devices_and_moves_only_r():
    resistances = [2e3, 3e3, 4.5e3]
    values = [fit.stage_impedance(FREQUENCY, 0.93e-3, 21e-15, 40e-15, each) for each in resistances]
    gm5, cgs5, load, fitted, error = fit.output_stage_codes(FREQUENCY, values)
    assert (gm5, cgs5, load) == pytest.approx((0.93e-3, 21e-15, 40e-15), rel=1e-3)
    assert fitted == pytest.approx(resistances, rel=1e-3)
    assert error < 1e-3


def test_one_pole_gives_gain_and_pole():
    gain, pole = fit.one_pole(FREQUENCY, 0.89 / (1 + S / (2 * math.pi * 7e9)))
    assert gain == pytest.approx(0.89, rel=1e-3)
    assert pole == pytest.approx(7e9, rel=1e-3)


def test_pole_zero_gives_gain_pole_and_zero():
    values = 0.86 * (1 + S / (2 * math.pi * 56e9)) / (1 + S / (2 * math.pi * 6.7e9))
    gain, pole, zero = fit.pole_zero(FREQUENCY, values)
    assert gain == pytest.approx(0.86, rel=1e-3)
    assert pole == pytest.approx(6.7e9, rel=1e-3)
    assert zero == pytest.approx(56e9, rel=1e-3)


def test_pole_zero_of_a_right_half_plane_zero_fails():
    with pytest.raises(FitError):
        fit.pole_zero(FREQUENCY, 0.86 * (1 - S / (2 * math.pi * 56e9)) / (1 + S / (2 * math.pi * 6.7e9)))


def test_high_pass_gives_the_coupling_under_a_fast_pole():
    tau = 1 / (2 * math.pi * 0.22e6)
    values = 0.86 * S * tau / (1 + S * tau) / (1 + S / (2 * math.pi * 6.7e9))
    gain, corner = fit.high_pass(FREQUENCY, values)
    assert gain == pytest.approx(0.86, rel=1e-3)
    assert corner == pytest.approx(0.22e6, rel=1e-2)
    assert np.abs(values / fit.high_pass_response(FREQUENCY, corner))[0] == pytest.approx(0.86, rel=1e-2)


def test_high_pass_of_a_flat_response_fails():
    with pytest.raises(FitError):
        fit.high_pass(FREQUENCY, np.full(FREQUENCY.shape, 0.86, dtype=complex))


def test_drain_transconductance_adds_the_loop():
    open_gain = np.full(FREQUENCY.shape, 1.9e-3, dtype=complex)
    forward_gain = np.full(FREQUENCY.shape, -1.6e-3, dtype=complex)
    assert fit.drain_transconductance(FREQUENCY, open_gain, forward_gain, 8.8) == pytest.approx(
        (1.9e-3 + 1.6e-3 * 8.8) / 9.8, rel=1e-6)


def test_noise_shape_gives_white_and_rising_parts():
    density = np.sqrt(2.7e-22 + 1.9e-41 * FREQUENCY ** 2)
    white, rising = fit.noise_shape(FREQUENCY, density)
    assert white == pytest.approx(2.7e-22, rel=1e-3)
    assert rising == pytest.approx(1.9e-41, rel=1e-3)


# bad input

def test_too_few_points_fail():
    with pytest.raises(FitError):
        fit.two_pole(FREQUENCY[:5], np.ones(5, dtype=complex))


def test_not_a_number_fails():
    values = 1.45e-3 + S * 8e-15
    values[90] = np.nan
    with pytest.raises(FitError):
        fit.admittance(FREQUENCY, values)


def test_unequal_arrays_fail():
    with pytest.raises(FitError):
        fit.one_pole(FREQUENCY, np.ones(FREQUENCY.size - 1, dtype=complex))


def test_falling_frequencies_fail():
    with pytest.raises(FitError):
        fit.admittance(FREQUENCY[::-1], 1.45e-3 + S[::-1] * 8e-15)


def test_negative_noise_density_fails():
    with pytest.raises(FitError):
        fit.noise_shape(FREQUENCY, -np.ones(FREQUENCY.size) * 1e-11)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "responses.txt"
    np.savetxt(path, np.ones((20, 5)))
    with pytest.raises(FitError):
        fit.read_responses(path, ["out", "in"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FitError):
        fit.read_responses(tmp_path / "absent.txt", ["out"])


def test_responses_are_read_as_complex(tmp_path):
    path = tmp_path / "responses.txt"
    rows = np.array([[frequency, 1.0, -2.0, frequency, 3.0, 0.5] for frequency in FREQUENCY[:10]])
    np.savetxt(path, rows)
    frequency, values = fit.read_responses(path, ["out", "in"])
    assert frequency == pytest.approx(FREQUENCY[:10])
    assert values["out"][0] == 1 - 2j
    assert values["in"][0] == 3 + 0.5j


# measurements on the model's and the transistors' responses

def test_frequency_response_of_a_sampled_single_pole():
    step, pole = 1e-12, 2e9
    time = np.arange(20000) * step
    rate = 2 * math.pi * pole
    value = rate * np.exp(-rate * time)
    value[0] /= 2
    frequency = np.array([10e6, pole])
    response = np.abs(fit.frequency_response(time, value, frequency))
    assert response[0] == pytest.approx(1, rel=1e-3)
    assert response[1] == pytest.approx(0.5 ** 0.5, rel=1e-3)


def test_frequency_response_of_a_cut_record_fails():
    time = np.arange(100) * 1e-12
    with pytest.raises(FitError):
        fit.frequency_response(time, np.exp(-time / 1e-10), [1e9])


def test_frequency_response_of_uneven_samples_fails():
    time = np.cumsum(np.linspace(1, 2, 100)) * 1e-12
    with pytest.raises(FitError):
        fit.frequency_response(time, np.exp(-time / 1e-12), [1e9])


def test_output_noise_of_white_density_through_a_single_pole():
    frequency = np.linspace(0, 2e12, 2000001)
    gain = 800 / np.sqrt(1 + (frequency / 1e9) ** 2)
    expected = 10e-12 * 800 * math.sqrt(math.pi / 2 * 1e9 * (2 / math.pi) * math.atan(2e3))
    assert fit.output_noise(frequency, np.full(frequency.shape, 10e-12), gain) == pytest.approx(expected, rel=1e-3)


def test_output_noise_with_a_gap_fails():
    frequency = np.linspace(1e6, 1e9, 100)
    density = np.full(100, 1e-11)
    density[3] = np.nan
    with pytest.raises(FitError):
        fit.output_noise(frequency, density, np.ones(100))


def ladder(frequency, outer, outer_capacitor, inner, inner_capacitor):
    s = 2j * math.pi * np.asarray(frequency)
    return 1 / (s * inner_capacitor + 1 / (inner + 1 / (s * outer_capacitor + 1 / outer)))


def test_return_scales_give_back_a_scaled_filter():
    frequency = np.logspace(6, np.log10(30e9), 200)
    impedance = ladder(frequency, 345.0, 0.9e-12, 805.0, 2.7e-12)
    resistance, capacitance = fit.return_scales(frequency, impedance, 1000.0, 3e-12)
    assert resistance == pytest.approx(1.15, rel=2e-3)
    assert capacitance == pytest.approx(0.9, rel=2e-3)


def test_return_scales_of_a_sweep_that_stops_early_fail():
    frequency = np.logspace(6, 8, 50)
    with pytest.raises(fit.FitError):
        fit.return_scales(frequency, ladder(frequency, 300.0, 1e-12, 700.0, 3e-12), 1000.0, 3e-12)


def test_return_scales_of_unequal_arrays_fail():
    with pytest.raises(fit.FitError):
        fit.return_scales([1e6, 1e9, 1e10], [1000, 10 - 50j], 1000.0, 3e-12)
