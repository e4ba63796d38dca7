"""Tests of the Tian loop gain and its margins."""

import math

import numpy as np
import pytest

from kosa_pulse import loopgain
from kosa_pulse.loopgain import LoopGainError, margins, read_probe, tian_loop_gain

FREQ = np.logspace(0, 9, 9 * 50 + 1)


def one_pole(a0, pole, freq=FREQ):
    return a0 / (1 + 1j * freq / pole)


def solve_network(s, elements, vccs, values):
    """Node voltages and the probe current of a small network with one VCCS.

    Nodes: 0 amplifier input, 1 driving node, 2 feedback node, 3 and 4 inner
    nodes; -1 is ground. The probe is a source from node 2 (+) to node 1 (-),
    and the current source feeds node 1. values is (probe volts, probe amps),
    or None for the return ratio, where a unit sink replaces the VCCS.
    """
    size = 6
    matrix = np.zeros((size, size), complex)
    rhs = np.zeros(size, complex)
    for a, b, admittance in elements:
        for node in (a, b):
            if node >= 0:
                matrix[node, node] += admittance
        if a >= 0 and b >= 0:
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance
    output, control, transconductance = vccs
    if values is None:
        rhs[output] -= 1
    else:
        matrix[output, control] += transconductance
    matrix[2, 5] += 1
    matrix[1, 5] -= 1
    matrix[5, 2] += 1
    matrix[5, 1] -= 1
    volts, amps = (0, 0) if values is None else values
    rhs[5] = volts
    rhs[1] += amps
    return np.linalg.solve(matrix, rhs)


@pytest.mark.parametrize("seed", range(20))
def test_tian_matches_the_return_ratio(seed):
    rng = np.random.default_rng(seed)
    s = 2j * math.pi * 10 ** rng.uniform(2, 9)

    def cap():
        return s * 10 ** rng.uniform(-16, -12)

    def conductance():
        return 10 ** rng.uniform(-9, -4)

    elements = [
        (0, -1, cap() + conductance()),
        (2, 3, cap() + conductance()),
        (3, 0, cap() + conductance()),
        (3, -1, cap()),
        (1, -1, cap() + conductance()),
        (1, 4, conductance()),
        (4, -1, cap()),
        (2, -1, cap()),
        (0, 2, cap()),
    ]
    transconductance = 10 ** rng.uniform(-5, -3) * rng.choice([1, -1])
    vccs = (1, 0, transconductance)

    return_ratio = -transconductance * solve_network(s, elements, vccs, None)[0]
    voltage_run = solve_network(s, elements, vccs, (1, 0))
    current_run = solve_network(s, elements, vccs, (0, 1))
    loop = tian_loop_gain(voltage_run[1], -voltage_run[5], current_run[1], -current_run[5])
    print(f"seed {seed}: return ratio {return_ratio:.4g}, Tian {complex(loop):.4g}")
    assert abs(loop - return_ratio) < 1e-9 * abs(return_ratio)


def test_one_pole_loop():
    figures = margins(FREQ, one_pole(1000, 1e3))
    print(figures)
    assert figures["fc_hz"] == pytest.approx(1e3 * math.sqrt(1000**2 - 1), rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000**2 - 1))), abs=0.05)
    assert figures["dc_loop_db"] == pytest.approx(60, abs=0.01)
    assert "gm_db" not in figures


def test_two_pole_loop():
    a0, p1, p2 = 1e4, 100.0, 1e6
    loop = a0 / ((1 + 1j * FREQ / p1) * (1 + 1j * FREQ / p2))
    # |T| = 1 is a quadratic in f squared
    qa, qb, qc = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2
    fc = math.sqrt((-qb + math.sqrt(qb**2 - 4 * qa * qc)) / (2 * qa))
    pm = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    figures = margins(FREQ, loop)
    print(figures, "expected", fc, pm)
    assert figures["fc_hz"] == pytest.approx(fc, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert 50 < figures["pm_deg"] < 53


def test_three_pole_loop_gain_margin():
    a0, pole = 4.0, 1e6
    loop = a0 / (1 + 1j * FREQ / pole) ** 3
    x = math.sqrt(a0 ** (2 / 3) - 1)
    figures = margins(FREQ, loop)
    print(figures)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)
    assert figures["gm_db"] == pytest.approx(20 * math.log10(8 / a0), abs=0.02)
    assert figures["f180_hz"] == pytest.approx(pole * math.sqrt(3), rel=1e-3)


def test_swapped_sign_fails():
    with pytest.raises(LoopGainError, match="negative feedback"):
        margins(FREQ, -one_pole(1000, 1e3))


