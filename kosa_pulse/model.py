"""Behavioural model of the channel."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import integrate, signal

ELECTRON_C = 1.602176634e-19
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

CODES = 32
CENTRE_CODE = 16
BITS = 5

PULSE_WIDTH = 10e-9
PULSE_START = 1e-6


class ModelError(ValueError):
    """A parameter set or an input that the model can't work with."""


@dataclass(frozen=True)
class Parameters:
    """Every figure the model needs, in SI units."""

    # charge-sensitive amplifier and Mf
    cf: float
    rise: float
    i_forward: float
    i_leak: float
    i_gate: float
    temp_c: float

    # source follower
    follower_gain: float
    follower_r: float

    # shaper network around the OTA, with the OTA's unity-gain frequency and input node
    rs: float
    c1: float
    rf: float
    c2: float
    ota_ugf: float
    c_vm: float

    # noise at the CSA output: series white (V^2/Hz) and 1/f (V^2) terms
    white_v2: float = 0.0
    flicker_v2: float = 0.0

    # discriminator and trim DAC, referred to charge at the centre code
    offset_e: float = 0.0
    lsb_e: float = 19.5
    hysteresis_e: float = 25.0


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / ELECTRON_C


def check(parameters):
    """Refuse a parameter set that has no physical meaning."""
    for name in ("cf", "rise", "i_forward", "follower_gain", "rs", "c1", "rf", "c2", "ota_ugf"):
        value = getattr(parameters, name)
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"{name} must be positive, got {value!r}")
    if parameters.c_vm < 0 or parameters.follower_r < 0:
        raise ModelError("the follower's resistance and the input node's capacitance can't be negative")
    if parameters.i_forward <= parameters.i_leak + parameters.i_gate:
        raise ModelError("Mf's forward current must exceed leakage plus gate current")
    return parameters


# Reset transistor

def mf_current(parameters, v):
    """Net current of Mf from the CSA output into the input, at drain-source voltage v."""
    return parameters.i_forward * (1.0 - np.exp(-v / thermal_voltage(parameters.temp_c)))


def rest_voltage(parameters):
    """Drain-source voltage of Mf at rest, where it carries leakage plus gate current."""
    load = parameters.i_leak + parameters.i_gate
    return -thermal_voltage(parameters.temp_c) * math.log(1.0 - load / parameters.i_forward)


def return_conductance(parameters):
    """Small-signal conductance of Mf at rest."""
    net = parameters.i_forward - parameters.i_leak - parameters.i_gate
    return net / thermal_voltage(parameters.temp_c)


# Follower and shaper

def shaper_first_tau(parameters):
    """Input time constant of the shaper, with the follower's output resistance in series with Rs."""
    return (parameters.rs + parameters.follower_r) * parameters.c1


def shaper_second_tau(parameters):
    return parameters.rf * parameters.c2


def shaper_gain(parameters):
    """Mid-band gain C1/C2 of the shaper."""
    return parameters.c1 / parameters.c2


def chain_transfer(parameters):
    """Numerator and denominator in s from the CSA output to sh.

    The follower (gain a_sf, output resistance R_o) drives Y_i = s C1 / (1 + s (Rs + R_o) C1)
    into the OTA's inverting input, whose node also holds C_vm; the feedback is
    Y_f = 1/Rf + s C2 and the OTA's gain is A = w_u / s. Then

        H = -a_sf Y_i A / (Y_f (A + 1) + Y_i + s C_vm)

    which is -a_sf s C1 Rf / ((1 + s tau1) (1 + s tau2)) when w_u is large.
    """
    tau1 = shaper_first_tau(parameters)
    tau2 = shaper_second_tau(parameters)
    omega = 2 * np.pi * parameters.ota_ugf
    c1_rf = parameters.c1 * parameters.rf
    numerator = [-parameters.follower_gain * omega * c1_rf, 0.0]
    denominator = np.polymul(np.polymul([tau2, 1.0], [tau1, 1.0]), [1.0, omega])
    denominator = np.polyadd(denominator, [c1_rf, 0.0, 0.0])
    denominator = np.polyadd(denominator, np.polymul([parameters.c_vm * parameters.rf, 0.0, 0.0], [tau1, 1.0]))
    return numerator, denominator


def chain_response(parameters, frequencies):
    numerator, denominator = chain_transfer(parameters)
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def crrc_peak(tau1, tau2, gain=1.0):
    """Peak of the step response of gain s tau2 / ((1 + s tau1) (1 + s tau2))."""
    if tau1 <= 0 or tau2 <= 0:
        raise ModelError("time constants must be positive")
    if math.isclose(tau1, tau2, rel_tol=1e-9):
        return gain / math.e
    peak_time = tau1 * tau2 / (tau1 - tau2) * math.log(tau1 / tau2)
    value = tau2 / (tau1 - tau2) * (math.exp(-peak_time / tau1) - math.exp(-peak_time / tau2))
    return gain * value


# Time response

def _state_space(parameters):
    numerator, denominator = chain_transfer(parameters)
    return signal.tf2ss(numerator, denominator)


