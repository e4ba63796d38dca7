"""Loop gain and stability margins from a Tian probe."""

import os
import sys
from pathlib import Path

import numpy as np

PROBE_FILE = "loop_probe.txt"
PROBE_COLUMNS = ("out_v", "probe_i", "out_v_iinj", "probe_i_iinj")


class LoopGainError(ValueError):
    """Probe data that is missing or garbled, or a loop gain with no margin to read."""


def tian_loop_gain(out_v, probe_i, out_v_iinj, probe_i_iinj):
    """Loop gain T from the two AC runs of a Tian probe.

    The probe is a 0 V source from the feedback node (+) to the driving node (-)
    and a current source into the driving node. The first run drives the
    voltage source, the second the current source. out_v is the driving node's
    voltage and probe_i the current from the driving node into the feedback
    side, in each run. A negative feedback loop has T near +|T| at low frequency.
    """
    a, b, c, d = (np.asarray(x, dtype=complex) for x in (out_v, probe_i, out_v_iinj, probe_i_iinj))
    if not a.shape == b.shape == c.shape == d.shape:
        raise LoopGainError("probe vectors differ in length")
    x = 2 * (a * d - b * c) - a + d
    return x / (1 - x)


def _crossing(freq, values, level, index):
    """Frequency where values pass level between points index and index + 1, linear in log f."""
    f0, f1 = np.log10(freq[index]), np.log10(freq[index + 1])
    v0, v1 = values[index], values[index + 1]
    return 10 ** (f0 + (level - v0) * (f1 - f0) / (v1 - v0))


def _at(freq, values, f):
    return float(np.interp(np.log10(f), np.log10(freq), values))


def margins(freq, loop):
    """Phase margin at every unity crossing (the worst is returned) and the gain margin.

    Returns pm_deg, fc_hz (the crossing with the worst margin), dc_loop_db (at the
    lowest frequency) and, where the phase reaches -180 degrees above the last
    crossing, gm_db and f180_hz.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or freq.size < 3:
        raise LoopGainError("need three or more frequencies, each with one loop gain")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise LoopGainError("loop gain or frequency is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopGainError("frequencies must be positive and rising")
    if np.any(loop == 0):
        raise LoopGainError("loop gain is exactly zero at some frequency")

    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise LoopGainError(
            f"phase at {freq[0]:.3g} Hz is {phase[0]:.1f} deg, so the loop is not negative feedback there"
        )
    if gain_db[0] <= 0:
        raise LoopGainError(f"loop gain at {freq[0]:.3g} Hz is {gain_db[0]:.1f} dB, not above one")
    if gain_db[-1] >= 0:
        raise LoopGainError(f"loop gain at {freq[-1]:.3g} Hz is {gain_db[-1]:.1f} dB, no unity crossing in the sweep")

    crossings = [i for i in range(freq.size - 1) if (gain_db[i] >= 0) != (gain_db[i + 1] >= 0)]
    pms = []
    for i in crossings:
        f = _crossing(freq, gain_db, 0.0, i)
        pms.append((180 + _at(freq, phase, f), f))
    pm_deg, fc_hz = min(pms)

    # a phase past -180 that turns back before the crossing is conditional stability
    beyond = np.nonzero((phase <= -180) & (gain_db > 0))[0]
    if beyond.size and pm_deg > 0:
        raise LoopGainError(
            f"phase reaches {phase[beyond[0]]:.1f} deg at {freq[beyond[0]]:.3g} Hz with "
            f"{gain_db[beyond[0]]:.1f} dB of loop gain"
        )

    figures = {"pm_deg": pm_deg, "fc_hz": fc_hz, "dc_loop_db": float(gain_db[0])}
    last = crossings[-1]
    turn = [i for i in range(last, freq.size - 1) if phase[i] > -180 >= phase[i + 1]]
    if turn:
        f180 = _crossing(freq, phase, -180.0, turn[0])
        figures["gm_db"] = -_at(freq, gain_db, f180)
        figures["f180_hz"] = f180
    return figures


def read_probe(text):
    """Frequency and the four probe vectors from an ngspice wrdata table with a header."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise LoopGainError("probe table is empty")
    header = lines[0]
    expected = ["frequency"] + [name for name in PROBE_COLUMNS for _ in range(2)]
    if header != expected:
        raise LoopGainError(f"probe table header is {' '.join(header)}, expected {' '.join(expected)}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise LoopGainError(f"probe table holds a word that is not a number: {error}") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(expected):
        raise LoopGainError("probe table needs three or more rows of nine columns")
    vectors = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(PROBE_COLUMNS))]
    return data[:, 0], vectors


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m kosa_pulse.loopgain (reads $SIGNOFF_DIR/loop_probe.txt)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / PROBE_FILE
    print(f"loopgain: reading {path}", file=sys.stderr)
    try:
        if not path.is_file():
            raise LoopGainError(f"no probe table at {path}")
        freq, vectors = read_probe(path.read_text(errors="replace"))
        figures = margins(freq, tian_loop_gain(*vectors))
    except LoopGainError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    figures["fc_mhz"] = figures.pop("fc_hz") / 1e6
    if "f180_hz" in figures:
        figures["f180_mhz"] = figures.pop("f180_hz") / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