def test_gain_below_one_fails():
    with pytest.raises(LoopGainError, match="not above one"):
        margins(FREQ, one_pole(0.5, 1e3))


def test_no_crossing_in_the_sweep_fails():
    with pytest.raises(LoopGainError, match="no unity crossing"):
        margins(FREQ, one_pole(1e9, 1e3))


def shaped_loop(gain_db, phase_deg):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))


def three_crossings():
    """Gain crossing one at 100 Hz (down), 1 kHz (up) and 10 kHz (down)."""
    freq = np.logspace(0, 6, 601)
    decade = np.log10(freq)
    gain_db = np.interp(decade, [0, 2, 2.5, 3, 4, 6], [40, 0, -10, 0, 0.0, -40])
    gain_db = np.where(decade < 3, gain_db, np.interp(decade, [3, 3.5, 4, 6], [0, 10, 0, -40]))
    return freq, decade, gain_db


@pytest.mark.parametrize(
    "phases, worst_hz",
    [((-100, -120, -150), 1e4), ((-150, -120, -100), 1e2), ((-100, -150, -120), 1e3)],
)
def test_worst_crossing_is_taken(phases, worst_hz):
    freq, decade, gain_db = three_crossings()
    phase = np.select([decade < 1, decade < 2.5, decade < 3.5], (0,) + phases[:2], phases[2])
    figures = margins(freq, shaped_loop(gain_db, phase))
    print(figures)
    assert figures["pm_deg"] == pytest.approx(30, abs=0.01)
    assert figures["fc_hz"] == pytest.approx(worst_hz, rel=0.01)


def test_conditional_stability_fails():
    freq = np.logspace(0, 6, 601)
    decade = np.log10(freq)
    gain_db = np.interp(decade, [0, 6], [60, -60])
    phase = np.interp(decade, [0, 1, 2, 3, 6], [0, -90, -200, -120, -120])
    with pytest.raises(LoopGainError, match="phase reaches"):
        margins(freq, shaped_loop(gain_db, phase))


def test_negative_margin_is_printed_not_hidden():
    freq = np.logspace(0, 6, 601)
    decade = np.log10(freq)
    gain_db = np.interp(decade, [0, 6], [60, -60])
    phase = np.interp(decade, [0, 6], [0, -420])
    figures = margins(freq, shaped_loop(gain_db, phase))
    assert figures["pm_deg"] == pytest.approx(-30, abs=0.1)


def test_garbled_loop_fails():
    loop = one_pole(1000, 1e3)
    loop[10] = np.nan
    with pytest.raises(LoopGainError, match="not finite"):
        margins(FREQ, loop)
    with pytest.raises(LoopGainError, match="rising"):
        margins(FREQ[::-1], one_pole(1000, 1e3))
    with pytest.raises(LoopGainError):
        margins(FREQ[:-1], one_pole(1000, 1e3))


def probe_table(freq, loop):
    """A probe table whose Tian combination is the given loop gain."""
    # with both currents zero and the current-run voltage zero, T/(1 + T) = -out_v
    columns = [-loop / (1 + loop), np.zeros_like(loop), np.zeros_like(loop), np.zeros_like(loop)]
    header = "frequency " + " ".join(f"{name} {name}" for name in loopgain.PROBE_COLUMNS)
    rows = [header]
    for i, f in enumerate(freq):
        rows.append(" ".join([f"{f:.10e}"] + [f"{c[i].real:.10e} {c[i].imag:.10e}" for c in columns]))
    return "\n".join(rows) + "\n"


def test_probe_table_round_trip():
    freq, vectors = read_probe(probe_table(FREQ, one_pole(1000, 1e3)))
    figures = margins(freq, tian_loop_gain(*vectors))
    assert figures["pm_deg"] == pytest.approx(90.06, abs=0.05)


def test_bad_probe_tables_fail():
    good = probe_table(FREQ[:5], one_pole(1000, 1e3, FREQ[:5]))
    with pytest.raises(LoopGainError, match="header"):
        read_probe(good.replace("probe_i_iinj", "probe_i_other", 1))
    with pytest.raises(LoopGainError, match="not a number"):
        read_probe(good.replace("e+00", "e+0x", 1))
    with pytest.raises(LoopGainError, match="empty"):
        read_probe("")
    with pytest.raises(LoopGainError, match="three or more rows"):
        read_probe("\n".join(good.splitlines()[:3]))


def test_main_prints_the_margin(tmp_path, monkeypatch, capsys):
    (tmp_path / loopgain.PROBE_FILE).write_text(probe_table(FREQ, one_pole(1000, 1e3)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main([]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "pm_deg = 90.0" in out
    assert "fc_mhz = 1" in out


def test_main_fails_without_a_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main([]) == 1
