#!/usr/bin/env python3
"""Trim search of one mismatch sample."""

import os
import subprocess
import sys
from pathlib import Path

from kosa_pulse.figures import FigureError, read_values
from kosa_pulse.trim import CENTRE_CODE, CODES, TrimInputError, pick_code, threshold_e

ROOT = Path(__file__).resolve().parent.parent
TARGET_E = 600.0
SENS_CHARGE_E = 1640

# Global threshold, common to every sample: the typical baseline less 600 e at the typical
# sensitivity. It only moves the mean; the dispersion rows judge the spread about it.
VTH_SET = 0.3797

COARSE_SPAN = 0.04
COARSE_STEP = 2.5e-3
FINE_BELOW = (6e-3, 7.3e-3, 8.9e-3)
FINE_ABOVE = 3e-3
FINE_STEP = 2e-4


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trim: {name} is not set")
    return value


def trim_sources(code, vdd):
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"alter vtrim{bit} dc = {level:g}")
    return lines


def subckt_body(text, name):
    """Device lines of one subcircuit, comments and blank lines left out."""
    body = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(" ".join(words))
    raise FigureError(f"no subcircuit {name} in the netlist")


def core_is_schematic(netlist):
    """True when the simulated core is the xschem netlist, not the drawn core's extraction."""
    schematic = ROOT / "build" / "netlist" / "core.spice"
    if not schematic.is_file():
        raise FigureError(f"no schematic netlist at {schematic}")
    simulated = subckt_body(Path(netlist).read_text(errors="replace"), "core")
    return simulated == subckt_body(schematic.read_text(errors="replace"), "core")


def deck(header, netlist, vdd):
    half = vdd / 2
    lines = [
        "kosa-pulse trim search, one mismatch sample",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'kosa_channel.spice'}",
        f".include {ROOT / 'benches' / 'channel_bench.spice'}",
        f".param q_e={SENS_CHARGE_E} t_clr=4u t_clr2=100u t_pulse=8u vth_dc=0.15 inj_dc=0.11 inj_step=0",
        f".param trim_code={CENTRE_CODE} pd_level=0 t_pd=1u",
        ".option method=gear reltol=1e-4",
        f"vvdd vdd 0 {vdd:g}",
        ".control",
        "* sensitivity of this sample",
        "save v(xdut.sh) v(xdut.dout)",
        "tran 5n 14u",
        "meas tran base find v(xdut.sh) at=7.9u",
        "meas tran low min v(xdut.sh) from=8u to=14u",
        "let sens_amp_v = base - low",
        'echo "sh_base_v = $&base"',
        "set base_set = $&base",
        'echo "sens_amp_v = $&sens_amp_v"',
        "",
        "* trip point of VTH for every code, coarse then fine, always sweeping upward",
    ]
    for code in range(CODES):
        lines += trim_sources(code, vdd)
        lines += [
            f"let coarse_start = $base_set - {COARSE_SPAN:g}",
            f"let coarse_stop = $base_set + {COARSE_SPAN:g}",
            f"dc vvth $&coarse_start $&coarse_stop {COARSE_STEP:g}",
            f"meas dc coarse_{code:02d} when v(xdut.dout)={half:g} rise=1",
            f"set coarse_set = $&coarse_{code:02d}",
        ]
        # Retry a fine sweep whose operating point fails from a lower start. A failed
        # sweep leaves its measure at zero, which the parser rejects as a trip point.
        block = []
        for attempt, below in reversed(list(enumerate(FINE_BELOW))):
            name = f"trip_{code:02d}" if attempt == 0 else f"retry{attempt}_{code:02d}"
            sweep = [
                f"let fine_start = $coarse_set - {below:g}",
                f"let fine_stop = $coarse_set + {FINE_ABOVE:g}",
                f"dc vvth $&fine_start $&fine_stop {FINE_STEP:g}",
                f"meas dc {name} when v(xdut.dout)={half:g} rise=1",
            ]
            if block:
                sweep += [f"if {name} eq 0"] + ["  " + line for line in block] + ["end"]
            block = sweep
        lines += block
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trip_point(text, values, code):
    """The first fine sweep's trip point, or its retry's when that sweep failed."""
    trip = values[f"trip_{code:02d}"]
    for attempt in range(1, len(FINE_BELOW)):
        if trip != 0:
            break
        trip = read_values(text, [f"retry{attempt}_{code:02d}"])[f"retry{attempt}_{code:02d}"]
        print(f"trim: code {code} needed retry {attempt}", flush=True)
    if trip == 0:
        raise FigureError(f"no trip point for code {code}")
    return trip


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))

    # Refuse a schematic core, because the trimmed dispersion is taken on the extracted core.
    try:
        schematic = core_is_schematic(netlist)
    except FigureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    if schematic:
        print("trim: the channel netlist holds the core's schematic, not its extracted layout", file=sys.stderr)
        return 1

    deck_path = folder / "trim.sp"
    log_path = folder / "trim.log"
    deck_path.write_text(deck(header, netlist, vdd))
    print(f"trim: simulating {deck_path}", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    retried = "retry1_" in text
    if result.returncode != 0 or ("Error" in text and not retried):
        print(f"trim: ngspice failed (exit {result.returncode}), see {log_path}", file=sys.stderr)
        return 1

    names = ["sh_base_v", "sens_amp_v"] + [f"trip_{code:02d}" for code in range(CODES)]
    try:
        values = read_values(text, names)
        volts_per_electron = values["sens_amp_v"] / SENS_CHARGE_E
        thresholds = [
            threshold_e(trip_point(text, values, code), VTH_SET, volts_per_electron) for code in range(CODES)
        ]
        code = pick_code(thresholds, TARGET_E)
    except (FigureError, TrimInputError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"sens_mv_fc = {volts_per_electron / 1.602176634e-19 * 1e-12:.6g}")
    print(f"lsb_e = {(thresholds[-1] - thresholds[0]) / (CODES - 1):.6g}")
    print(f"code = {code}")
    print(f"thr_untrimmed_e = {thresholds[CENTRE_CODE]:.6g}")
    print(f"thr_trimmed_e = {thresholds[code]:.6g}")
    print(f"core_schematic = {int(schematic)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
