"""Model parameters from block simulations."""

import math

import numpy as np
from scipy import optimize

from kosa_pulse import model
from kosa_pulse.figures import FigureError

CSA_EARLY_STEP = 5e-9
CSA_EARLY_SPAN = 1.5e-6
CSA_LATE_STEP = 0.25e-6
FOLLOWER_WINDOW = (3e-6, 30e-6)
SHAPER_BAND = (1e3, 3e6)
INPUT_BAND = (3e3, 30e3)
NOISE_BAND = (2e4, 5e6)


def load_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FigureError(f"no data file {path}: {error}") from None
    if len(lines) < 3:
        raise FigureError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise FigureError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise FigureError(f"{path} does not match its header")
    return {name: data[:, index] for index, name in enumerate(names)}


def _column(columns, *candidates):
    for name in candidates:
        if name in columns:
            return columns[name]
    raise FigureError(f"none of {', '.join(candidates)} in the data")


def csa_grid(span):
    """Fine steps over the rise, coarse steps over the return."""
    early = np.arange(0.0, CSA_EARLY_SPAN, CSA_EARLY_STEP)
    late = np.arange(CSA_EARLY_SPAN, span, CSA_LATE_STEP)
    return np.concatenate((early, late))


def fit_csa(waves, out_rest, pulse_at, temp_c, i_leak, rest_drop):
    """Effective Cf, rise, Mf's forward current and the CSA's input current from CSA pulses at two
    or more charges and Mf's drop at rest, all read at the CSA's ports.

    At rest Mf carries the leakage and the input current, I_F (1 - exp(-V/U_T)) = I_leak + I_G,
    so with the net return current I_net = I_F - I_leak - I_G the load is
    I_leak + I_G = I_net (exp(V/U_T) - 1). The fit varies Cf, the rise and I_net; the rest drop V
    ties I_F and I_G to I_net.
    """
    if rest_drop <= 0:
        raise FigureError(f"Mf's drop at rest is {rest_drop * 1e3:.3g} mV; it must be positive")
    rest_ratio = math.exp(rest_drop / model.thermal_voltage(temp_c))
    grids = {}
    for charge, columns in waves.items():
        time = _column(columns, "time") - pulse_at
        out = _column(columns, "v(out)") - out_rest
        span = time.max()
        if span < 10e-6:
            raise FigureError(f"the {charge} e run ends {span * 1e6:.1f} us after its pulse")
        grid = csa_grid(span)
        grids[charge] = (grid, np.interp(grid, time, out))

    # Start from the step height and the slope of the return.
    charge, (grid, data) = max(grids.items())
    step = data.max()
    if step <= 0:
        raise FigureError("the CSA output does not step up")
    cf_start = charge * model.ELECTRON_C / step
    ramp = (grid > 2e-6) & (data > 0.3 * step)
    if ramp.sum() < 3:
        raise FigureError("the CSA output returns too fast for its slope to be fitted")
    slope = -np.polyfit(grid[ramp], data[ramp], 1)[0]
    net_start = max(cf_start * slope, 0.1e-12)

    def parameters(vector):
        cf, rise, net = np.exp(vector)
        load = net * (rest_ratio - 1.0)
        return model.Parameters(
            cf=cf, rise=rise, i_forward=net + load, i_leak=i_leak, i_gate=load - i_leak, temp_c=temp_c,
            follower_gain=1.0, follower_r=0.0, rs=1.0, c1=1.0, rf=1.0, c2=1.0, ota_ugf=1.0, c_vm=0.0,
        )

    def residuals(vector):
        trial = parameters(vector)
        parts = []
        for charge, (grid, data) in grids.items():
            parts.append((model.csa_output(trial, charge, grid) - data) / data.max())
        return np.concatenate(parts)

    start = np.log([cf_start, 30e-9, net_start])
    result = optimize.least_squares(residuals, start, x_scale=1.0, diff_step=1e-3, max_nfev=200)
    if not result.success:
        raise FigureError(f"the CSA fit did not converge: {result.message}")
    fitted = parameters(result.x)
    rms = math.sqrt(np.mean(result.fun**2))
    print(f"model: CSA fit, residual {rms * 100:.2f}% of the step", flush=True)
    return {"cf": fitted.cf, "rise": fitted.rise, "i_forward": fitted.i_forward, "i_gate": fitted.i_gate, "residual": rms}


def fit_follower_gain(waves, out_rest, sfo_rest, pulse_at):
    """Slope of the follower output against the CSA output over the slow return."""
    xs, ys = [], []
    for columns in waves.values():
        time = _column(columns, "time") - pulse_at
        window = (time >= FOLLOWER_WINDOW[0]) & (time <= FOLLOWER_WINDOW[1])
        xs.append(_column(columns, "v(out)")[window] - out_rest)
        ys.append(_column(columns, "v(sfo)")[window] - sfo_rest)
    x, y = np.concatenate(xs), np.concatenate(ys)
    if x.size < 10 or np.ptp(x) <= 0:
        raise FigureError("the CSA output does not move in the follower's window")
    gain = np.polyfit(x, y, 1)[0]
    if not 0.3 < gain < 1.2:
        raise FigureError(f"follower gain {gain:.3g} is out of range")
    return float(gain)


