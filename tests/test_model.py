"""Tests of the channel model and its fits."""

import math

import numpy as np
import pytest
from scipy import signal

from kosa_pulse import model
from kosa_pulse.figures import FigureError
from kosa_pulse.model_fit import (
    fit_csa,
    fit_dac,
    fit_follower_gain,
    fit_shaper,
    load_columns,
    sensitivity_errors,
    shaper_transfer,
)

IDEAL = model.Parameters(
    cf=5e-15,
    rise=5e-9,
    i_forward=10e-12,
    i_leak=1e-12,
    i_gate=1e-12,
    temp_c=27.0,
    follower_gain=0.9,
    follower_r=0.0,
    rs=250e3,
    c1=4e-12,
    rf=2e6,
    c2=0.5e-12,
    ota_ugf=1e9,
    c_vm=0.0,
)


def step_peak(tau1, tau2):
    """Peak of the step response of s tau2 / ((1 + s tau1) (1 + s tau2)), by scipy."""
    system = signal.lti([tau2, 0.0], np.polymul([tau1, 1.0], [tau2, 1.0]))
    _, response = signal.step(system, T=np.linspace(0, 20 * max(tau1, tau2), 40001))
    return response.max()


# CR-RC peak

def test_crrc_peak_of_equal_time_constants_is_gain_over_e():
    print("CR-RC peak, equal time constants")
    assert model.crrc_peak(1e-6, 1e-6, 8.0) == pytest.approx(8.0 / math.e, rel=1e-9)


@pytest.mark.parametrize("tau1, tau2", [(1e-6, 0.5e-6), (0.5e-6, 1e-6), (0.8e-6, 0.75e-6)])
def test_crrc_peak_matches_step_response(tau1, tau2):
    print(f"CR-RC peak, tau1 {tau1 * 1e9:.0f} ns, tau2 {tau2 * 1e9:.0f} ns")
    assert model.crrc_peak(tau1, tau2) == pytest.approx(step_peak(tau1, tau2), rel=1e-4)


# Follower and shaper transfer

def test_chain_is_ideal_crrc_with_a_fast_ota():
    frequencies = np.logspace(3, 6, 7)
    s = 2j * np.pi * frequencies
    expected = -0.9 * s * 4e-12 * 2e6 / ((1 + s * 1e-6) * (1 + s * 1e-6))
    assert np.allclose(model.chain_response(IDEAL, frequencies), expected, rtol=2e-3)


def test_chain_matches_the_shaper_fit_form():
    parameters = model.with_changes(IDEAL, follower_gain=1.0, ota_ugf=12e6, c_vm=0.6e-12)
    frequencies = np.logspace(3, 8, 11)
    direct = shaper_transfer(frequencies, 250e3, 4e-12, 2e6, 0.5e-12, 12e6, 0.6e-12)
    assert np.allclose(model.chain_response(parameters, frequencies), direct, rtol=1e-9)


def test_follower_resistance_adds_to_rs():
    parameters = model.with_changes(IDEAL, follower_r=25e3)
    assert model.shaper_first_tau(parameters) == pytest.approx((250e3 + 25e3) * 4e-12)
    assert model.shaper_gain(parameters) == pytest.approx(8.0)


# Time response

def test_peak_is_charge_gain_times_crrc_peak():
    # I_F only just above the load, so Mf's droop is negligible over the peaking time.
    parameters = model.with_changes(IDEAL, i_forward=2.001e-12)
    expected = 1640 * model.ELECTRON_C / 5e-15 * 0.9 * 8.0 / math.e
    print(f"expected peak {expected * 1e3:.2f} mV")
    assert model.peak_v(parameters, 1640) == pytest.approx(expected, rel=5e-3)


def test_sensitivity_is_in_millivolts_per_femtocoulomb():
    parameters = model.with_changes(IDEAL, i_forward=2.001e-12)
    expected = 0.9 * 8.0 / math.e / 5e-15 * 1e-15 * 1e3
    assert model.sensitivity_mv_fc(parameters, 1640) == pytest.approx(expected, rel=5e-3)


def test_rest_voltage_balances_the_load():
    v = model.rest_voltage(IDEAL)
    assert model.mf_current(IDEAL, v) == pytest.approx(2e-12, rel=1e-9)
    assert v > 0


