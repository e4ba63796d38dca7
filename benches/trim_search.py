#!/usr/bin/env python3
"""Trim search of one mismatch sample.

The trip point of VTH is found by DC sweeps of the whole channel, one code at a time. Each sweep
starts with an operating point of the whole channel from scratch, which takes most of its time, so
the search simulates the DAC's two ends and its centre, interpolates between them for the code
nearest the target, and then simulates that code and its neighbours, widening the window while
the nearest code lies on its edge. For a monotonic DAC this is the code that the trim procedure
picks from all 32; the search checks that the simulated codes are monotonic.
"""

import os
import re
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

# Codes simulated first: the ends and the centre of the DAC. They give the untrimmed threshold and
# the LSB, and, by interpolation, the code nearest the target and each code's expected trip point.
ANCHORS = (0, CODES - 1, CENTRE_CODE)
# Codes on each side of the predicted one that are simulated too, and how far the window may grow
WINDOW = 2
WIDEN_LIMIT = 3
# A window code's sweep starts this far below its expected trip point and ends this far above it;
# a code whose trip falls outside gets the anchors' coarse and fine sweeps
WINDOW_BELOW = 7e-3
WINDOW_ABOVE = 5e-3

# The mismatch sample is drawn again in each ngspice process from the same seed and netlist, and
# every sweep must end with the shaper output at rest: its levels at the end of each code's sweeps
# must agree to this tolerance. On one draw they read within 20 uV of each other (two processes,
# different codes); another draw moves the rest level by about 2.5 mV rms.
SAME_SAMPLE_V = 0.2e-3

MISSED_SWEEP = re.compile(r"Error: measure\s+(trip|retry\d)_\d\d\s")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trim: {name} is not set")
    return value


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


def preamble(header, netlist, vdd):
    """The deck up to its control section, the same in every process so that the sample is too."""
    return [
        "kosa-pulse trim search, one mismatch sample",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'kosa_channel.spice'}",
        f".include {ROOT / 'benches' / 'channel_bench.spice'}",
        f".param q_e={SENS_CHARGE_E} t_clr=4u t_clr2=100u t_pulse=8u vth_dc=0.15 inj_dc=0.11 inj_step=0",
        f".param trim_code={CENTRE_CODE} pd_level=0 t_pd=1u",
        # gmin steps of 10, ngspice's own, in place of the channel configuration's 2: with the finer
        # steps the first operating point of the search failed every stepping on the extracted
        # front end (note on the gmin step factor)
        ".option method=gear reltol=1e-4 itl2=400 gminfactor=10",
        # Start the bias block's power-down and wake logic at the levels that PD low gives it, and
        # the hit latch cleared, as CLR is high at t = 0: these digital nodes have two stable
        # states in the operating point's iterations.
        ".nodeset v(xdut.xbias.pdb)={vdd} v(xdut.xbias.tcap)={vdd} v(xdut.xbias.hold)=0 v(xdut.xbias.holdb)={vdd}",
        ".nodeset v(xdut.xbias.conb)=0 v(xdut.xbias.con)={vdd} v(xdut.xbias.bste)=0 v(xdut.xbias.bstb)={vdd}",
        ".nodeset v(xdut.xbias.bs)=0 v(xdut.xlatch.rstn)=0 v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd} v(hit)=0",
        f"vvdd vdd 0 {vdd:g}",
    ]


def select(code):
    """Set the trim code and rebuild the circuit.

    Every sweep starts after a reset, so that its operating point is found from scratch: a DC
    analysis otherwise starts from the last solution, and DET, the CSA output and the replica's
    output, which only a few pA hold, can stay where that solution left them, within ngspice's
    tolerances, with the shaper output tens of mV from rest. The sample keeps its mismatch
    across the reset.
    """
    return [f"alterparam trim_code = {code}", "reset"]


def vth_sweep(start, stop, step, name, half):
    """A sweep of VTH and its first rising edge of dout, skipping the sweep's first two points:
    the operating point at a sweep's start may land on the wrong side of the hysteresis before
    the sweep settles. start and stop name vectors set before the sweep's plot."""
    return [
        f"let skip_to = {start} + {2 * step:g}",
        f"set skip_set = $&skip_to",
        f"dc vvth $&{start} $&{stop} {step:g}",
        # a measure that finds no edge leaves no vector, so the retry's test reads this zero
        f"let {name} = 0",
        f"meas dc {name} when v(xdut.dout)={half:g} rise=1 from=$skip_set",
    ]