def shaper_transfer(frequencies, rs, c1, rf, c2, ota_ugf, c_vm):
    """Shaper alone, driven from an ideal source: -Y_i A / (Y_f (A + 1) + Y_i + s C_vm)."""
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    y_in = s * c1 / (1 + s * rs * c1)
    y_feedback = 1 / rf + s * c2
    gain = 2 * np.pi * ota_ugf / s
    return -y_in * gain / (y_feedback * (gain + 1) + y_in + s * c_vm)


def fit_shaper(columns):
    """C1 and Rs from the input admittance, then Rf, C2, the OTA's unity-gain frequency and
    the input node's capacitance from the AC transfer.

    Below 30 kHz the OTA holds its input still, so the input impedance is Rs + 1/(s C1).
    """
    frequency = _column(columns, "frequency")
    transfer = _column(columns, "transfer_re") + 1j * _column(columns, "transfer_im")
    admittance = _column(columns, "current_re") + 1j * _column(columns, "current_im")

    # Fix C1 and Rs from the admittance.
    impedance = 1 / admittance
    low = (frequency >= INPUT_BAND[0]) & (frequency <= INPUT_BAND[1])
    if low.sum() < 2:
        raise FigureError("the shaper's AC run does not cover its bands")
    c1 = float(np.median(-1 / (2 * np.pi * frequency[low] * impedance[low].imag)))
    rs = float(np.median(impedance[low].real))
    if not (c1 > 0 and rs > 0):
        raise FigureError("the shaper's input admittance is not that of Rs and C1")

    # Fit the rest to the transfer in the band that the pulse occupies.
    band = (frequency >= SHAPER_BAND[0]) & (frequency <= SHAPER_BAND[1])
    peak = np.abs(transfer[band]).max()
    c2_start = c1 / (2 * peak)
    rf_start = rs * c1 / c2_start

    def residuals(vector):
        rf, c2, ugf, c_vm = np.exp(vector)
        ratio = np.log(shaper_transfer(frequency[band], rs, c1, rf, c2, ugf, c_vm) / transfer[band])
        return np.concatenate((ratio.real, ratio.imag))

    start = np.log([rf_start, c2_start, 10e6, 0.3e-12])
    result = optimize.least_squares(residuals, start, max_nfev=2000)
    if not result.success:
        raise FigureError(f"the shaper fit did not converge: {result.message}")
    rf, c2, ugf, c_vm = np.exp(result.x)
    rms = math.sqrt(np.mean(result.fun**2))
    print(f"model: shaper fit, residual {rms * 100:.2f}% (log of the transfer)", flush=True)
    if rms > 0.05:
        raise FigureError(f"the shaper's transfer does not fit its model ({rms * 100:.1f}% residual)")
    return {"rs": rs, "c1": c1, "rf": rf, "c2": c2, "ota_ugf": ugf, "c_vm": c_vm}


def fit_noise(columns, parameters):
    """Series white and 1/f terms at the CSA output, over the parallel noise that the currents give."""
    frequency = _column(columns, "frequency")
    density = _column(columns, "onoise_spectrum") ** 2
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    if band.sum() < 5:
        raise FigureError("the noise run does not cover its band")
    frequency, density = frequency[band], density[band]
    flat = model.with_changes(parameters, white_v2=1.0, flicker_v2=0.0)
    white_shape, parallel = model.csa_noise(flat, frequency)
    flicker_shape = white_shape / frequency
    matrix = np.column_stack((white_shape / density, flicker_shape / density))
    target = (density - parallel) / density
    (white, flicker), _ = optimize.nnls(matrix, target)
    return {"white_v2": float(white), "flicker_v2": float(flicker)}


def fit_dac(trips, sh_rest, volts_per_e):
    """LSB, offset at the centre code and hysteresis, in electrons."""
    if volts_per_e <= 0:
        raise FigureError("sensitivity must be positive")
    low, centre, high = trips["trip_00_v"], trips["trip_16_v"], trips["trip_31_v"]
    lsb_v = (high - low) / (model.CODES - 1)
    if lsb_v <= 0:
        raise FigureError(f"the trip point falls with the code ({low:.4g} V at 0, {high:.4g} V at 31)")
    hysteresis_v = centre - trips["release_16_v"]
    return {
        "lsb_e": lsb_v / volts_per_e,
        "offset_e": (centre - sh_rest) / volts_per_e,
        "hysteresis_e": hysteresis_v / volts_per_e,
    }


def sensitivity_errors(predicted, channel):
    """Model against channel in percent, for each charge."""
    errors = {}
    for charge, peak in channel.items():
        if peak <= 0:
            raise FigureError(f"the channel's peak at {charge} e is not positive")
        errors[charge] = (predicted[charge] - peak) / peak * 100
    return errors
