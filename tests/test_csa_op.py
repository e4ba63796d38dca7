"""Tests of the reset current figures from the CSA's ports."""

import math

import pytest

from kosa_pulse import post
from kosa_pulse.figures import FigureError, forward_current, reset_margin, return_line, thermal_voltage


def test_thermal_voltage_known_answer():
    assert thermal_voltage(26.85) == pytest.approx(25.852e-3, rel=1e-4)
    assert thermal_voltage(70) == pytest.approx(29.570e-3, rel=1e-4)
    with pytest.raises(FigureError):
        thermal_voltage(-300)


def test_margin_known_answer():
    drop = thermal_voltage(27) * math.log(2)
    assert reset_margin(drop, 27) == pytest.approx(2.0, rel=1e-9)
    assert reset_margin(thermal_voltage(0) * math.log(4 / 3), 0) == pytest.approx(4.0, rel=1e-9)


def test_margin_needs_a_forward_drop():
    with pytest.raises(FigureError, match="drop"):
        reset_margin(-7e-3, 27)
    with pytest.raises(FigureError, match="drop"):
        reset_margin(0.0, 27)


def test_return_line_known_answer():
    slope, height = return_line(1e-6, 0.300, 3e-6, 0.4254, 11e-6, 0.4150)
    assert slope == pytest.approx(1300.0, rel=1e-9)
    assert height == pytest.approx(0.128, rel=1e-9)


def test_return_line_rejects_a_rising_output_and_swapped_times():
    with pytest.raises(FigureError, match="fall back"):
        return_line(1e-6, 0.300, 3e-6, 0.4150, 11e-6, 0.4254)
    with pytest.raises(FigureError, match="after the step"):
        return_line(1e-6, 0.300, 11e-6, 0.4150, 3e-6, 0.4254)


def test_forward_current_known_answer():
    # Cf = 0.64 fC / 128 mV = 5 fF, and I_F - I_in = 6.5 pA is three quarters of I_F at a margin of 4
    assert forward_current(6.4e-16, 0.128, 1300.0, 4.0) == pytest.approx(8.6667e-12, rel=1e-4)
    assert forward_current(6.4e-16, 0.256, 1300.0, 4.0) == pytest.approx(4.3333e-12, rel=1e-4)
    with pytest.raises(FigureError, match="margin"):
        forward_current(6.4e-16, 0.128, 1300.0, 1.0)


def csa_op_log(**changes):
    values = {
        "rest_drop_mv": 1e3 * thermal_voltage(27) * math.log(4 / 3),
        "temp_c": 27,
        "out_v": 0.300,
        "charge_c": 6.4e-16,
        "step_time_s": 1e-6,
        "out_before_v": 0.300,
        "early_time_s": 3e-6,
        "out_early_v": 0.4254,
        "late_time_s": 11e-6,
        "out_late_v": 0.4150,
        "late_drop_mv": 115.0,
    }
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def test_csa_op_known_answer():
    figures = post.csa_op(csa_op_log())
    print(f"csa_op figures: {figures}")
    assert figures["mf_margin"] == pytest.approx(4.0, rel=1e-6)
    assert figures["mf_forward_pa"] == pytest.approx(8.6667, rel=1e-4)
    assert figures["input_pa"] == pytest.approx(2.1667, rel=1e-4)
    assert figures["cf_ff"] == pytest.approx(5.0, rel=1e-6)


def test_csa_op_missing_or_garbled_value_fails():
    with pytest.raises(FigureError, match="missing"):
        post.csa_op(csa_op_log(out_late_v=None))
    with pytest.raises(FigureError, match="not a number"):
        post.csa_op(csa_op_log(rest_drop_mv="6.9.7"))


def test_csa_op_return_too_near_rest_fails():
    with pytest.raises(FigureError, match="U_T"):
        post.csa_op(csa_op_log(late_drop_mv=60.0))


def test_csa_op_after_a_transient_operating_point_fails():
    text = "Note: Transient op started\nNote: Transient op finished successfully\n" + csa_op_log()
    with pytest.raises(FigureError, match="transient fallback"):
        post.csa_op(text)


def test_csa_op_transient_not_at_rest_fails():
    # the output drifted 300 uV before the step, as after ngspice's source stepping at the default gmin
    with pytest.raises(FigureError, match="not start at rest"):
        post.csa_op(csa_op_log(out_v=0.2997))
    figures = post.csa_op(csa_op_log(out_v=0.29999))
    assert figures["mf_forward_pa"] == pytest.approx(8.6667, rel=1e-4)


def test_csa_op_after_a_long_transient_operating_point_counts():
    # a fallback run long past the wake-up, which then starts the transient at rest, is a rest state
    text = "Note: Transient op started\nNote: Transient op finished successfully\noptran_stop_s = 2e-3\n"
    figures = post.csa_op(text + csa_op_log())
    assert figures["mf_forward_pa"] == pytest.approx(8.6667, rel=1e-4)
    with pytest.raises(FigureError, match="transient fallback"):
        post.csa_op(text.replace("2e-3", "1e-5") + csa_op_log())
    with pytest.raises(FigureError, match="not start at rest"):
        post.csa_op(text + csa_op_log(out_v=0.2997))