def test_return_slope_is_net_current_over_cf():
    # 6600 e keeps Mf many U_T from rest, where it carries I_F alone.
    times = np.array([5e-6, 15e-6])
    output = model.csa_output(IDEAL, 6600, times)
    slope = (output[0] - output[1]) / 10e-6
    print(f"return slope {slope * 1e-3:.3f} mV/us")
    assert slope == pytest.approx(8e-12 / 5e-15, rel=0.01)


def test_step_is_charge_over_cf():
    output = model.csa_output(IDEAL, 1640, np.array([0.2e-6]))
    droop = 8e-12 * 0.2e-6 / 5e-15
    assert output[0] + droop == pytest.approx(1640 * model.ELECTRON_C / 5e-15, rel=5e-3)


def test_baseline_shift_follows_return_current():
    volts_per_e = model.peak_v(IDEAL, 1640) / 1640
    ramp = 8e-12 / 5e-15
    expected = 0.9 * 4e-12 * 2e6 * ramp / volts_per_e
    # Read 20 us after 6600 e, when the pulse's own tail has died out and Mf still returns at I_F.
    shift = model.baseline_shift_e(IDEAL, first_e=6600, delay=20e-6)
    print(f"shift {shift:.1f} e, expected {expected:.1f} e")
    assert shift == pytest.approx(expected, rel=0.02)
    doubled = model.baseline_shift_e(model.with_changes(IDEAL, i_forward=18e-12), first_e=6600, delay=20e-6)
    assert doubled / shift == pytest.approx(2.0, rel=0.03)


def test_second_pulse_starts_from_the_raised_baseline():
    single = model.response(IDEAL, 1000, duration=20e-6)
    double = model.response(IDEAL, [(1e-6, 3300), (11e-6, 1000)], duration=20e-6)
    late = double[0] >= 11e-6
    raised = np.interp(10.95e-6, double[0], double[3])
    assert raised > 0
    assert -np.min(double[3][late]) < -np.min(single[3])


def test_parameters_without_forward_margin_are_refused():
    with pytest.raises(model.ModelError):
        model.check(model.with_changes(IDEAL, i_forward=1.5e-12))
    with pytest.raises(model.ModelError):
        model.check(model.with_changes(IDEAL, cf=0.0))


# Noise

def test_parallel_noise_counts_both_directions_of_mf():
    reverse = 10e-12 - 2e-12
    expected = 2 * model.ELECTRON_C * (1e-12 + 1e-12 + 10e-12 + reverse)
    assert model.parallel_noise(IDEAL) == pytest.approx(expected)


def series_only(white):
    """No current in the input, so the noise is the series white term alone."""
    return model.with_changes(IDEAL, i_forward=1e-18, i_leak=0.0, i_gate=0.0, white_v2=white)


def test_enc_of_white_series_noise_scales_with_its_density():
    base = model.enc_e(series_only(1e-12))
    quadruple = model.enc_e(series_only(4e-12))
    print(f"ENC {base:.1f} e and {quadruple:.1f} e")
    assert quadruple == pytest.approx(2 * base, rel=1e-6)


def test_enc_of_white_noise_has_its_crrc_value():
    # Through a CR-RC of gain K with equal time constants tau, a white density W gives an
    # output variance of W K^2 / (8 tau), and the peak per electron is K q / (e Cf).
    white = 1e-12
    gain = 0.9 * 8.0
    variance = white * gain**2 / (8 * 1e-6)
    volts_per_e = gain * model.ELECTRON_C / (math.e * 5e-15)
    expected = math.sqrt(variance) / volts_per_e
    print(f"expected ENC {expected:.1f} e")
    assert model.enc_e(series_only(white)) == pytest.approx(expected, rel=0.02)


# DAC

def test_dac_units_centre_on_code_16():
    assert model.dac_units(16) == 0
    assert model.dac_units(17) == 2
    assert model.dac_units(31) == 30
    assert model.dac_units(0) == -32


def test_higher_code_raises_the_threshold():
    table = model.thresholds_e(600.0, 20.0)
    assert table[16] == pytest.approx(600.0)
    assert table[17] == pytest.approx(620.0)
    assert table[31] == pytest.approx(900.0)
    assert table[0] == pytest.approx(280.0)
    assert np.all(np.diff(table) > 0)


def test_unit_weights_of_one_give_the_ideal_table():
    assert np.allclose(model.thresholds_e(600.0, 20.0, np.ones(32)), model.thresholds_e(600.0, 20.0))