def full_sweep(code, vdd):
    """Coarse sweep about the rest level, then a fine sweep from below the hysteresis."""
    half = vdd / 2
    lines = select(code) + [
        f"let coarse_start = $base_set - {COARSE_SPAN:g}",
        f"let coarse_stop = $base_set + {COARSE_SPAN:g}",
        *vth_sweep("coarse_start", "coarse_stop", COARSE_STEP, f"coarse_{code:02d}", half),
        f"set coarse_set = $&coarse_{code:02d}",
    ]
    # Retry a fine sweep that found no edge from a lower start. A failed sweep leaves its
    # measure at zero, which the parser rejects as a trip point.
    block = []
    for attempt, below in reversed(list(enumerate(FINE_BELOW))):
        name = f"trip_{code:02d}" if attempt == 0 else f"retry{attempt}_{code:02d}"
        sweep = [
            "reset",
            f"let fine_start = $coarse_set - {below:g}",
            f"let fine_stop = $coarse_set + {FINE_ABOVE:g}",
            *vth_sweep("fine_start", "fine_stop", FINE_STEP, name, half),
        ]
        if block:
            sweep += [f"if {name} eq 0"] + ["  " + line for line in block] + ["end"]
        block = sweep
    return lines + block


def settled(code):
    """The shaper output at the last point of a code's last sweep, to check that it sat at rest."""
    return ["let last = length(v(xdut.sh)) - 1", f"let sh_end_{code:02d} = v(xdut.sh)[last]", f'echo "sh_end_{code:02d} = $&sh_end_{code:02d}"']


def window_sweep(code, expected, vdd):
    """One fine sweep about a code's expected trip point, and the full search if it misses."""
    half = vdd / 2
    name = f"trip_{code:02d}"
    start = expected - WINDOW_BELOW
    lines = select(code) + [
        f"let window_start = {start:.6g}",
        f"let window_stop = {expected + WINDOW_ABOVE:.6g}",
        *vth_sweep("window_start", "window_stop", FINE_STEP, name, half),
    ]
    # The sweep misses when the trip point lies outside the window, or starts inside the
    # hysteresis; the code then gets the anchors' coarse and fine sweeps, with their retries.
    return lines + [f"if {name} eq 0"] + ["  " + line for line in full_sweep(code, vdd)] + ["end"] + settled(code)


def sensitivity():
    return [
        "* sensitivity of this sample",
        "tran 5n 14u",
        "meas tran base find v(xdut.sh) at=7.9u",
        "meas tran low min v(xdut.sh) from=8u to=14u",
        "let sens_amp_v = base - low",
        'echo "sh_base_v = $&base"',
        'echo "sens_amp_v = $&sens_amp_v"',
        "set base_set = $&base",
    ]


def deck(header, netlist, vdd, base, anchors=(), window=None):
    """One process of the search: the sensitivity and the anchors, or the codes of a window.

    window maps each code to its expected trip point. Each code prints the shaper output at the
    end of its last sweep, so that the search can check that every sweep sat at rest and that the
    processes simulated the same sample.
    """
    lines = preamble(header, netlist, vdd) + [".control", "set num_threads=1", "save v(xdut.sh) v(xdut.dout)"]
    if anchors:
        lines += sensitivity()
    else:
        lines += [f"set base_set = {base:.9g}"]
    for code in anchors:
        lines += ["", f"* code {code}"] + full_sweep(code, vdd) + settled(code)
    for code, expected in (window or {}).items():
        lines += ["", f"* code {code}, expected near {expected:.5g} V"] + window_sweep(code, expected, vdd)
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


def simulate(folder, name, text):
    """Run one process of the search and return its log."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    print(f"trim: simulating {deck_path}", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    # a fine sweep that found no crossing is retried, so only its own measure may fail
    errors = [line for line in text.splitlines() if line.startswith("Error") and not MISSED_SWEEP.match(line)]
    if result.returncode != 0 or errors:
        raise FigureError(f"ngspice failed (exit {result.returncode}), see {log_path}")
    return text


def expected_trip(trips, code):
    """A code's trip point, interpolated between the two nearest simulated codes around it."""
    below = max(known for known in trips if known <= code)
    above = min(known for known in trips if known >= code)
    if below == above:
        return trips[below]
    share = (code - below) / (above - below)
    return trips[below] + share * (trips[above] - trips[below])


