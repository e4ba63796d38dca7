"""Bench figures from the log of a bench run."""

import os
import sys
from pathlib import Path

import numpy as np

from kosa_pulse.figures import (
    FigureError,
    baseline_shift_e,
    enc_e,
    forward_current,
    hit,
    inl_pct,
    noise_summary,
    noise_terms,
    power_uw,
    read_values,
    reset_margin,
    return_line,
    rising_edges,
    sensitivity_mv_fc,
    thermal_voltages,
    walk_ns,
    worst,
)

LINEARITY_CHARGES_E = (330, 660, 1000, 1640, 2000, 2640, 3300)
CODES = (0, 16, 31)

# Mf counts as saturated in the return window from this drop on; 1 - 1/margin is then within 5%
LEAST_RETURN_DROP_UT = 3

# The output may move this far between the operating point and the step. After ngspice's source
# stepping at the default gmin the replica's drain kept drifting, the output moved about 300 uV
# before the step and I_F read 25% low; at a gmin of 1e-14 S source-stepped runs moved 18 to 71 uV
# and read I_F within 0.3% of runs that reached rest by gmin stepping.
LARGEST_START_DRIFT_V = 150e-6

# ngspice's transient fallback reaches the rest of the CSA and bias from this length on: the
# wake-up from PD takes at most 50 us and `csa_wake` finds every node settled at 1 ms
LEAST_OPTRAN_S = 1e-3


def fe55(text, folder=None):
    values = read_values(
        text, ["hit_before_v", "hit_after_v", "inj_hit_before_v", "inj_hit_after_v", "vdd_v"]
    )
    return {
        "hit": hit(values["hit_before_v"], values["hit_after_v"], values["vdd_v"]),
        "inj_hit": hit(values["inj_hit_before_v"], values["inj_hit_after_v"], values["vdd_v"]),
    }


def wake(text, folder=None):
    per_code = ("hit_before_v", "hit_after_v", "vdd_v", "sh_drift_mv")
    values = read_values(text, [f"{name}_c{code}" for code in CODES for name in per_code])
    figures = {}
    for code in CODES:
        figures[f"hit_c{code}"] = hit(
            values[f"hit_before_v_c{code}"], values[f"hit_after_v_c{code}"], values[f"vdd_v_c{code}"]
        )
    figures["hit"] = worst((figures[f"hit_c{code}"] for code in CODES), lowest=True)
    drifts = [values[f"sh_drift_mv_c{code}"] for code in CODES]
    figures["sh_drift_mv"] = worst(drifts, lowest=False) if max(drifts) >= -min(drifts) else worst(drifts, lowest=True)
    return figures


def gain(text, folder=None):
    values = read_values(text, ["det_amp_v", "inj_amp_v", "inj_charge_c", "inj_step_v"])
    charge_e = 1640
    inj_charge_e = values["inj_charge_c"] / 1.602176634e-19
    if values["inj_step_v"] <= 0 or inj_charge_e <= 0:
        raise FigureError("the INJ step must pull charge out of DET")
    sens = sensitivity_mv_fc(values["det_amp_v"], charge_e)
    sens_inj = sensitivity_mv_fc(values["inj_amp_v"], inj_charge_e)
    return {
        "sens_mv_fc": sens,
        "sens_inj_mv_fc": sens_inj,
        "inj_error_pct": 100 * (sens_inj / sens - 1),
        "cinj_ff": values["inj_charge_c"] / values["inj_step_v"] * 1e15,
    }


# noise terms: the first pattern found in a device's name takes it
NOISE_RULES = [
    (".xcsa.xm1.", "input_white", {"flicker": "input_1overf", "igig": "input_gate", "igs": "input_gate", "igd": "input_gate"}),
    (".xcsa.xm2.", "csa_source", None),
    (".xcsa.xmf.", "csa_feedback", None),
    (".xcsa.", "csa_other", None),
    (".xbias.", "bias", None),
    (".xshaper.", "shaper", None),
    ("rleak", "leakage", None),
]


