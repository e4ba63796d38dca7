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
    power_uw,
    read_values,
    rising_edges,
    sensitivity_mv_fc,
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
