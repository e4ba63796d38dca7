"""Bench figures from raw measurements."""

import math
import re

import numpy as np

ELECTRON_C = 1.602176634e-19
BOLTZMANN_J_K = 1.380649e-23

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    """A raw measurement that is missing, garbled or out of its range."""


def read_values(text, names):
    """Return the named `name = number` values of a bench log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise FigureError(f"{name} is not a number: {token!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite: {token!r}")
        if name in found and found[name] != value:
            raise FigureError(f"{name} is printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"missing from the log: {', '.join(missing)}")
    return found


def hit(hit_before, hit_after, vdd):
    """1 when HIT was low before the pulse and high after it, else 0."""
    if vdd <= 0:
        raise FigureError(f"supply must be positive, got {vdd}")
    return int(hit_before < 0.1 * vdd and hit_after > 0.9 * vdd)


def sensitivity_mv_fc(peak_v, charge_e):
    """Charge sensitivity from a peak amplitude and its charge in electrons."""
    if charge_e <= 0:
        raise FigureError(f"charge must be positive, got {charge_e}")
    return peak_v / (charge_e * ELECTRON_C * 1e15) * 1e3


def enc_e(noise_v_rms, peak_v, charge_e):
    """Equivalent noise charge: output noise over the run's own gain per electron."""
    if peak_v <= 0 or charge_e <= 0:
        raise FigureError(f"peak and charge must be positive, got {peak_v} and {charge_e}")
    if noise_v_rms < 0:
        raise FigureError(f"noise must not be negative, got {noise_v_rms}")
    return noise_v_rms / (peak_v / charge_e)


def inl_pct(charges, peaks):
    """Largest distance from the least-squares line, as a share of the largest peak."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charges.shape != peaks.shape or charges.size < 3:
        raise FigureError("linearity needs three or more charges, each with its peak")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(peaks))):
        raise FigureError("linearity input is not finite")
    slope, offset = np.polyfit(charges, peaks, 1)
    residual = peaks - (slope * charges + offset)
    full_scale = np.max(np.abs(peaks))
    if full_scale == 0:
        raise FigureError("every peak is zero")
    return float(np.max(np.abs(residual)) / full_scale * 100)


def rising_edges(times, values, level, start, stop):
    """Count the upward crossings of a level between two times."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2:
        raise FigureError("waveform needs two or more points")
    if np.any(np.diff(times) < 0):
        raise FigureError("waveform time is not monotonic")
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise FigureError("waveform does not cover the window")
    above = values[inside] > level
    return int(np.count_nonzero(~above[:-1] & above[1:]))


def walk_ns(delay_small_s, delay_large_s):
    """Time walk: the small pulse's latch delay less the large one's."""
    if delay_small_s <= 0 or delay_large_s <= 0:
        raise FigureError("delays must be positive")
    return (delay_small_s - delay_large_s) * 1e9


def power_uw(vdd, supply_current_a):
    """Power drawn from VDD, whose current includes IBIAS because the bench feeds it from that rail."""
    if supply_current_a < 0:
        raise FigureError("the current is counted as drawn from the supply and must not be negative")
    return vdd * supply_current_a * 1e6


def noise_summary(text):
    """Integrated output noise of each device from ngspice's noise2 plot.

    Returns a list of (device, total, parts) with every value in V rms. A device's
    total is the entry whose name other entries extend with `_part`.
    """
    entries = []
    for line in text.splitlines():
        if not line.startswith("onoise_total_") or " = " not in line:
            continue
        name, token = line.rsplit(" = ", 1)
        try:
            value = float(token)
        except ValueError:
            raise FigureError(f"{name} is not a number: {token!r}") from None
        if not math.isfinite(value) or value < 0:
            raise FigureError(f"{name} is not a noise voltage: {token!r}")
        entries.append((name[len("onoise_total_"):], value))
    if not entries:
        raise FigureError("no device noise in the summary")

    names = {name for name, _ in entries}
    devices = sorted(name for name in names if any(other.startswith(name + "_") for other in names))
    if not devices:
        raise FigureError("no device totals in the summary")
    summary = []
    for device in devices:
        totals = [value for name, value in entries if name == device]
        parts = [(name[len(device) + 1:], value) for name, value in entries if name.startswith(device + "_")]
        summary.append((device, max(totals), parts))
    return summary


def noise_terms(summary, rules):
    """Group device noise into named terms, adding powers.

    rules is a list of (pattern, term, split): the first pattern found in a device's name
    takes it. split maps a part's name prefix to a term of its own, for a device whose
    white, 1/f and gate noise are quoted apart; its other parts go to term.
    """
    terms = {}
    for device, total, parts in summary:
        for pattern, term, split in rules:
            if pattern in device:
                break
        else:
            term, split = "other", None
        if split:
            for part, value in parts:
                name = next((split[prefix] for prefix in split if part.startswith(prefix)), term)
                terms[name] = terms.get(name, 0.0) + value**2
        else:
            terms[term] = terms.get(term, 0.0) + total**2
    return {term: math.sqrt(power) for term, power in terms.items()}


def worst(values, lowest):
    """The lowest or highest of a bench's per-code figures, which must not be empty."""
    values = list(values)
    if not values:
        raise FigureError("no per-code figures to take the worst of")
    return min(values) if lowest else max(values)


def baseline_shift_e(rest_before_v, rest_after_v, volts_per_e):
    """Magnitude of the move of a rest level, in electrons at the run's own sensitivity."""
    if volts_per_e <= 0:
        raise FigureError(f"sensitivity must be positive, got {volts_per_e}")
    return abs(rest_after_v - rest_before_v) / volts_per_e


def thermal_voltage(temp_c):
    """kT/q at a temperature in degrees Celsius."""
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise FigureError(f"temperature below absolute zero: {temp_c} C")
    return BOLTZMANN_J_K * kelvin / ELECTRON_C


def reset_margin(rest_drop_v, temp_c):
    """Mf's forward current over the current it carries at rest, 1 / (1 - exp(-V/U_T)) in subthreshold."""
    if rest_drop_v <= 0:
        raise FigureError(f"Mf must carry the input current from out to det, but its drop is {rest_drop_v} V")
    return -1 / math.expm1(-rest_drop_v / thermal_voltage(temp_c))


def return_line(step_time_s, rest_v, early_time_s, early_v, late_time_s, late_v):
    """Falling slope of the output after a step, and the step height on that line at the step."""
    if not step_time_s < early_time_s < late_time_s:
        raise FigureError("the return must be sampled after the step, early point first")
    slope = (early_v - late_v) / (late_time_s - early_time_s)
    if slope <= 0:
        raise FigureError(f"the output does not fall back after the step (slope {slope} V/s)")
    height = early_v + slope * (early_time_s - step_time_s) - rest_v
    if height <= 0:
        raise FigureError(f"the output did not step up (height {height} V)")
    return slope, height


def forward_current(charge_c, height_v, slope_v_s, margin):
    """Mf's forward current from the return after a step: Cf slope = I_F - I_in, with Cf = charge / height."""
    if charge_c <= 0 or height_v <= 0 or slope_v_s <= 0:
        raise FigureError("charge, step height and return slope must be positive")
    if margin <= 1:
        raise FigureError(f"a margin of {margin} leaves Mf no net current to return the output")
    return charge_c / height_v * slope_v_s / (1 - 1 / margin)


def thermal_voltages(drop_v, temp_c):
    """A drain-source drop counted in U_T."""
    return drop_v / thermal_voltage(temp_c)
