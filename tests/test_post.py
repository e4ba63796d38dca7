"""Tests of the per-bench figures that take the worst of codes 0, 16 and 31."""

import numpy as np
import pytest

from kosa_pulse import post
from kosa_pulse.figures import FigureError, baseline_shift_e, worst


def code_log(head, **columns):
    """A bench log: the head lines, then NAME_cCODE = VALUE for each column's value at each code."""
    lines = list(head)
    for index, code in enumerate(post.CODES):
        lines += [f"{name}_c{code} = {values[index]}" for name, values in columns.items()]
    return "\n".join(lines) + "\n"


def twopulse_log(shift_v, vfb_pp_v, hit_after_v):
    """A two-pulse log with per-code shifts, vfb excursions and HIT levels after the second pulse."""
    return code_log(
        ["volts_per_e = 8e-05", "vdd_v = 1.2"],
        sh_before1_v=[0.43] * 3,
        sh_before2_v=[0.43 + shift for shift in shift_v],
        hit_before2_v=[1e-7] * 3,
        hit_after2_v=hit_after_v,
        vfb_max_v=[0.25 + swing for swing in vfb_pp_v],
        vfb_min_v=[0.25] * 3,
        vunit_pp_mv=[code / 10 for code in post.CODES],
    )


def test_worst_picks_either_end_in_both_orders():
    assert worst([3, 1, 2], lowest=True) == 1
    assert worst([1, 3, 2], lowest=False) == 3
    assert worst([2, 3, 1], lowest=True) == 1
    with pytest.raises(FigureError):
        worst([], lowest=True)


def test_baseline_shift_known_answer_and_sign():
    assert baseline_shift_e(0.430, 0.438, 8e-5) == pytest.approx(100.0)
    assert baseline_shift_e(0.438, 0.430, 8e-5) == pytest.approx(100.0)
    with pytest.raises(FigureError):
        baseline_shift_e(0.43, 0.44, -8e-5)


def test_twopulse_takes_the_worst_code_in_both_orders():
    figures = post.twopulse(twopulse_log([8e-3, 12e-3, 4e-3], [0.2e-3, 0.5e-3, 0.1e-3], [1.2, 1.2, 1.2]))
    print(f"twopulse figures: {figures}")
    assert figures["shift_e"] == pytest.approx(150.0)
    assert figures["vfb_pp_mv"] == pytest.approx(0.5)
    assert figures["hit2"] == 1
    assert figures["vunit_pp_mv"] == pytest.approx(3.1)
    figures = post.twopulse(twopulse_log([12e-3, 4e-3, 8e-3], [0.5e-3, 0.1e-3, 0.2e-3], [1.2, 0.0, 1.2]))
    assert figures["shift_e"] == pytest.approx(150.0)
    assert figures["vfb_pp_mv"] == pytest.approx(0.5)
    assert figures["hit2"] == 0
    assert figures["hit2_c16"] == 0


def test_twopulse_shift_is_a_magnitude():
    figures = post.twopulse(twopulse_log([-12e-3, 4e-3, 8e-3], [0.1e-3] * 3, [1.2] * 3))
    assert figures["shift_e"] == pytest.approx(150.0)


def test_twopulse_missing_code_fails():
    text = twopulse_log([8e-3] * 3, [0.1e-3] * 3, [1.2] * 3)
    text = "\n".join(line for line in text.splitlines() if not line.endswith("_c31 = 1.2"))
    with pytest.raises(FigureError, match="missing"):
        post.twopulse(text)


def wake_log(after_v, drift_mv):
    return code_log([], vdd_v=[1.2] * 3, hit_before_v=[1e-7] * 3, hit_after_v=after_v, sh_drift_mv=drift_mv)


def test_wake_takes_the_lowest_hit_and_the_largest_drift():
    figures = post.wake(wake_log([1.2, 1.2, 1.2], [0.3, -2.0, 1.0]))
    assert figures["hit"] == 1
    assert figures["sh_drift_mv"] == pytest.approx(-2.0)
    figures = post.wake(wake_log([0.0, 1.2, 1.2], [2.0, -1.0, 0.3]))
    assert figures["hit"] == 0
    assert figures["sh_drift_mv"] == pytest.approx(2.0)


def write_dout(folder, code, edges_in_window):
    times = np.arange(0, 33e-6, 10e-9)
    dout = np.zeros_like(times)
    for k in range(edges_in_window):
        start = 6e-6 + k * 2e-6
        dout[(times >= start) & (times < start + 0.5e-6)] = 1.2
    np.savetxt(folder / f"ripple_dout_c{code}", np.column_stack([times, dout]))


def ripple_log(control_after_v, trip_found=(1, 1, 1)):
    text = code_log(
        ["window_start_s = 5e-06", "window_stop_s = 25e-06"],
        trip_found=trip_found,
        vdd_v=[1.2] * 3,
        control_before_v=[1e-7] * 3,
        control_after_v=control_after_v,
    )
    # drop the transient's lines of a code without a trip point, as the deck never runs it
    skipped = [f"_c{code} =" for code, found in zip(post.CODES, trip_found) if not found]
    return "".join(
        line for line in text.splitlines(keepends=True)
        if line.startswith("trip_found") or not any(tag in line for tag in skipped)
    )


def test_ripple_adds_false_hits_over_codes(tmp_path):
    for code, edges in zip(post.CODES, (0, 2, 1)):
        write_dout(tmp_path, code, edges)
    figures = post.ripple(ripple_log([1.2, 1.2, 1.2]), tmp_path)
    assert figures["false_hits"] == 3
    assert figures["false_hits_c16"] == 2


def test_ripple_counts_a_missed_control_pulse(tmp_path):
    for code in post.CODES:
        write_dout(tmp_path, code, 0)
    figures = post.ripple(ripple_log([1.2, 0.0, 1.2]), tmp_path)
    assert figures["control_hit"] == 0
    assert figures["false_hits"] == 1


def test_ripple_dead_discriminator_fails_every_code(tmp_path):
    for code in post.CODES:
        write_dout(tmp_path, code, 0)
    figures = post.ripple(ripple_log([0.0, 0.0, 0.0], trip_found=(0, 0, 0)), tmp_path)
    assert figures["false_hits"] == 3
    assert "control_hit" not in figures


def test_ripple_counts_a_code_without_trip_point(tmp_path):
    for code in post.CODES:
        write_dout(tmp_path, code, 0)
    figures = post.ripple(ripple_log([1.2, 1.2, 1.2], trip_found=(1, 0, 1)), tmp_path)
    assert figures["false_hits"] == 1


def test_ripple_missing_waveform_fails(tmp_path):
    write_dout(tmp_path, 0, 0)
    with pytest.raises(FigureError, match="no waveform"):
        post.ripple(ripple_log([1.2, 1.2, 1.2]), tmp_path)