def response(parameters, charges_e, duration=20e-6, step=5e-9, start=PULSE_START):
    """Integrate the model for charge pulses out of DET.

    charges_e is one charge or a list of (time, charge) pairs. Returns the times and the
    CSA output, follower output and sh, each against its rest level, in volts.
    """
    check(parameters)
    if np.isscalar(charges_e):
        pulses = [(start, float(charges_e))]
    else:
        pulses = [(float(time), float(charge)) for time, charge in charges_e]
    a, b, c, d = _state_space(parameters)
    order = a.shape[0]
    v_rest = rest_voltage(parameters)
    load = parameters.i_leak + parameters.i_gate

    # Work in microseconds to keep the solver's steps near unity.
    scale = 1e6

    def signal_current(time):
        current = 0.0
        for pulse_time, charge in pulses:
            if pulse_time <= time < pulse_time + PULSE_WIDTH:
                current += charge * ELECTRON_C / PULSE_WIDTH
        return current

    def derivative(time_us, state):
        time = time_us / scale
        rate, v = state[0], state[1]
        shaper = state[2:]
        drive = signal_current(time) / parameters.cf
        d_rate = (drive - rate) / parameters.rise
        d_v = rate + (load - mf_current(parameters, v)) / parameters.cf
        d_shaper = a @ shaper + b[:, 0] * (v - v_rest)
        return np.concatenate(([d_rate, d_v], d_shaper)) / scale

    # Split the run at every pulse edge so the solver never steps across one.
    edges = sorted({0.0, duration} | {t for p, _ in pulses for t in (p, p + PULSE_WIDTH) if 0 < t < duration})
    times = np.arange(0.0, duration + step / 2, step)
    state = np.concatenate(([0.0, v_rest], np.zeros(order)))
    pieces = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = times[(times >= begin) & (times < end)]
        if end == edges[-1]:
            inside = times[times >= begin]
        evaluate = np.unique(np.concatenate(([begin], inside, [end]))) * scale
        solution = integrate.solve_ivp(
            derivative,
            (begin * scale, end * scale),
            state,
            method="LSODA",
            t_eval=evaluate,
            rtol=1e-8,
            atol=1e-12,
            max_step=(PULSE_WIDTH / 4 if end - begin <= PULSE_WIDTH * 1.01 else 0.05e-6) * scale,
        )
        if not solution.success:
            raise ModelError(f"integration failed: {solution.message}")
        state = solution.y[:, -1]
        keep = np.isin(solution.t, inside * scale)
        pieces.append((solution.t[keep] / scale, solution.y[:, keep]))
    time = np.concatenate([piece[0] for piece in pieces])
    states = np.concatenate([piece[1] for piece in pieces], axis=1)
    csa = states[1] - v_rest
    sh = (c @ states[2:])[0] + d[0, 0] * csa
    follower = parameters.follower_gain * csa
    return time, csa, follower, sh


def csa_output(parameters, charge_e, times):
    """CSA output against rest at the given times after a pulse that starts at zero.

    Cf dv/dt = i_in + I_leak + I_G - I_F (1 - exp(-v / U_T)), with the input current
    reaching Cf through the amplifier's rise, a first-order lag.
    """
    check(parameters)
    times = np.asarray(times, dtype=float)
    v_rest = rest_voltage(parameters)
    load = parameters.i_leak + parameters.i_gate
    drive = charge_e * ELECTRON_C / PULSE_WIDTH / parameters.cf
    scale = 1e6

    def derivative(time_us, state, current):
        rate, v = state
        d_rate = (current - rate) / parameters.rise
        d_v = rate + (load - mf_current(parameters, v)) / parameters.cf
        return np.array([d_rate, d_v]) / scale

    output = np.zeros_like(times)
    state = np.array([0.0, v_rest])
    for begin, end, current in ((0.0, PULSE_WIDTH, drive), (PULSE_WIDTH, max(times.max(), PULSE_WIDTH * 2), 0.0)):
        inside = (times >= begin) & (times <= end)
        evaluate = np.unique(np.concatenate(([begin], times[inside], [end]))) * scale
        solution = integrate.solve_ivp(
            derivative,
            (begin * scale, end * scale),
            state,
            method="LSODA",
            t_eval=evaluate,
            args=(current,),
            rtol=1e-7,
            atol=1e-12,
            max_step=(end - begin) * scale / 4 if current else 0.2e-6 * scale,
        )
        if not solution.success:
            raise ModelError(f"integration failed: {solution.message}")
        state = solution.y[:, -1]
        output[inside] = np.interp(times[inside] * scale, solution.t, solution.y[1]) - v_rest
    return output


def peak_v(parameters, charge_e, duration=6e-6):
    """Largest fall of sh below rest in the given time after the pulse."""
    time, _, _, sh = response(parameters, charge_e, duration=PULSE_START + duration)
    return float(-np.min(sh[time >= PULSE_START]))


