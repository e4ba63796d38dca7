"""Trim procedure on the model."""

import math
import sys
import time
from dataclasses import dataclass

import numpy as np
from scipy import optimize, special

from kosa_pulse import model
from kosa_pulse.trim import CENTRE_CODE, CODES, pick_code

TARGET_E = 600.0
CINJ = 5e-15
INJECTIONS = 100
STEP_V = 0.5e-3
SCAN_TOP_V = 50e-3
CHANNELS = 1000
SEED = 1

# Spread that the transistor-level trim search measured in the channel sign-off run
# (signoff run signoff/channel.toml, tt, 16 mismatch samples, front end schematic, core
# extracted): 26.3 e rms before trim, LSB 19.0 to 20.1 e, 4.7 e rms after trim.
UNTRIMMED_RMS_E = 26.3
LSB_RANGE_E = (19.0, 20.1)


class ScanError(ValueError):
    """An s-curve that does not hold its 50% point, or a fit that does not converge."""


@dataclass
class TrimRun:
    charges_e: np.ndarray
    hits: np.ndarray
    true_thresholds_e: np.ndarray
    fitted_thresholds_e: np.ndarray
    fitted_widths_e: np.ndarray
    codes: np.ndarray
    noise_e: float

    @property
    def untrimmed_e(self):
        return self.fitted_thresholds_e[:, CENTRE_CODE]

    @property
    def trimmed_e(self):
        return self.fitted_thresholds_e[np.arange(len(self.codes)), self.codes]

    @property
    def trimmed_true_e(self):
        return self.true_thresholds_e[np.arange(len(self.codes)), self.codes]


def scan_steps():
    """Falling INJ steps of the scan, in volts, from zero to the top of the scan."""
    count = int(round(SCAN_TOP_V / STEP_V))
    return np.arange(count + 1) * STEP_V


def injected_charge_e(steps_v, cinj=CINJ):
    return np.asarray(steps_v) * cinj / model.ELECTRON_C


def scurve(charge_e, centre_e, width_e):
    """Fraction of hits at a charge, for a threshold with Gaussian noise."""
    return 0.5 * (1 + special.erf((np.asarray(charge_e) - centre_e) / (math.sqrt(2) * width_e)))


def fit_scurve(charges_e, hits, injections):
    """50% point and width of one s-curve, fitted with an error function."""
    charges_e = np.asarray(charges_e, dtype=float)
    fraction = np.asarray(hits, dtype=float) / injections
    if fraction.size < 4 or fraction.shape != charges_e.shape:
        raise ScanError("an s-curve needs four or more points, each with its count")
    if fraction[0] > 0.1 or fraction[-1] < 0.9:
        raise ScanError(
            f"the scan runs from {fraction[0]:.2f} to {fraction[-1]:.2f} of hits, so it does not hold the 50% point"
        )

    # Start at the first crossing of one half.
    above = np.nonzero(fraction >= 0.5)[0][0]
    start_centre = charges_e[above]
    step = charges_e[1] - charges_e[0]
    span = np.nonzero((fraction > 0.16) & (fraction < 0.84))[0]
    start_width = max(step, (charges_e[span[-1]] - charges_e[span[0]]) / 2 if span.size else step)

    # Fit only the transition, where the counts carry information.
    keep = (charges_e > start_centre - 8 * start_width - step) & (charges_e < start_centre + 8 * start_width + step)
    try:
        (centre, width), _ = optimize.curve_fit(
            scurve, charges_e[keep], fraction[keep], p0=(start_centre, start_width), maxfev=2000
        )
    except (RuntimeError, ValueError) as error:
        raise ScanError(f"the error-function fit failed: {error}") from None
    if not (charges_e[0] <= centre <= charges_e[-1]):
        raise ScanError(f"the fitted 50% point {centre:.1f} e lies outside the scan")
    return float(centre), float(abs(width))


