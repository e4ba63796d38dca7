"""Tests of the bench figures."""

import math

import numpy as np
import pytest

from kosa_pulse.figures import (
    FigureError,
    enc_e,
    hit,
    inl_pct,
    noise_summary,
    noise_terms,
    phase_margin,
    power_uw,
    read_table,
    read_values,
    rising_edges,
    sensitivity_mv_fc,
    tian_loop_gain,
    walk_ns,
)


def test_read_values_known_log():
    log = "Circuit: x\nhit_before_v = 1.0e-03\nnoise note\nhit_after_v = 1.19\n"
    assert read_values(log, ["hit_before_v", "hit_after_v"]) == {"hit_before_v": 1e-3, "hit_after_v": 1.19}


def test_read_values_garbled_fails():
    with pytest.raises(FigureError, match="not a number"):
        read_values("hit_after_v = 1.1.9\n", ["hit_after_v"])


def test_read_values_missing_fails():
    with pytest.raises(FigureError, match="missing"):
        read_values("hit_before_v = 0\n", ["hit_before_v", "hit_after_v"])


def test_read_values_conflict_fails():
    with pytest.raises(FigureError, match="twice"):
        read_values("a = 1\na = 2\n", ["a"])


def test_hit_needs_low_before_and_high_after():
    assert hit(0.01, 1.19, 1.2) == 1
    assert hit(1.19, 0.01, 1.2) == 0
    assert hit(0.13, 1.19, 1.2) == 0
    assert hit(0.01, 0.60, 1.2) == 0
    assert hit(0.01, 1.07, 1.2) == 0


def test_sensitivity_known_answer():
    peak = 500e-3 * 1640 * 1.602176634e-4
    assert sensitivity_mv_fc(peak, 1640) == pytest.approx(500.0, rel=1e-9)
    assert sensitivity_mv_fc(peak, 3280) == pytest.approx(250.0, rel=1e-9)


def test_enc_known_answer():
    assert enc_e(2e-3, 0.128, 1600) == pytest.approx(25.0, rel=1e-9)
    with pytest.raises(FigureError):
        enc_e(2e-3, -0.128, 1600)


def test_inl_known_answer_in_both_orders():
    assert inl_pct([1, 2, 3], [1, 3, 3]) == pytest.approx(200 / 9, rel=1e-9)
    assert inl_pct([3, 2, 1], [3, 3, 1]) == pytest.approx(200 / 9, rel=1e-9)


def test_inl_of_a_line_is_zero():
    charges = np.array([330, 1000, 1640, 2500, 3300])
    assert inl_pct(charges, 8e-5 * charges + 0.01) == pytest.approx(0.0, abs=1e-9)


def test_inl_rejects_short_or_ragged_input():
    with pytest.raises(FigureError):
        inl_pct([1, 2], [1, 2])
    with pytest.raises(FigureError):
        inl_pct([1, 2, 3], [1, 2])


def test_rising_edges_counts_only_rising_in_window():
    times = np.arange(0, 10.0, 0.01)
    square = ((times % 2.0) >= 1.0).astype(float)
    assert rising_edges(times, square, 0.5, 0.0, 9.5) == 5
    assert rising_edges(times, 1 - square, 0.5, 0.0, 9.5) == 4
    assert rising_edges(times, square, 0.5, 2.5, 5.5) == 2


def test_rising_edges_rejects_uncovered_window():
    with pytest.raises(FigureError):
        rising_edges([0, 1], [0, 1], 0.5, 5, 6)


def test_walk_sign():
    assert walk_ns(1.2e-6, 0.9e-6) == pytest.approx(300.0)
    assert walk_ns(0.9e-6, 1.2e-6) == pytest.approx(-300.0)


def test_power_known_answer():
    assert power_uw(1.2, 52e-6) == pytest.approx(62.4)
    assert power_uw(1.08, 52e-6) == pytest.approx(56.16)
    with pytest.raises(FigureError):
        power_uw(1.2, -52e-6)


SUMMARY = """onoise_total = 5.0e-04
onoise_total_n.xdut.xcsa.xm1.nsg13_lv_nmos = 4.0e-04
onoise_total_n.xdut.xcsa.xm1.nsg13_lv_nmos_flicker = 0.0
onoise_total_n.xdut.xcsa.xm1.nsg13_lv_nmos_flicker = 3.0e-04
onoise_total_n.xdut.xcsa.xm1.nsg13_lv_nmos_idid = 2.0e-04
onoise_total_n.xdut.xcsa.xm1.nsg13_lv_nmos_igig = 1.0e-04
onoise_total_n.xdut.xshaper.xr1.nr1 = 3.0e-04
onoise_total_n.xdut.xshaper.xr1.nr1_body thermal noise = 3.0e-04
onoise_total_n.xdut.xshaper.xr2.nr1 = 4.0e-04
onoise_total_n.xdut.xshaper.xr2.nr1_body thermal noise = 4.0e-04
onoise_total_rleak = 1.0e-04
onoise_total_rleak_thermal = 1.0e-04
"""
RULES = [
    (".xcsa.xm1.", "input_white", {"flicker": "input_1overf", "igig": "input_gate"}),
    (".xshaper.", "shaper", None),
]


def test_noise_terms_known_answer():
    terms = noise_terms(noise_summary(SUMMARY), RULES)
    assert terms["input_1overf"] == pytest.approx(3e-4)
    assert terms["input_white"] == pytest.approx(2e-4)
    assert terms["input_gate"] == pytest.approx(1e-4)
    assert terms["shaper"] == pytest.approx(5e-4)
    assert terms["other"] == pytest.approx(1e-4)