def noise(text, folder=None):
    values = read_values(text, ["onoise_total", "sens_amp_v"])
    figures = {"enc_e": enc_e(values["onoise_total"], values["sens_amp_v"], 1640)}
    summary_file = Path(folder) / "noise_terms.txt"
    if not summary_file.is_file():
        raise FigureError(f"no noise summary at {summary_file}")
    terms = noise_terms(noise_summary(summary_file.read_text(errors="replace")), NOISE_RULES)
    for term, volts in sorted(terms.items()):
        figures[f"enc_{term}_e"] = enc_e(volts, values["sens_amp_v"], 1640)
    return figures


def linearity(text, folder=None):
    names = [f"peak_v_{charge}" for charge in LINEARITY_CHARGES_E]
    values = read_values(text, names)
    peaks = [values[name] for name in names]
    return {"inl_pct": inl_pct(LINEARITY_CHARGES_E, peaks)}


def walk(text, folder=None):
    values = read_values(text, ["t_hit_small_s", "t_hit_large_s", "t_pulse_s"])
    delay_small = values["t_hit_small_s"] - values["t_pulse_s"]
    delay_large = values["t_hit_large_s"] - values["t_pulse_s"]
    return {
        "delay_1000_ns": delay_small * 1e9,
        "delay_3300_ns": delay_large * 1e9,
        "walk_ns": walk_ns(delay_small, delay_large),
    }


def power(text, folder=None):
    values = read_values(text, ["vdd_v", "supply_current_a"])
    return {"p_uw": power_uw(values["vdd_v"], values["supply_current_a"])}


def ripple(text, folder=None):
    """False hits over the three codes.

    A code's quiet window is credited only when its trip point was found and the control pulse
    that follows the window sets HIT. Each code that is not credited adds one to false_hits, so
    a discriminator that never fires fails the row instead of reading zero. The deck runs no
    transient for a code without a trip point.
    """
    found = read_values(text, [f"trip_found_c{code}" for code in CODES])
    ran = [code for code in CODES if found[f"trip_found_c{code}"] == 1]
    per_code = ("vdd_v", "control_before_v", "control_after_v")
    names = ["window_start_s", "window_stop_s"] + [f"{name}_c{code}" for code in ran for name in per_code]
    values = read_values(text, names)
    figures = {}
    edges = 0
    for code in ran:
        waveform = Path(folder) / f"ripple_dout_c{code}"
        if not waveform.is_file():
            raise FigureError(f"no waveform at {waveform}")
        data = np.loadtxt(waveform)
        if data.ndim != 2 or data.shape[1] < 2:
            raise FigureError(f"{waveform} does not hold time and dout columns")
        vdd = values[f"vdd_v_c{code}"]
        count = rising_edges(data[:, 0], data[:, 1], vdd / 2, values["window_start_s"], values["window_stop_s"])
        figures[f"false_hits_c{code}"] = count
        figures[f"control_hit_c{code}"] = hit(
            values[f"control_before_v_c{code}"], values[f"control_after_v_c{code}"], vdd
        )
        edges += count
    uncredited = [code for code in CODES if code not in ran or not figures[f"control_hit_c{code}"]]
    for code in uncredited:
        print(f"code {code}: no trip point or no control hit, counted as one false hit", file=sys.stderr)
    if ran:
        figures["control_hit"] = worst((figures[f"control_hit_c{code}"] for code in ran), lowest=True)
    figures["uncredited_codes"] = len(uncredited)
    figures["false_hits"] = edges + len(uncredited)
    return figures