def nearest_code(thresholds, target):
    """The simulated code whose threshold lies nearest the target, with pick_code's tie rule.

    Codes not simulated get a threshold that pick_code can never choose, so that the picker of
    the trim procedure makes the choice among the codes that were simulated.
    """
    far = max(abs(value - target) for value in thresholds.values()) * 10 + 1e3
    table = [thresholds.get(code, target + far * (1 + code)) for code in range(CODES)]
    return pick_code(table, target)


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

    try:
        # the sensitivity and the anchor codes
        text = simulate(folder, "trim", deck(header, netlist, vdd, None, anchors=ANCHORS))
        values = read_values(text, ["sh_base_v", "sens_amp_v"] + [f"trip_{code:02d}" for code in ANCHORS])
        base = values["sh_base_v"]
        ends = read_values(text, [f"sh_end_{code:02d}" for code in ANCHORS])
        volts_per_electron = values["sens_amp_v"] / SENS_CHARGE_E
        trips = {code: trip_point(text, values, code) for code in ANCHORS}

        # then the codes about the one nearest the target, widening the window while the
        # nearest code lies on its edge
        target_trip = VTH_SET + TARGET_E * volts_per_electron
        ordered = sorted(trips)
        span = [trips[code] for code in ordered]
        if not (all(a < b for a, b in zip(span, span[1:])) or all(a > b for a, b in zip(span, span[1:]))):
            raise FigureError(f"the anchor codes' trip points are not monotonic: {trips}")
        estimate = {code: expected_trip(trips, code) for code in range(CODES)}
        centre = min(range(CODES), key=lambda code: abs(estimate[code] - target_trip))
        low, high = max(0, centre - WINDOW), min(CODES - 1, centre + WINDOW)
        for step in range(WIDEN_LIMIT + 1):
            wanted = {code: expected_trip(trips, code) for code in range(low, high + 1) if code not in trips}
            if wanted:
                text = simulate(folder, f"window{step}", deck(header, netlist, vdd, base, window=wanted))
                values = read_values(text, [f"trip_{code:02d}" for code in wanted])
                ends.update(read_values(text, [f"sh_end_{code:02d}" for code in wanted]))
                trips.update({code: trip_point(text, values, code) for code in wanted})
            thresholds = {code: threshold_e(trip, VTH_SET, volts_per_electron) for code, trip in trips.items()}
            code = nearest_code(thresholds, TARGET_E)
            if (code > low or low == 0) and (code < high or high == CODES - 1):
                break
            low, high = (max(0, low - WINDOW), high) if code <= low else (low, min(CODES - 1, high + WINDOW))
        else:
            raise FigureError(f"the nearest code {code} still lies on the edge of the window {low} to {high}")
        # every sweep must have ended with the shaper at one rest level: a sweep whose solution
        # drifted, or a window process that drew another sample, moves it
        spread = max(ends.values()) - min(ends.values())
        if spread > SAME_SAMPLE_V:
            raise FigureError(
                f"the shaper output at the end of the sweeps spans {spread * 1e3:.3g} mV ({min(ends.values()):.6g} "
                f"to {max(ends.values()):.6g} V): a sweep left rest, or the processes drew different samples"
            )
        for lower in range(low, high):
            if (trips[lower + 1] - trips[lower]) * (trips[high] - trips[low]) <= 0:
                raise FigureError(f"the trip points of codes {lower} and {lower + 1} are not monotonic")
    except (FigureError, TrimInputError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"trim: simulated codes {sorted(trips)}", flush=True)
    print(f"sens_mv_fc = {volts_per_electron / 1.602176634e-19 * 1e-12:.6g}")
    print(f"lsb_e = {(thresholds[CODES - 1] - thresholds[0]) / (CODES - 1):.6g}")
    print(f"code = {code}")
    print(f"thr_untrimmed_e = {thresholds[CENTRE_CODE]:.6g}")
    print(f"thr_trimmed_e = {thresholds[code]:.6g}")
    print(f"core_schematic = {int(schematic)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