def sensitivity_mv_fc(parameters, charge_e):
    """Peak at sh per femtocoulomb, as the channel's benches measure it."""
    return peak_v(parameters, charge_e) / (charge_e * ELECTRON_C * 1e15) * 1e3


def baseline_shift_e(parameters, first_e=3300.0, delay=9.95e-6, reference_e=1640.0):
    """Rest level of sh a delay after a pulse, referred to charge by the 1640 e peak.

    C1 blocks DC, so while Mf returns the CSA at about (I_F - I_leak - I_G) / Cf, sh sits
    above its rest by about that slope times a_sf C1 Rf.
    """
    time, _, _, sh = response(parameters, first_e, duration=PULSE_START + delay + 0.1e-6)
    level = float(np.interp(PULSE_START + delay, time, sh))
    volts_per_e = peak_v(parameters, reference_e) / reference_e
    return level / volts_per_e


def return_time(parameters, charge_e, fraction=0.05):
    """Time for the CSA output to fall back to a fraction of its step after a pulse."""
    step_v = charge_e * ELECTRON_C / parameters.cf
    slope = (parameters.i_forward - parameters.i_leak - parameters.i_gate) / parameters.cf
    return (1 - fraction) * step_v / slope


# Noise

def parallel_noise(parameters):
    """Shot noise density into the input: leakage, gate current and both directions of Mf."""
    reverse = parameters.i_forward - parameters.i_leak - parameters.i_gate
    return 2 * ELECTRON_C * (parameters.i_leak + parameters.i_gate + parameters.i_forward + reverse)


def csa_noise(parameters, frequencies):
    """Noise density at the CSA output (V^2/Hz): series white, 1/f and parallel terms."""
    frequencies = np.asarray(frequencies, dtype=float)
    omega = 2 * np.pi * frequencies
    rise = 1.0 / np.abs(1 + 1j * omega * parameters.rise) ** 2
    series = (parameters.white_v2 + parameters.flicker_v2 / frequencies) * rise
    feedback = np.abs(return_conductance(parameters) + 1j * omega * parameters.cf) ** 2
    parallel = parallel_noise(parameters) / feedback * rise
    return series, parallel


def enc_e(parameters, low=1.0, high=1e8, points=4000):
    """Equivalent noise charge at sh, output noise over the 1640 e peak per electron."""
    frequencies = np.logspace(math.log10(low), math.log10(high), points)
    series, parallel = csa_noise(parameters, frequencies)
    gain = np.abs(chain_response(parameters, frequencies)) ** 2
    total = integrate.trapezoid((series + parallel) * gain, frequencies)
    volts_per_e = peak_v(parameters, 1640.0) / 1640.0
    return math.sqrt(total) / volts_per_e


# Discriminator and trim DAC

def dac_units(code):
    """Units on the side that raises the threshold, less those on the other side.

    Bit k steers 2^k units, and the fixed unit sits on the lowering side, so code 16 is
    exactly the centre and each code step moves one unit across (two units of difference).
    """
    if not 0 <= code < CODES:
        raise ModelError(f"code out of range: {code}")
    raising = code
    lowering = (CODES - 1 - code) + 1
    return raising - lowering


def thresholds_e(centre_e, lsb_e, weights=None):
    """Rising threshold of every code, in electrons, with optional unit weights.

    weights, if given, holds 31 steered units (bit 0 first, then bit 1's two and so on) and
    the fixed unit last, each as a multiple of the nominal unit.
    """
    if weights is None:
        return np.array([centre_e + lsb_e / 2 * dac_units(code) for code in range(CODES)])
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (CODES,):
        raise ModelError(f"{CODES} unit weights expected, got {weights.shape}")
    bounds = np.cumsum([0] + [2**bit for bit in range(BITS)])
    table = []
    for code in range(CODES):
        raising = 0.0
        for bit in range(BITS):
            units = weights[bounds[bit]:bounds[bit + 1]].sum()
            raising += units if (code >> bit) & 1 else -units
        table.append(centre_e + lsb_e / 2 * (raising - weights[-1]))
    return np.array(table)


def release_e(threshold_e, hysteresis_e):
    """Level a pulse must fall back under before the discriminator releases."""
    return threshold_e - hysteresis_e


def with_changes(parameters, **changes):
    return replace(parameters, **changes)


# Parameters fitted by the model bench at tt (1.2 V, 27 C) from its block runs, front end
# schematic and core extracted: signoff sim signoff/channel.toml model --corner tt.
TYPICAL = Parameters(
    cf=5.0593e-15,
    rise=33.18e-9,
    i_forward=8.676e-12,
    i_leak=1e-12,
    i_gate=1.01e-12,
    temp_c=27.0,
    follower_gain=0.9914,
    follower_r=22.61e3,
    rs=193.6e3,
    c1=3.605e-12,
    rf=1.556e6,
    c2=0.5146e-12,
    ota_ugf=14.13e6,
    c_vm=0.5924e-12,
    white_v2=865.5e-9**2,
    flicker_v2=532.8e-6**2,
    offset_e=16.08,
    lsb_e=19.39,
    hysteresis_e=22.71,
)
