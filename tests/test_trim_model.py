"""Tests of the trim procedure on the model."""

import numpy as np
import pytest

from kosa_pulse import model, trim_model
from kosa_pulse.trim import pick_code
from kosa_pulse.trim_model import ScanError, fit_scurve, scurve

NOISE_E = 45.0


def scan_setup():
    charges = trim_model.injected_charge_e(trim_model.scan_steps())
    volts_per_e = 1e-4
    return charges, charges * volts_per_e, volts_per_e, NOISE_E * volts_per_e


# Error-function fit

def test_fit_of_an_exact_scurve():
    charges = np.arange(0.0, 1500.0, 15.6)
    hits = 1000 * scurve(charges, 612.3, 45.0)
    centre, width = fit_scurve(charges, hits, 1000)
    print(f"50% point {centre:.2f} e, width {width:.2f} e")
    assert centre == pytest.approx(612.3, abs=0.5)
    assert width == pytest.approx(45.0, rel=0.02)


def test_fit_of_counted_hits():
    rng = np.random.default_rng(7)
    charges = np.arange(0.0, 1500.0, 15.6)
    hits = rng.binomial(100, scurve(charges, 480.0, 45.0))
    centre, width = fit_scurve(charges, hits, 100)
    print(f"50% point {centre:.2f} e, width {width:.2f} e")
    assert centre == pytest.approx(480.0, abs=6.0)
    assert width == pytest.approx(45.0, rel=0.2)


def test_scan_that_never_reaches_full_hits_fails():
    charges = np.arange(0.0, 600.0, 15.6)
    hits = 100 * scurve(charges, 612.3, 45.0)
    with pytest.raises(ScanError):
        fit_scurve(charges, hits, 100)


def test_scan_that_starts_above_half_fails():
    charges = np.arange(700.0, 1500.0, 15.6)
    hits = 100 * scurve(charges, 612.3, 45.0)
    with pytest.raises(ScanError):
        fit_scurve(charges, hits, 100)


def test_garbled_scan_fails():
    with pytest.raises(ScanError):
        fit_scurve([0.0, 1.0, 2.0], [0, 50], 100)


# Scan

def test_charge_per_step_is_cinj_times_step():
    assert trim_model.injected_charge_e(0.1)[()] == pytest.approx(0.1 * 5e-15 / 1.602176634e-19)


def test_scan_holds_the_highest_code_of_a_high_channel():
    # Code 31 of a channel four sigma high, with the widest LSB, plus four noise widths.
    highest = trim_model.TARGET_E + 4 * trim_model.UNTRIMMED_RMS_E + 15 * trim_model.LSB_RANGE_E[1]
    charges = trim_model.injected_charge_e(trim_model.scan_steps())
    print(f"scan from {charges[0]:.0f} to {charges[-1]:.0f} e")
    assert charges[0] == 0
    assert charges[-1] > highest + 4 * 60.0


def test_every_code_of_a_high_channel_is_fitted():
    charges, peaks, volts_per_e, noise_v = scan_setup()
    table = model.thresholds_e(trim_model.TARGET_E + 4 * trim_model.UNTRIMMED_RMS_E, trim_model.LSB_RANGE_E[1])
    rng = np.random.default_rng(3)
    _, fitted, _, _ = trim_model.trim_channel(table, charges, peaks, volts_per_e, noise_v, rng)
    assert np.all(np.abs(fitted - table) < 20)


# Code picking

def test_channel_with_an_offset_of_two_lsb_picks_code_14():
    charges, peaks, volts_per_e, noise_v = scan_setup()
    table = model.thresholds_e(640.0, 20.0)
    rng = np.random.default_rng(5)
    hits, fitted, widths, code = trim_model.trim_channel(table, charges, peaks, volts_per_e, noise_v, rng)
    print(f"code {code}, fitted {fitted[code]:.1f} e, width {widths[code]:.1f} e")
    assert code == 14
    assert hits.shape == (32, len(charges))
    assert np.all(hits[:, 0] == 0) and np.all(hits[:, -1] == trim_model.INJECTIONS)


def test_tie_on_a_rising_table_goes_to_the_higher_threshold():
    table = list(model.thresholds_e(590.0, 20.0))
    assert table[16] == pytest.approx(590.0) and table[17] == pytest.approx(610.0)
    assert pick_code(table, 600.0) == 17


def test_tie_on_a_falling_table_goes_to_the_higher_threshold():
    table = list(model.thresholds_e(590.0, 20.0))[::-1]
    assert table[15] == pytest.approx(590.0) and table[14] == pytest.approx(610.0)
    assert pick_code(table, 600.0) == 14


# Whole procedure

def test_small_run_trims_every_channel_near_the_target():
    result = trim_model.run(channels=20, seed=11)
    spread = np.std(result.trimmed_e)
    print(f"model: 20 channels, {np.std(result.untrimmed_e):.1f} e rms before, {spread:.1f} e rms after")
    assert np.all(np.abs(result.trimmed_e - trim_model.TARGET_E) <= trim_model.LSB_RANGE_E[1] / 2 + 1.0)
    assert spread < np.std(result.untrimmed_e)
    assert result.hits.shape == (20, 32, len(result.charges_e))


def test_run_is_deterministic():
    first = trim_model.run(channels=3, seed=2)
    second = trim_model.run(channels=3, seed=2)
    assert np.array_equal(first.hits, second.hits)
    assert np.array_equal(first.codes, second.codes)


def test_plot_data_holds_curves_and_both_spreads():
    data = trim_model.plot_data(channels=2, seed=4)
    assert data["fractions"].shape == (2, 32, len(data["charges_e"]))
    assert data["fractions"].min() == 0 and data["fractions"].max() == 1
    assert data["untrimmed_e"].shape == data["trimmed_e"].shape == (2,)
