#!/usr/bin/env python3
"""Model bench: block fits against the channel."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from kosa_pulse import model
from kosa_pulse.figures import FigureError, read_values
from kosa_pulse.model_fit import (
    fit_csa,
    fit_dac,
    fit_follower_gain,
    fit_noise,
    fit_shaper,
    load_columns,
    sensitivity_errors,
)

ROOT = Path(__file__).resolve().parent.parent
CHARGES_E = (330, 1640, 3300)
CSA_CHARGES_E = (330, 3300)
CSA_RUN = 80e-6
PULSE_AT = 2e-6
DAC_CODES = (0, 16, 31)
DETECTOR_LEAK = 1e-12
CENTRE = 16


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set")
    return value


def head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}"]


def bias_lines():
    return [
        "iibias vdd ibias 2u",
        "vpd pd 0 0",
        "xbias ibias pd vbn vbp vunit vhys vbl vpsrc vcasp vcasn vfb vfbr vfbr vdd 0 bias",
    ]


def csa_deck(header, netlist, vdd):
    """CSA and bias block with the shaper as its load: rest levels, follower, noise, two pulses."""
    lines = head("kosa-pulse model bench, CSA block", header, netlist)
    lines += [
        f"vvdd vdd 0 {vdd:g}",
        *bias_lines(),
        "vinj inj 0 0",
        "cdet det 0 460f",
        f"ileak det 0 {DETECTOR_LEAK:g}",
        ".param q_e=1640",
        f"iq det 0 ac 1 pulse(0 {{q_e*1.602176634e-19/10n}} {PULSE_AT:g} 1n 1n 9n 1)",
        "iprobe 0 sfo dc 0 ac 0",
        "xcsa det inj out out sfo vpsrc vcasp vcasn vfb vbn vbp vdd 0 csa",
        "xshaper sfo sh sh vbl vbn vbp vdd 0 shaper",
        "xwsfo sfo 0 cparasitic C=5f",
        "xwsh sh 0 cparasitic C=10f",
        "csh sh 0 40f",
        "* A tenth of the usual relative tolerance: at 1e-4 Newton accepts about 27 uV of error at DET,",
        "* which on 460 fF is charge enough to stall the slow return of the extracted CSA after a pulse",
        ".option method=gear reltol=1e-5",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        'echo "out_rest_v = $&v(out)"',
        'echo "det_rest_v = $&v(det)"',
        'echo "sfo_rest_v = $&v(sfo)"',
        "",
        "* output resistance of the follower, 1 A into sfo",
        "alter @iq[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        "ac lin 3 1k 3k",
        "let follower_r = real(v(sfo)[0])",
        'echo "follower_r_ohm = $&follower_r"',
        "alter @iprobe[acmag] = 0",
        "alter @iq[acmag] = 1",
        "",
        "* noise at the CSA output",
        "noise v(out) iq dec 10 100 100meg",
        "setplot noise1",
        "wrdata csa_noise.dat onoise_spectrum",
        "setplot",
    ]
    for charge in CSA_CHARGES_E:
        lines += [
            "",
            f"* pulse of {charge} e",
            f"alterparam q_e = {charge}",
            "reset",
            f"tran 10n {PULSE_AT + CSA_RUN:g} 0 10n",
            f"wrdata csa_{charge}.dat v(out) v(det) v(sfo)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def shaper_deck(header, netlist, vdd, input_v):
    """Shaper and bias block, loaded as in the channel, driven at its input by 1 V AC."""
    lines = head("kosa-pulse model bench, shaper block", header, netlist)
    lines += [
        f"vvdd vdd 0 {vdd:g}",
        *bias_lines(),
        f"vin in 0 dc {input_v:g} ac 1",
        "xshaper in sh sh vbl vbn vbp vdd 0 shaper",
        "xtbuf sh shout shout vbn vbp vdd 0 tbuf",
        "cshout shout 0 2p",
        "xcore sh vth 0 0 0 0 vdd dout vbp vunit vhys vdd 0 core",
        "vvth vth 0 0.15",
        "xwsh sh 0 cparasitic C=10f",
        "xwvbl vbl 0 cparasitic C=5f",
        "xwdout dout 0 cparasitic C=2f",
        ".option method=gear reltol=1e-4",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        'echo "sh_rest_v = $&v(sh)"',
        "ac dec 20 1k 100meg",
        "let transfer_re = real(v(sh))",
        "let transfer_im = imag(v(sh))",
        "let current_re = real(-i(vin))",
        "let current_im = imag(-i(vin))",
        "wrdata shaper_ac.dat transfer_re transfer_im current_re current_im",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def core_deck(header, netlist, vdd, sh_v):
    """Core and bias block with sh held at its rest: rising trips of three codes, then the release."""
    half = vdd / 2
    lines = head("kosa-pulse model bench, core block", header, netlist)
    lines += [
        f"vvdd vdd 0 {vdd:g}",
        *bias_lines(),
        f"vsh sh_source 0 {sh_v:g}",
        "rsh sh_source sh 1k",
        f"vvth vth_dc 0 {sh_v:g}",
        "vramp vth_source vth_dc pwl(0 0 20u 0 320u -6m)",
        "rvth vth_source vth 10k",
    ]
    for bit in range(5):
        lines.append(f"vtrim{bit} trim{bit} 0 0")
    lines += [
        "xcore sh vth trim0 trim1 trim2 trim3 trim4 dout vbp vunit vhys vdd 0 core",
        "xwsh sh 0 cparasitic C=10f",
        "xwdout dout 0 cparasitic C=2f",
        ".option method=gear reltol=1e-4 itl2=200",
        ".control",
    ]
    for code in DAC_CODES:
        for bit in range(5):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f"alter vtrim{bit} dc = {level:g}")
        lines += [
            f"dc vvth {sh_v - 0.06:g} {sh_v + 0.06:g} 1m",
            f"meas dc coarse_{code:02d} when v(dout)={half:g} rise=1",
            f"let fine_start = coarse_{code:02d} - 6e-3",
            f"let fine_stop = coarse_{code:02d} + 1.5e-3",
            "dc vvth $&fine_start $&fine_stop 20u",
            f"meas dc trip_{code:02d} when v(dout)={half:g} rise=1",
            f'echo "trip_{code:02d}_v = $&trip_{code:02d}"',
            f"set trip_{code:02d}_set = $&trip_{code:02d}",
        ]

    # A downward DC sweep loses its solution at the fold, so the release comes from a slow ramp.
    for bit in range(5):
        level = vdd if (CENTRE >> bit) & 1 else 0.0
        lines.append(f"alter vtrim{bit} dc = {level:g}")
    lines += [
        f"let ramp_top = $trip_{CENTRE:02d}_set + 3e-3",
        "alter vvth dc = $&ramp_top",
        "save v(dout) v(vth_source)",
        "tran 0.5u 320u",
        f"meas tran release find v(vth_source) when v(dout)={half:g} fall=1",
        'echo "release_16_v = $&release"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)



def channel_deck(header, netlist, vdd):
    """The whole channel, one pulse out of DET per run, as the linearity bench."""
    lines = head("kosa-pulse model bench, channel", header, netlist)
    lines += [
        f".include {ROOT / 'spice' / 'kosa_channel.spice'}",
        f".include {ROOT / 'benches' / 'channel_bench.spice'}",
        ".param q_e=1640 t_clr=4u t_clr2=100u t_pulse=8u vth_dc=0.15 inj_dc=0.11 inj_step=0",
        ".param trim_code=16 pd_level=0 t_pd=1u",
        ".option method=gear reltol=1e-4",
        f"vvdd vdd 0 {vdd:g}",
        ".control",
        "save v(xdut.sh)",
    ]
    for charge in CHARGES_E:
        lines += [
            f"alterparam q_e = {charge}",
            "reset",
            "tran 5n 14u",
            "meas tran base find v(xdut.sh) at=7.9u",
            "meas tran low min v(xdut.sh) from=8u to=14u",
            "let peak = base - low",
            f'echo "channel_peak_v_{charge} = $&peak"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, text):
    """Run one deck in its own folder; stop the bench if ngspice fails."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    deck = run / f"{name}.sp"
    log = run / f"{name}.log"
    deck.write_text(text)
    print(f"model: simulating {deck}", flush=True)
    started = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in output or "error:" in output.lower():
        raise FigureError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    print(f"model: {name} took {time.monotonic() - started:.0f} s", flush=True)
    return run, output


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp_c = float(environment("SIGNOFF_TEMP"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model: corner {corner}, {vdd:g} V, {temp_c:g} C", flush=True)

    try:
        # CSA and follower
        run, log = simulate(folder, "csa", csa_deck(header, netlist, vdd))
        rest = read_values(log, ["out_rest_v", "det_rest_v", "sfo_rest_v", "follower_r_ohm"])
        waves = {charge: load_columns(run / f"csa_{charge}.dat") for charge in CSA_CHARGES_E}
        # the CSA's input current comes from Mf's drop at rest, read at the ports, as the
        # extracted CSA's devices have no names to probe
        rest_drop = rest["out_rest_v"] - rest["det_rest_v"]
        csa = fit_csa(waves, rest["out_rest_v"], PULSE_AT, temp_c, DETECTOR_LEAK, rest_drop)
        i_gate = csa["i_gate"]
        follower_gain = fit_follower_gain(waves, rest["out_rest_v"], rest["sfo_rest_v"], PULSE_AT)
        follower_r = abs(rest["follower_r_ohm"])

        # shaper
        run, log = simulate(folder, "shaper", shaper_deck(header, netlist, vdd, rest["sfo_rest_v"]))
        sh_rest = read_values(log, ["sh_rest_v"])["sh_rest_v"]
        shaper = fit_shaper(load_columns(run / "shaper_ac.dat"))

        parameters = model.Parameters(
            cf=csa["cf"],
            rise=csa["rise"],
            i_forward=csa["i_forward"],
            i_leak=DETECTOR_LEAK,
            i_gate=i_gate,
            temp_c=temp_c,
            follower_gain=follower_gain,
            follower_r=follower_r,
            **shaper,
        )

        # noise at the CSA output
        noise = fit_noise(load_columns(folder / "csa" / "csa_noise.dat"), parameters)
        parameters = model.with_changes(parameters, **noise)

        # core: DAC steps, offset and hysteresis
        run, log = simulate(folder, "core", core_deck(header, netlist, vdd, sh_rest))
        names = [f"trip_{code:02d}_v" for code in DAC_CODES] + ["release_16_v"]
        trips = read_values(log, names)
        volts_per_e = model.peak_v(parameters, 1640.0) / 1640.0
        dac = fit_dac(trips, sh_rest, volts_per_e)
        parameters = model.with_changes(parameters, **dac)

        # whole channel
        run, log = simulate(folder, "channel", channel_deck(header, netlist, vdd))
        peaks = read_values(log, [f"channel_peak_v_{charge}" for charge in CHARGES_E])
    except (FigureError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # prediction against the channel
    channel = {charge: peaks[f"channel_peak_v_{charge}"] for charge in CHARGES_E}
    predicted = {charge: model.peak_v(parameters, charge) for charge in CHARGES_E}
    errors = sensitivity_errors(predicted, channel)
    for charge in CHARGES_E:
        sens_channel = channel[charge] / (charge * model.ELECTRON_C * 1e15) * 1e3
        sens_model = predicted[charge] / (charge * model.ELECTRON_C * 1e15) * 1e3
        print(f"channel_sens_mv_fc_{charge} = {sens_channel:.6g}")
        print(f"model_sens_mv_fc_{charge} = {sens_model:.6g}")
        print(f"sens_error_pct_{charge} = {errors[charge]:.4g}")
    print(f"sens_error_pct = {max(abs(value) for value in errors.values()):.4g}")

    # fitted parameters
    print(f"model_cf_ff = {parameters.cf * 1e15:.5g}")
    print(f"model_csa_gain_mv_fc = {1e-15 / parameters.cf * 1e3:.5g}")
    print(f"model_rise_ns = {parameters.rise * 1e9:.4g}")
    print(f"model_i_net_pa = {(parameters.i_forward - parameters.i_leak - parameters.i_gate) * 1e12:.4g}")
    print(f"model_i_f_pa = {parameters.i_forward * 1e12:.4g}")
    print(f"model_i_g_pa = {parameters.i_gate * 1e12:.4g}")
    print(f"model_follower_gain = {parameters.follower_gain:.4g}")
    print(f"model_follower_r_kohm = {parameters.follower_r * 1e-3:.4g}")
    print(f"model_rs_kohm = {parameters.rs * 1e-3:.4g}")
    print(f"model_c1_pf = {parameters.c1 * 1e12:.4g}")
    print(f"model_rf_mohm = {parameters.rf * 1e-6:.4g}")
    print(f"model_c2_pf = {parameters.c2 * 1e12:.4g}")
    print(f"model_shaper_gain = {model.shaper_gain(parameters):.4g}")
    print(f"model_tau1_ns = {model.shaper_first_tau(parameters) * 1e9:.4g}")
    print(f"model_tau2_ns = {model.shaper_second_tau(parameters) * 1e9:.4g}")
    print(f"model_ota_ugf_mhz = {parameters.ota_ugf * 1e-6:.4g}")
    print(f"model_c_vm_pf = {parameters.c_vm * 1e12:.4g}")
    print(f"model_white_nv_rthz = {np.sqrt(parameters.white_v2) * 1e9:.4g}")
    print(f"model_flicker_uv = {np.sqrt(parameters.flicker_v2) * 1e6:.4g}")
    print(f"model_offset_e = {parameters.offset_e:.4g}")
    print(f"model_lsb_e = {parameters.lsb_e:.4g}")
    print(f"model_hysteresis_e = {parameters.hysteresis_e:.4g}")

    # derived figures
    print(f"model_enc_e = {model.enc_e(parameters):.4g}")
    print(f"model_shift_e = {model.baseline_shift_e(parameters):.4g}")
    print(f"model_return_us = {model.return_time(parameters, 3300.0) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