def test_noise_terms_first_rule_wins():
    rules = [(".xshaper.xr2.", "second_resistor", None)] + RULES
    terms = noise_terms(noise_summary(SUMMARY), rules)
    assert terms["second_resistor"] == pytest.approx(4e-4)
    assert terms["shaper"] == pytest.approx(3e-4)


def test_noise_summary_garbled_fails():
    with pytest.raises(FigureError, match="not a number"):
        noise_summary(SUMMARY.replace("= 2.0e-04", "= 2.0e-0x"))


def test_noise_summary_empty_fails():
    with pytest.raises(FigureError, match="no device noise"):
        noise_summary("onoise_total = 1e-3\n")



def _two_pole(freq, gain, pole1_hz, pole2_hz):
    s = 2j * np.pi * np.asarray(freq)
    return gain / ((1 + s / (2 * np.pi * pole1_hz)) * (1 + s / (2 * np.pi * pole2_hz)))


def _probe_runs(freq, forward, z_drive, y_feedback):
    """Probe voltages and currents of a loop whose driving node has impedance z_drive.

    The amplifier turns the feedback node's voltage into minus forward times the
    driving node's open voltage, and y_feedback loads the feedback node.
    """
    z = np.asarray(z_drive, dtype=complex) * np.ones(len(freq))
    y = np.asarray(y_feedback, dtype=complex) * np.ones(len(freq))
    h = np.asarray(forward, dtype=complex)
    # voltage run: v_f = v_x + 1, v_x = -h v_f - z y v_f
    a = -(h + z * y) / (1 + h + z * y)
    b = y * (a + 1)
    # current run: v_f = v_x, v_x = -h v_x - z y v_x + z
    c = z / (1 + h + z * y)
    d = y * c
    return a, b, c, d


def test_tian_recovers_a_loaded_loop():
    freq = np.logspace(0, 8, 401)
    forward = _two_pole(freq, 2000, 1e3, 1e5)
    z_drive = 1e4
    y_feedback = 1 / 1e4
    loop = tian_loop_gain(*_probe_runs(freq, forward, z_drive, y_feedback))
    # the load halves the gain that reaches the feedback node
    expected = forward / (1 + z_drive * y_feedback)
    assert np.allclose(loop, expected, rtol=1e-9)


def test_tian_rejects_ragged_vectors():
    with pytest.raises(FigureError):
        tian_loop_gain([1, 2], [1, 2], [1, 2], [1])


def test_phase_margin_known_two_pole_loop():
    freq = np.logspace(0, 8, 801)
    loop = _two_pole(freq, 1000, 1e3, 1e5)
    figures = phase_margin(freq, loop)
    # unity near 308 kHz, where the second pole leaves 18.15 degrees
    assert figures["pm_deg"] == pytest.approx(18.15, abs=0.05)
    assert figures["fc_hz"] == pytest.approx(3.084e5, rel=0.01)
    assert figures["dc_loop_db"] == pytest.approx(60.0, abs=0.01)


def test_phase_margin_one_pole_loop_is_ninety_degrees():
    freq = np.logspace(0, 8, 801)
    loop = _two_pole(freq, 100, 1e3, 1e12)
    # unity at 100 kHz, where the pole has turned the phase by atan(100)
    assert phase_margin(freq, loop)["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(100)), abs=0.02)


def test_phase_margin_rejects_positive_feedback():
    freq = np.logspace(0, 8, 201)
    with pytest.raises(FigureError, match="not negative feedback"):
        phase_margin(freq, -_two_pole(freq, 1000, 1e3, 1e5))


def test_phase_margin_rejects_missing_crossing_and_low_gain():
    freq = np.logspace(0, 3, 101)
    with pytest.raises(FigureError, match="no unity crossing"):
        phase_margin(freq, _two_pole(freq, 1000, 1e3, 1e5))
    freq = np.logspace(0, 8, 101)
    with pytest.raises(FigureError, match="below unity"):
        phase_margin(freq, _two_pole(freq, 0.5, 1e3, 1e5))


def _table_loop(gain_db, phase_deg):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))


def test_phase_margin_takes_the_worst_crossing_in_both_orders():
    freq = [1, 10, 100, 1000, 10000]
    gain_db = [20, -6, 6, -20, -40]
    # three crossings, at 10**0.769, 10**1.5 and 10**2.231 Hz
    last_worst = phase_margin(freq, _table_loop(gain_db, [0, -60, -60, -175, -175]))
    assert last_worst["pm_deg"] == pytest.approx(180 - 60 - 115 * 6 / 26, abs=1e-6)
    assert last_worst["fc_hz"] == pytest.approx(10 ** (2 + 6 / 26), rel=1e-6)
    first_worst = phase_margin(freq, _table_loop(gain_db, [0, -175, -60, -60, -60]))
    assert first_worst["pm_deg"] == pytest.approx(180 - 175 * 20 / 26, abs=1e-6)
    assert first_worst["fc_hz"] == pytest.approx(10 ** (20 / 26), rel=1e-6)


def test_read_table_known_and_garbled():
    text = "frequency a a b b\n1 1 0 2 0\n10 0.5 -0.5 1 1\n100 0 1 0 0\n"
    freq, (a, b) = read_table(text, ("a", "b"))
    assert list(freq) == [1, 10, 100]
    assert a[1] == pytest.approx(0.5 - 0.5j)
    with pytest.raises(FigureError, match="header"):
        read_table(text.replace("frequency", "time"), ("a", "b"))
    with pytest.raises(FigureError, match="not a number"):
        read_table(text.replace("0.5 -0.5", "0.5 x"), ("a", "b"))