def test_a_heavier_fixed_unit_lowers_every_code():
    weights = np.ones(32)
    weights[-1] = 1.5
    shifted = model.thresholds_e(600.0, 20.0, weights) - model.thresholds_e(600.0, 20.0)
    assert np.allclose(shifted, -5.0)


def test_release_lies_below_the_threshold():
    assert model.release_e(600.0, 25.0) == pytest.approx(575.0)


# Fits from block simulations

def test_csa_fit_recovers_its_parameters():
    truth = model.with_changes(IDEAL, cf=5.1e-15, rise=30e-9, i_forward=9.5e-12, i_gate=1.2e-12)
    time = np.arange(-1e-6, 60e-6, 10e-9)
    waves = {}
    for charge in (1640, 3300):
        out = 0.3 + model.csa_output(truth, charge, np.clip(time, 0, None)) * (time >= 0)
        waves[charge] = {"time": time + 2e-6, "v(out)": out}
    fitted = fit_csa(waves, 0.3, 2e-6, 27.0, 1e-12, model.rest_voltage(truth))
    print(f"fitted Cf {fitted['cf'] * 1e15:.3f} fF, I_F {fitted['i_forward'] * 1e12:.3f} pA")
    assert fitted["cf"] == pytest.approx(5.1e-15, rel=0.01)
    assert fitted["i_forward"] == pytest.approx(9.5e-12, rel=0.02)
    assert fitted["rise"] == pytest.approx(30e-9, rel=0.1)
    assert fitted["i_gate"] == pytest.approx(1.2e-12, rel=0.05)


def test_follower_gain_is_the_slope_over_the_return():
    time = np.linspace(0, 40e-6, 401)
    out = 0.3 + 0.1 * (1 - time / 60e-6)
    waves = {3300: {"time": time + 2e-6, "v(out)": out, "v(sfo)": 0.7 + 0.93 * (out - 0.3) + 1e-4}}
    assert fit_follower_gain(waves, 0.3, 0.7, 2e-6) == pytest.approx(0.93, rel=1e-6)


def test_shaper_fit_recovers_its_parameters():
    frequency = np.logspace(3, 8, 101)
    transfer = shaper_transfer(frequency, 200e3, 3.6e-12, 1.5e6, 0.5e-12, 14e6, 0.6e-12)
    s = 2j * np.pi * frequency
    admittance = s * 3.6e-12 / (1 + s * 200e3 * 3.6e-12)
    columns = {
        "frequency": frequency,
        "transfer_re": transfer.real,
        "transfer_im": transfer.imag,
        "current_re": admittance.real,
        "current_im": admittance.imag,
    }
    fitted = fit_shaper(columns)
    assert fitted["c1"] == pytest.approx(3.6e-12, rel=0.01)
    assert fitted["rs"] == pytest.approx(200e3, rel=0.01)
    assert fitted["rf"] == pytest.approx(1.5e6, rel=0.01)
    assert fitted["c2"] == pytest.approx(0.5e-12, rel=0.01)
    assert fitted["ota_ugf"] == pytest.approx(14e6, rel=0.05)


def test_dac_fit_refers_steps_to_charge():
    trips = {"trip_00_v": 0.40, "trip_16_v": 0.432, "trip_31_v": 0.462, "release_16_v": 0.430}
    fitted = fit_dac(trips, 0.43, 1e-4)
    assert fitted["lsb_e"] == pytest.approx(20.0)
    assert fitted["offset_e"] == pytest.approx(20.0)
    assert fitted["hysteresis_e"] == pytest.approx(20.0)


def test_dac_fit_refuses_a_falling_trip():
    trips = {"trip_00_v": 0.462, "trip_16_v": 0.432, "trip_31_v": 0.40, "release_16_v": 0.430}
    with pytest.raises(FigureError):
        fit_dac(trips, 0.43, 1e-4)


def test_sensitivity_error_has_the_model_on_top():
    errors = sensitivity_errors({330: 1.05, 1640: 0.98}, {330: 1.0, 1640: 1.0})
    assert errors[330] == pytest.approx(5.0)
    assert errors[1640] == pytest.approx(-2.0)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(out)\n0 0.3\n1e-9 garbled\n2e-9 0.3\n")
    with pytest.raises(FigureError):
        load_columns(path)
    with pytest.raises(FigureError):
        load_columns(tmp_path / "missing.dat")
