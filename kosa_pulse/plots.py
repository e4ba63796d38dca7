"""Datasheet plots from bench runs."""

import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = "signoff/channel.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
PULSE_CHARGES_E = (330, 1640, 3300)
# the linearity bench's t_pulse
PULSE_TIME_S = 8e-6
ENC_LIMIT_E = 100
ENC_STRETCH_E = 60
SOURCE = "schematic channel, core from its extracted layout"


class PlotError(RuntimeError):
    """A bench run or its output that a plot can't use."""


def simulate(root, bench, out, extra=()):
    """Run one bench at the three corners through signoff sim and return its spec folder."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "-j", "2", "--out", str(out), *extra]
    print(f"plots: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=root)
    if result.returncode != 0:
        raise PlotError(f"signoff sim {bench} exited with {result.returncode}")
    return Path(out) / "spec"


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no waveform at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is not a wrdata table: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise PlotError(f"{path} does not hold time and value columns")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.diff(time) >= 0):
        raise PlotError(f"time in {path} is not in order")
    return time, value


def pulse_mv(time, value, pulse_time=PULSE_TIME_S):
    """Pulse at sh in mV against its rest level just before the charge, and time from the charge in us."""
    rest = value[(time > pulse_time - 0.5e-6) & (time < pulse_time - 0.1e-6)]
    if rest.size == 0:
        raise PlotError("the waveform does not cover the rest level before the pulse")
    return 1e6 * (time - pulse_time), 1e3 * (value - rest.mean())


def read_enc(values_csv):
    """ENC in e rms by corner and temperature from the enc rows of a values.csv."""
    values_csv = Path(values_csv)
    if not values_csv.is_file():
        raise PlotError(f"no values at {values_csv}")
    enc = {}
    with values_csv.open(newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "enc":
                continue
            match = re.fullmatch(r"(\w+) temp=(-?[0-9.]+)", row["where"].strip())
            if not match:
                raise PlotError(f"can't read corner and temperature from {row['where']!r}")
            try:
                value = float(row["value"])
            except ValueError:
                raise PlotError(f"ENC is not a number: {row['value']!r}") from None
            enc[(match.group(1), float(match.group(2)))] = value
    if not enc:
        raise PlotError(f"no enc row in {values_csv}")
    return enc


def draw_pulses(spec, path):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(7.5, 2.8), sharey=True, dpi=100)
    for axis, corner in zip(axes, CORNERS):
        for charge in PULSE_CHARGES_E:
            time, value = read_waveform(spec / "linearity" / corner / f"sh_pulse_{charge}.txt")
            time_us, pulse = pulse_mv(time, value)
            keep = (time_us > -1) & (time_us < 6)
            axis.plot(time_us[keep], pulse[keep], label=f"{charge} e", linewidth=1.2)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("time after charge (us)", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("sh against rest (mV)", fontsize=8)
    axes[-1].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Pulse at sh, signoff sim linearity; {SOURCE}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_enc(enc, path):
    figure, axis = plt.subplots(figsize=(4.5, 3.0), dpi=100)
    for corner in CORNERS:
        points = sorted((temp, value) for (name, temp), value in enc.items() if name == corner)
        if not points:
            raise PlotError(f"no ENC at {corner}")
        axis.plot(*zip(*points), marker="o", linewidth=1.2, label=corner)
    axis.axhline(ENC_LIMIT_E, color="black", linewidth=0.8, label="limit")
    axis.axhline(ENC_STRETCH_E, color="black", linewidth=0.8, linestyle="--", label="stretch")
    axis.set_ylim(0, ENC_LIMIT_E * 1.1)
    axis.set_xlabel("temperature (C)", fontsize=8)
    axis.set_ylabel("ENC at 460 fF (e rms)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right", ncol=2)
    axis.set_title(f"ENC, signoff sim noise (.noise)\n{SOURCE}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0]) if argv else Path.cwd()
    out = root / "build" / "plots"
    doc = root / "doc" / "plots"
    doc.mkdir(parents=True, exist_ok=True)
    try:
        print("plots: pulses at sh from the linearity bench", flush=True)
        spec = simulate(root, "linearity", out / "pulse")
        draw_pulses(spec, doc / "pulse_sh.png")
        print(f"plots: wrote {doc / 'pulse_sh.png'}", flush=True)

        print("plots: ENC over temperature from the noise bench", flush=True)
        spec = simulate(root, "noise", out / "enc")
        draw_enc(read_enc(spec / "values.csv"), doc / "enc_temperature.png")
        print(f"plots: wrote {doc / 'enc_temperature.png'}", flush=True)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