def twopulse(text, folder=None):
    names = ["volts_per_e", "vdd_v"]
    per_code = (
        "sh_before1_v",
        "sh_before2_v",
        "hit_before2_v",
        "hit_after2_v",
        "vfb_max_v",
        "vfb_min_v",
        "vunit_pp_mv",
    )
    names += [f"{name}_c{code}" for code in CODES for name in per_code]
    values = read_values(text, names)
    figures = {}
    for code in CODES:
        figures[f"hit2_c{code}"] = hit(
            values[f"hit_before2_v_c{code}"], values[f"hit_after2_v_c{code}"], values["vdd_v"]
        )
        figures[f"shift_e_c{code}"] = baseline_shift_e(
            values[f"sh_before1_v_c{code}"], values[f"sh_before2_v_c{code}"], values["volts_per_e"]
        )
        figures[f"vfb_pp_mv_c{code}"] = 1e3 * (values[f"vfb_max_v_c{code}"] - values[f"vfb_min_v_c{code}"])
    figures["hit2"] = worst((figures[f"hit2_c{code}"] for code in CODES), lowest=True)
    figures["shift_e"] = worst((figures[f"shift_e_c{code}"] for code in CODES), lowest=False)
    figures["vfb_pp_mv"] = worst((figures[f"vfb_pp_mv_c{code}"] for code in CODES), lowest=False)
    figures["vunit_pp_mv"] = worst((values[f"vunit_pp_mv_c{code}"] for code in CODES), lowest=False)
    return figures


def csa_op(text, folder=None):
    # ngspice's transient fallback stops after 10 us unless told otherwise, which leaves the wake
    # logic in its hold and the replica's loop unsettled. The deck lengthens it to well past the
    # wake-up; a fallback of the default length, or one the log does not state, is refused.
    if "Transient op started" in text:
        try:
            optran = read_values(text, ["optran_stop_s"])["optran_stop_s"]
        except FigureError:
            optran = 0.0
        if optran < LEAST_OPTRAN_S:
            raise FigureError("the operating point converged only by ngspice's transient fallback, so the CSA is not at rest")
    names = [
        "rest_drop_mv",
        "temp_c",
        "out_v",
        "charge_c",
        "step_time_s",
        "out_before_v",
        "early_time_s",
        "out_early_v",
        "late_time_s",
        "out_late_v",
        "late_drop_mv",
    ]
    values = read_values(text, names)
    drift = values["out_before_v"] - values["out_v"]
    if abs(drift) > LARGEST_START_DRIFT_V:
        raise FigureError(
            f"the output moved {drift * 1e6:.0f} uV from its operating point before the step, so the transient did not start at rest"
        )
    drop_ut = thermal_voltages(values["late_drop_mv"] * 1e-3, values["temp_c"])
    if drop_ut < LEAST_RETURN_DROP_UT:
        raise FigureError(f"Mf's drop falls to {drop_ut:.2f} U_T in the return window, too near rest to count as saturated")
    margin = reset_margin(values["rest_drop_mv"] * 1e-3, values["temp_c"])
    slope, height = return_line(
        values["step_time_s"],
        values["out_before_v"],
        values["early_time_s"],
        values["out_early_v"],
        values["late_time_s"],
        values["out_late_v"],
    )
    forward = forward_current(values["charge_c"], height, slope, margin)
    return {
        "mf_margin": margin,
        "mf_forward_pa": forward * 1e12,
        "input_pa": forward / margin * 1e12,
        "cf_ff": values["charge_c"] / height * 1e15,
        "step_mv": height * 1e3,
        "return_mv_us": slope * 1e-3,
        "late_drop_ut": drop_ut,
    }


BENCHES = {
    "fe55": fe55,
    "wake": wake,
    "gain": gain,
    "noise": noise,
    "linearity": linearity,
    "walk": walk,
    "power": power,
    "ripple": ripple,
    "twopulse": twopulse,
    "csa_op": csa_op,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m kosa_pulse.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"
    if not log.is_file():
        print(f"no bench log at {log}", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[argv[0]](log.read_text(errors="replace"), folder)
    except FigureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