def draw_channels(count, rng):
    """Threshold tables of the channels at a global threshold that centres code 16 on the target."""
    offsets = rng.normal(0.0, UNTRIMMED_RMS_E, count)
    lsbs = rng.uniform(*LSB_RANGE_E, count)
    return np.array([model.thresholds_e(TARGET_E + offset, lsb) for offset, lsb in zip(offsets, lsbs)])


def inject(peaks_v, threshold_v, noise_v, injections, rng):
    """Hits out of a number of injections at each step, with noise on every pulse."""
    noise = rng.normal(0.0, noise_v, (len(peaks_v), injections))
    return np.count_nonzero(peaks_v[:, None] + noise >= threshold_v, axis=1)


def scan_peaks_v(parameters, charges_e):
    """Peak at sh for each charge of the scan, from the model's time response."""
    knots = np.linspace(0.0, charges_e.max(), 9)
    peaks = [0.0] + [model.peak_v(parameters, charge) for charge in knots[1:]]
    return np.interp(charges_e, knots, peaks)


def trim_channel(table_e, charges_e, peaks_v, volts_per_e, noise_v, rng):
    """Scan every code of one channel, fit its s-curves and pick its code."""
    hits = np.zeros((CODES, len(charges_e)), dtype=np.int16)
    fitted = np.zeros(CODES)
    widths = np.zeros(CODES)
    for code in range(CODES):
        hits[code] = inject(peaks_v, table_e[code] * volts_per_e, noise_v, INJECTIONS, rng)
        fitted[code], widths[code] = fit_scurve(charges_e, hits[code], INJECTIONS)
    return hits, fitted, widths, pick_code(list(fitted), TARGET_E)


def run(channels=CHANNELS, seed=SEED, parameters=None, progress=None):
    """Trim the given number of model channels and return their s-curves and thresholds."""
    parameters = parameters or model.TYPICAL
    rng = np.random.default_rng(seed)
    charges_e = injected_charge_e(scan_steps())
    peaks_v = scan_peaks_v(parameters, charges_e)
    volts_per_e = model.peak_v(parameters, 1640.0) / 1640.0
    noise_e = model.enc_e(parameters)
    noise_v = noise_e * volts_per_e

    tables = draw_channels(channels, rng)
    hits = np.zeros((channels, CODES, len(charges_e)), dtype=np.int16)
    fitted = np.zeros((channels, CODES))
    widths = np.zeros((channels, CODES))
    codes = np.zeros(channels, dtype=int)
    for channel in range(channels):
        hits[channel], fitted[channel], widths[channel], codes[channel] = trim_channel(
            tables[channel], charges_e, peaks_v, volts_per_e, noise_v, rng
        )
        if progress and (channel + 1) % progress == 0:
            print(f"trim_model: {channel + 1} of {channels} channels trimmed", flush=True)
    return TrimRun(charges_e, hits, tables, fitted, widths, codes, noise_e)


def plot_data(channels=CHANNELS, seed=SEED):
    """S-curves (hit fractions by channel, code and step) and thresholds before and after trim."""
    result = run(channels=channels, seed=seed)
    return {
        "charges_e": result.charges_e,
        "fractions": result.hits / INJECTIONS,
        "fitted_e": result.fitted_thresholds_e,
        "codes": result.codes,
        "untrimmed_e": result.untrimmed_e,
        "trimmed_e": result.trimmed_e,
        "noise_e": result.noise_e,
    }


def main():
    started = time.monotonic()
    print(f"trim_model: {CHANNELS} channels, {INJECTIONS} injections per step, seed {SEED}", flush=True)
    result = run(progress=200)
    print(f"model_noise_e = {result.noise_e:.4g}")
    print(f"model_thr_untrimmed_e = {np.std(result.untrimmed_e):.4g}")
    print(f"model_thr_trimmed_e = {np.std(result.trimmed_e):.4g}")
    print(f"model_thr_trimmed_true_e = {np.std(result.trimmed_true_e):.4g}")
    print(f"model_trimmed_mean_e = {np.mean(result.trimmed_e):.4g}")
    print(f"model_code_min = {result.codes.min()}")
    print(f"model_code_max = {result.codes.max()}")
    print(f"trim_model: took {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
