# Charge-sensitive amplifier and bias

The `csa` leaf is a folded cascode with an NMOS input, a subthreshold NMOS reset (Mf), 5 fF cap_cmim feedback and injection capacitors, and a PMOS source follower that drives the shaper. The `bias` leaf derives every gate voltage of the channel from the 2 uA reference at IBIAS, filters the gate of the input current source, generates the gate of Mf from a replica, and sequences the wake-up after power-down. Every figure below comes from ngspice with the kit's corner libraries, on the schematic netlists of the CSA and the bias block; where the whole channel is simulated, the core is its extracted layout. Each figure names its bench, and the channel's figures are from the channel sign-off run named in the README.

## Signal path

The input device M1 (30 um / 0.5 um, six fingers) carries about 25 uA in moderate inversion. Its drain is the fold node, fed by the PMOS source M2, and the signal current is folded through the PMOS cascode M3 into the output node. The load below the output is the NMOS cascode M4 on top of four 2 um / 2 um vbn units in series, which sink 0.25 uA. The series stack is used because the output rests one Mf drop above the input, near 0.2 V at fast_hot, so a parallel sink at 1 uA per unit would leave the cascode in triode.

The output `out` and the feedback terminal `fb` are separate ports. The channel top level ties them, and a loop bench can break the loop there. The follower M6 sits in its own n-well (body tied to `sfo`) and is biased by two vbp units.

| Port | Direction | Function |
|---|---|---|
| det | input | detector node and amplifier input |
| inj | input | test charge through Cinj |
| out | output | amplifier output |
| fb | inout | top plate of Cf and drain of Mf |
| sfo | output | follower output to the shaper |
| vpsrc, vcasp, vcasn, vfb | input | gates from the bias block |
| vbn, vbp | input | bias interface |
| vdd, vss | supply | |

## Sizing of the input device

The input device was sized by a `.noise` sweep of its width at fixed current, run as a one-off deck that is not kept as a bench (tt, 27 C, L = 0.5 um, real bias block, 460 fF detector, 1 pA leakage with its shot noise). The output noise was referred to the input and weighted by an ideal CR-RC filter with 1 us peaking time. The kit's 1/f noise and the gate current are part of the device model, so both are counted.

| M1 width | gm | ENC estimate |
|---|---|---|
| 10 um | 0.41 mS | 52.9 e |
| 20 um | 0.51 mS | 46.0 e |
| 30 um | 0.57 mS | 44.1 e |
| 45 um | 0.62 mS | 45.5 e |
| 60 um | 0.65 mS | 48.7 e |

The optimum is broad and lies at 30 um (15 um2 of gate). With the same weighting the estimate is 58.8 e at fast_hot and 40.1 e at slow_cold. These are estimates of the amplifier alone with an ideal filter, and the channel's own noise bench is the figure that counts.

The gate current of M1 depends strongly on its drain voltage, because overlap tunnelling between gate and drain flows out of the gate and opposes the channel term. A one-off operating point of the bare device at 28 uA and a drain at 0.7 V gave +0.47 pA at tt and -6.6 pA at fast_hot (positive into the gate). At a drain of 1.0 V the fast_hot value reaches -39 pA. For this reason the fold node is held near 0.6 V by `vcasp`, where the gate current stays between 0.3 and 1.8 pA at every corner.

## Reset transistor and its gate

Mf is three fingers of 0.15 um / 10 um in deep subthreshold. Its gate voltage for 10 pA is close to zero gate-source voltage and moves by about 380 mV between slow_cold and fast_hot, so `vfb` cannot be a fixed voltage. The bias block builds it from a replica of the input branch at half of its current and at the same current density:

- A 4.5 um / 2 um PMOS on `vpsrc` (half of M2, at its L), three 5 um fingers of M1 as the replica input device (15 um / 0.5 um), one finger of M3 on `vcasp`, which holds the replica's fold at the CSA's fold level, and a copy of the M5 sink. The replica input then sits 1.4 to 2.0 mV below `det` over corners and temperatures (`csa_op`). A 10.4 um x 10.4 um cap_cmim from the replica input to its fold damps that small loop.
- Mfr, 98 Mf fingers with their source on the replica input, takes its current from `vbp` through two mirrors of like devices: four vbp units in series into five 2 um / 8 um diode units, seven of those in series into five 1 um / 4 um PMOS diode units, and five of those in series into the replica drain. Units of one size in series and in parallel keep the ratio at every corner, and their area (four times that of the first design at the same W/L) halves their Vt mismatch. I_F is 3/98 of the replica current.
- A 0.15 um / 4 um NMOS follower shifts the replica drain down to the Mfr gate (`vfbr`). Its sink (16 um / 1 um) stays near saturation at the 30 mV gate level of fast_hot and 70 C, which keeps Mfr at 148 mV of drain-source voltage or more there.
- A second, matched follower drives `vfb` through the wake, so that the amplifier never loads the replica while it settles. Once the wake is over, a switch ties `vfb` to `vfbr`, so that Mf and Mfr see the same gate voltage and the two followers' mismatch (about 7 mV, which moved I_F by about 20% per sigma) no longer reaches I_F (note on the reset current under mismatch).

The replica loop closes through the pair of ports `vfbr` and `vfbr_fb`, which the channel top level ties, so the loop bench can break it there.

The replica copies the input level and therefore the process and temperature shift of Mf, but not the gate current of M1. The gate current changes sign with the fold voltage, and a mirror working at 1 pA would need milliseconds to settle. I_F is therefore set with margin over the worst gate current at the fold bias above, and held between two project rows: at least three times the current that Mf carries at rest (`mf_margin`), and at most 14 pA (`mf_forward`), because the baseline shift after a hit grows by 11 to 14 e for each picoampere of return current (design review, D1 and E1). Both rows also run with 16 mismatch samples at slow_cold and fast_hot.

## Operating point and reset current

The figures below are from `benches/csa_op.sp` (amplifier and bias block together; the CSA extracted, the bias block on its schematic) in the channel sign-off run of the README. The bench reads Mf at the CSA's ports, since the extracted CSA's devices are renumbered:

- The rest drop V from `det` to `out` is Mf's drain-source voltage. In subthreshold Mf carries I_F (1 - exp(-V/U_T)), so the margin I_F / I_in is 1 / (1 - exp(-V/U_T)), where I_in is all the current that Mf carries at rest: the 1 pA of leakage, the input device's gate current and the junctions on `det`.
- A 4000 e step out of DET lifts the output by about 130 mV, which saturates Mf (its drop stays above 3.4 U_T through the window). The output then falls at (I_F - I_in) / Cf. Two samples of the return, 2 and 10 us after the step, give the slope, and the line through them, taken back to the step, gives the step height and so Cf = Q / height. I_F is Cf times the slope over 1 - 1/margin.

| Figure, 27 C | tt | slow_cold | fast_hot |
|---|---|---|---|
| det (V) | 0.271 | 0.316 | 0.228 |
| out (V) | 0.278 | 0.321 | 0.238 |
| Fold (V) | 0.597 | 0.658 | 0.536 |
| vpsrc (V) | 0.473 | 0.312 | 0.643 |
| vfb (V) | 0.249 | 0.365 | 0.133 |
| Replica input against det (mV) | -1.55 | -1.63 | -1.55 |
| Rest drop of Mf (mV) | 6.64 | 5.40 | 10.33 |
| Margin I_F / I_in | 4.42 | 5.31 | 3.04 |
| Mf forward current I_F (pA) | 9.64 | 8.07 | 10.87 |
| Current that Mf carries at rest, I_in (pA) | 2.18 | 1.52 | 3.58 |
| Cf from the step (fF) | 5.37 | 5.83 | 4.93 |

Over 0, 27 and 70 C at the three corners, I_F runs from 5.49 pA (slow_cold, 0 C) to 11.16 pA (fast_hot, 70 C), and the margin from 2.80 (fast_hot, 70 C) to 5.92. At fast_hot and 70 C the CSA carries 3.98 pA at rest: 1 pA of leakage and about 2.7 pA of gate current of the input device, mostly its gate-source overlap (six 0.45 pA fingers, one-off operating point of that run's deck with device probes), and its margin misses the row of three.

With 16 mismatch samples (the same bench, channel sign-off run of 24 December 2026) the sigma of I_F is 11.4%, 10.3% and 9.2% of the mean at fast_hot and 0, 27 and 70 C, and 13.5%, 9.6% and 8.2% at slow_cold; fast_hot at 70 C and slow_cold at 27 and 70 C meet the 10% aimed at. Every sample reaches its operating point. The samples' I_F runs from 3.61 pA (slow_cold, 0 C) to 13.96 pA (fast_hot, 0 C), within the 14 pA row. The margin falls to 2.31 at slow_cold and 0 C (the 3.61 pA sample) and to 2.46 at fast_hot and 70 C, and the row with samples is missed (pending, with its three attempts). The first channel run on the extracted CSA gave 19.0% at fast_hot and 0 C: samples whose operating point ngspice reached by source stepping started the transient with the replica drifting and read I_F up to 25% low (note on the reset current read low after source stepping). With mismatch in one group of devices at a time, at fast_hot and 0 C, Mf alone gives 9.4%, the replica input M1r 6.5%, M1 4.0%, the reference mirrors 3.1% and M2 0.4% (one-off copies of that deck, the kit's `mm_ok=0` on every other device). What remains of the sigma is thus mostly Mf's own Vt mismatch and that of M1 against the replica input, which the replica cannot see; M1 is sized for noise and Mf for the charge that it injects at wake (notes on the reset current under mismatch and on the reset grown for matching).

## Bias block

| Output | Source | Level at tt, 27 C |
|---|---|---|
| vbn | four strings of two 2 um / 2 um NMOS diodes in parallel carrying IBIAS; every vbn mirror is a stack of the same unit | 0.285 V |
| vbp | 2 um / 2 um PMOS diode on one vbn unit (1 uA) | 0.694 V |
| vpsrc | 0.3 um / 2 um PMOS diode on one vbn unit (`vpd`), through an NMOS pseudo-resistor into 2.4 pF of cap_cmim and 5.7 pF of thick-oxide gate | 0.473 V |
| vcasp | 10 um / 1 um NMOS diode on four vbp units in series (0.25 uA) | 0.144 V |
| vcasn | 0.5 um / 4 um NMOS diode on four vbp units in series | 0.327 V |
| vbl | 2.5 um / 25 um NMOS diode, fed 1 uA by a 2 um / 8 um PMOS mirror from three strings of three vbn units | 0.427 V |
| vunit | thirteen 1 um / 8 um NMOS diodes fed about 150 nA by eight vbp units in series, 2.4 pF of cap_cmim to VSS only | 0.161 V |
| vhys | its own 1 um / 8 um NMOS diode, fed by a 0.3 um / 40 um PMOS from vbp | 0.161 V |
| vfb | replica described above, 2.4 pF of cap_cmim to VSS | 0.249 V |

The levels of `vpsrc` and `vfb` are from `csa_op` in the channel sign-off run; the others are from the operating point of the wake bench (schematic) before the replica and the source filter were changed, which left those lines as they were.

The DAC units, the hysteresis unit and the replica each have their own diode and line, so an edge of the discriminator does not reach `vfb` (design review, D2). The DAC line still moves by a few millivolts while a pulse is above threshold, because the units steered to the threshold side enter triode and draw their gate charge from it; it recovers in about 0.7 us (note on the DAC line kick).

The pseudo-resistor is a 2.7 um / 1 um NMOS whose gate is held one Vgs above `vpd` by a 2 um / 1 um NMOS diode fed about 10 nA from vbp, about 1.9 Mohm at tt. The filter capacitance is 2.4 pF of cap_cmim and about 5.7 pF of thick-oxide PMOS gate (800 um / 2 um, drawn under the cap_cmim), both to VDD, which places the time constant near 15 us at tt. The thick-oxide gate has no gate leakage to load the pseudo-resistor. The first filter, 0.15 um / 3 um of about 18 Mohm on 2.4 pF with a 0.15 um / 1 um diode, gave 16 e of the ENC at tt, and the larger M2 (9 um / 2 um) leaks more into it, so the filter was made wider and lower in resistance with more capacitance (note on the quieter source filter). It departs from the plan's PMOS of at least 100 Mohm, which ran out of gate headroom at slow_cold (note on the source filter at slow_cold).

The `vbl` diode was 0.3 um / 4 um and alone gave about 46 e of the threshold spread before trim. It is now 2.5 um / 25 um, fed from its own PMOS mirror, and the `vbn` reference is built of the same composite units as its mirrors (note on the baseline spread).

Two devices are thick-oxide `sg13_hv_pmos`: the switch MPbs, which connects three boost units to the replica drain early in the wake and must leak only a few picoamperes into it when off, and the filter gate MPcps on `vpsrc`, which must not leak into the pseudo-resistor. Every other transistor of the channel is `sg13_lv`.

## Power-down and wake-up

While PD is high, every mirror is off: `vbn`, `vunit` and `vhys` are clamped to VSS, `vbp`, the mirror diode of `vpsrc` and the `vbl` mirror are pulled to VDD, the replica drain is pulled low, and IBIAS is diverted to VSS. A timer capacitor is held discharged.

When PD falls, the mirrors start, and `vpsrc` follows its mirror diode through two bypass switches (one PMOS, one NMOS) across the pseudo-resistor. A current from vbp through a 0.3 um / 20 um PMOS charges the 18 um x 18 um timer capacitor, and three inverters on the timer node, each with its own threshold, sequence the wake (times from a one-off run of the `csa_wake` deck at tt with the channel run's netlists, saving the timer's outputs):

1. The boost end: an inverter with a weak 0.15 um / 20 um pull-up trips first, about 7 us after PD falls, and opens the thick-oxide switch of the three boost units that speed up the replica drain. An NMOS then holds the node between the switch and the units at VSS (note on the floating boost node).
2. The hold: an inverter of 1 um long devices ends hold about 11 us after PD falls. During hold `vfb` is pulled to VDD, so Mf ties the input to the output. When hold ends, the pull-up releases and the `vfb` follower discharges its 2.4 pF, so `vfb` ramps down over several microseconds, which limits the charge that Mf injects into the input as it turns off.
3. The tie: an inverter with a strong 2 um pull-up and a weak 0.15 um / 20 um pull-down trips last, near the top of the timer ramp, about 20 us after PD falls and 9 us after hold ends. It opens the bypasses of the source filter and closes the switch that ties `vfb` to `vfbr`. Tied earlier, `vfb`'s 2.4 pF would dump its charge into the replica while it is still settling.

The wake-up time is measured by `benches/csa_wake.sp`, which releases PD, runs 1 ms, and reports the last time the output leaves a 3 mV band around its mean level from 950 us to 1 ms. The project row `csa_wake_time` holds it to 50 us.

| Corner | Wake-up after PD falls | Supply current, on | Supply current, PD |
|---|---|---|---|
| tt | 33.8 us | 51.6 uA | 2.0 uA |
| slow_cold | 45.3 us | 48.4 uA | 2.0 uA |
| fast_hot | 31.5 us | 53.3 uA | 2.0 uA |

These come from `csa_wake` in the channel sign-off run of 24 December 2026, with the CSA extracted and the bias block on its schematic; the supply current is that of the CSA and bias block with IBIAS, not of the whole channel. The replica input of three M1 fingers adds about 8 uA to the supply against the first design.

The supply current in power-down is IBIAS alone, which flows to VSS. It stops only if the reference source is turned off. At the crossings, `make crossings` of 24 December 2026 on the drawn CSA gave 39.0 us at ff, 70 C and 1.08 V with bcs passives (the first design took 50.6 us), 53.2 us at ss, 0 C and 1.08 V with bcs passives, which is on the pending list, and 45.3 us and 28.9 us at the other two crossings (note on the crossings of the ranges).

## Noise of the channel

The term table below comes from `make noise-terms`, which runs the `noise` bench on the whole channel with every leaf on its schematic (`signoff sim signoff/channel.toml noise --schematic --corner tt,slow_cold,fast_hot`, run of 23 December 2026), because on the extracted CSA the noise post can no longer name M1, M2 and Mf apart. It is a .noise estimate: the output noise at `sh`, integrated from 1 Hz to 100 MHz, is divided by the peak that the same run gives for 1640 e. The post groups the device terms by block and adds them in quadrature, and the terms add up to the total. The columns are tt at 0, 27 and 70 C.

| Term | Devices | Budget of the plan | 0 C | 27 C | 70 C |
|---|---|---|---|---|---|
| Input device, white | M1 channel noise | 20 e | 12.5 e | 13.6 e | 15.1 e |
| Input device, 1/f | M1 flicker | 28 e | 18.8 e | 20.2 e | 22.4 e |
| Input device, gate current | M1 gate shot noise | 4 e | 8.6 e | 9.2 e | 10.1 e |
| Current source | M2 | 9 e | 15.0 e | 16.6 e | 19.0 e |
| Reset | Mf | 14 e | 12.0 e | 12.3 e | 12.7 e |
| Rest of the CSA | cascodes, output sink, follower |  | 13.3 e | 15.1 e | 17.9 e |
| Bias block | mirrors, pseudo-resistor, `vfb` replica | 3 e | 14.8 e | 15.8 e | 17.8 e |
| Shaper | OTA and rppd resistors | 2 e | 8.3 e | 8.2 e | 8.2 e |
| Leakage | 1 pA shot noise | 3 e | 3.0 e | 3.0 e | 3.0 e |
| Other blocks | core, test buffer, latch |  | 1.2 e | 1.2 e | 1.2 e |
| Total |  | 40 e | 37.8 e | 40.7 e | 45.5 e |

M2 is now 9 um / 2 um in two fingers, and its term fell from 27.0 e to 16.6 e at 27 C; the source filter behind `vpsrc` was rebuilt (note on the source filter's noise), and the bias block's term is 15.8 e against 15.8 e before, so that change did not lower it. The total at 27 C is 40.7 e on the schematic against the 38 e aimed at (45.8 e before these changes). The input device's 1/f noise is now the largest term, then M2 and the bias block. Over the three corners and temperatures the schematic total runs from 36.4 e (slow_cold, 0 C) to 46.2 e (fast_hot, 70 C). On the extracted CSA, shaper and core the channel sign-off run gives 41.5 e at tt and 27 C and 37.1 to 46.9 e over the corners and temperatures, within the specification's 100 e and the 60 e stretch row.

## Known limitations

- The open-loop gain at rest is lowest at fast_hot, because the output rests near 0.2 V and the load cascode is at the edge of saturation; it rises as the output moves up with a signal. The loop bench `csa_loop` gives the phase margin in the channel (README, results).
- With 16 mismatch samples on the extracted CSA, the sigma of I_F is 8.2 to 9.6% of its mean at slow_cold and 27 and 70 C and 9.2% at fast_hot and 70 C, but 13.5% at slow_cold and 0 C, 11.4% at fast_hot and 0 C and 10.3% at fast_hot and 27 C, over the 10% aimed at; Mf's own mismatch alone gives 9.4% at fast_hot and 0 C. The largest sample is 13.96 pA against the 14 pA row.
- At ss, 0 C and 1.08 V with bcs passives the drawn CSA settles 53.2 us after PD against the project's 50 us (`make crossings`): at the end of the `vfb` ramp the gate of the 4 um follower that drives `vfb` pulls the replica drain down, `vfb` dips 20 mV below its level, and Mf returns the charge of the ramp slowly near rest. Followers of 2 um meet that crossing (44.2 us) but the whole channel on them loses its operating point in `wake` at fast_hot, and a 44 um x 44 um `vfb` capacitor takes ff at 1.32 V with wcs passives to 65 us (note on the follower's gate at wake-up). It is on the pending list.
- At fast_hot and 70 C the margin of I_F over leakage plus the input current is 2.80, under the project's 3, because the input device's gate current there is about 3 pA and I_F is held under its 14 pA row; three attempts are recorded (notes under `doc/notes/reset-margin/`), and the rows are on the pending list.
- M2 and the bias block behind `vpsrc` are still the second and third noise terms (16.6 e and 15.8 e at tt and 27 C, schematic), and the ENC at tt is 40.7 e on the schematic against the 38 e aimed at.

## Layout

The CSA is drawn as one cell, `csa`, by the Magic script `layout/csa.tcl`. Every device comes from the kit's generators (`sg13g2::sg13_lv_nmos_draw`, `sg13g2::sg13_lv_pmos_draw` and `sg13g2::cap_cmim_draw`) as a cell of its own, and the script wires them with explicit boxes and labels every port on metal in the top cell. `make layout` writes `build/gds/csa.gds` (not committed), and `make layout-png` redraws the picture below. The cell is 29.3 um by 23.8 um.

![Layout of the CSA](csa.png)

### Floorplan

From the bottom up the cell holds the VSS rail, Mf, the two capacitors with the DET wire along their top edge, the NMOS row, a routing channel and the PMOS row under the VDD rail.

Mf is drawn as three single-finger devices of 0.15 um / 10 um stacked above the VSS rail, sources on the left and drains on the right, and LVS merges them into the schematic's three-finger device of 0.45 um / 10 um. Each gate's contact covers only the middle of its length (`polycov 20` in the kit's generator), and the `vfb` strap that joins the three gates runs at the gates' middle, so that it stands away from the drain strap. The DET strap that joins the sources stands 1.2 um left of them, clear of the gate heads: the gate heads' coupling to DET injects charge into the input while `vfb` ramps down at wake-up (note on the crossings of the ranges). Cinj and Cf sit on one Metal5 bottom plate 1.2 um above the Mf stack, their TopMetal1 top plates one TopMetal1 space apart. Cinj's top plate runs down to the bottom edge. Cf's runs along the cell to a via stack on the Mf drains and on to the `fb` port.

The NMOS row holds M1 in its ring at the left, M4, and the sink. M5a to M5d are one four-finger strip with a common gate, whose inner diffusions are the nodes between the units. The PMOS row holds M2 above M1, M3 above M4 and M7a with M7b as one two-finger strip, all in one n-well on VDD, and M6 in its own n-well 1.8 um further right, tied to `sfo` by a tap above it. The channel between the rows carries `fold` and `out` on Metal3, and `vcasp` and `vbp` on one Metal3 track that is split between the left and right edges.

### Input device and DET

M1 has six 5 um fingers with their gates joined at the bottom, inside a ring of p+ substrate tap on VSS. Its sources rise to the ring's top side, and its drains leave over the ring on Metal2. The bottom side of the ring is part of the NMOS row's VSS rail.

DET enters on Metal2 at the left edge and runs straight to a via stack that reaches the plate. On the way it takes in the Mf sources through their strap. A 1.2 um Metal2 stub rises from the stack to the gate strap of M1's middle finger. No other signal runs over DET or beside it. The extracted netlist of the sign-off run (`signoff run signoff/csa.toml -j 2`, `build/signoff/csa/netlists/csa.spice`) holds 6.73 fF of wiring capacitance on `det`, under the 20 fF of the plan:

| Other net | Capacitance |
|---|---|
| vss | 5.16 fF |
| fold | 0.84 fF |
| inj | 0.30 fF |
| fb | 0.27 fF |
| vfb | 0.13 fF |
| all others | 0.03 fF |
| Total | 6.73 fF |

The 0.27 fF to `fb` lies in parallel with Cf. About half of it is Cf's own plate fringe, which the kit's model leaves to the extraction (0.13 fF in Magic's extraction of a lone 1.77 um cap_cmim), and the rest is the top plate strap where it crosses the 0.6 um margin of the bottom plate. It makes the gain about 5% lower on the extracted CSA than on the schematic.

### Ports

Places are given in the cell's own coordinates, in um, with the origin on the VSS rail at the left edge. The cell spans x = 0 to 29.35 and y = -0.18 to 23.61.

| Port | Layer | Place |
|---|---|---|
| det | Metal2 | left edge, y = 8.0 |
| inj | TopMetal1 | bottom edge, x = 2.2 to 3.8 |
| out | Metal3 | right edge, y = 16.3 |
| fb | TopMetal1 | right edge, y = 6.0 to 7.6 |
| sfo | Metal2 | right edge, y = 18.7 |
| vpsrc | Metal2 | left edge, y = 17.5 |
| vcasp | Metal3 | left edge, y = 16.9 |
| vcasn | Metal2 | right edge, y = 13.7 |
| vfb | Metal2 | right edge, y = 4.1 |
| vbn | Metal2 | right edge, y = 11.7 |
| vbp | Metal3 | right edge, y = 16.9 |
| vdd | Metal1 | left end of the VDD rail, y = 23.2 |
| vss | Metal1 | left end of the VSS rail, y = 0 |

`out` and `fb` are both on the right edge, where the channel ties them.

### Resizing

The device sizes are named at the top of the script, with `w` summed over fingers as in the schematic. After a change to `xschem/csa.sch`, edit the same sizes in the script and run `signoff run signoff/csa.toml -j 2`. The rows are placed from the cells' outlines, so M2 can change its width, length and number of fingers without other edits (4.5 um / 1 um with one finger, 10 um / 2.2 um with two and 12 um / 2.5 um with four passed DRC and LVS). A large change to another device can still break a spacing rule, which the sign-off DRC reports.

### Sign-off

`signoff run signoff/csa.toml -j 2` runs the kit's KLayout DRC deck, LVS, the extraction, the planted layout fault and the row `csa_gain` on the extracted CSA, with the bias block simulated from its schematic. DRC finds no error, LVS matches, the fault (Cf's top plate left unconnected) is caught by LVS, and the run reports 698.0 um2 of area (`csa.area_um2`) and 46.8 fF of wiring capacitance (`csa.wiring_fF`). The run ends SIGNOFF PASS.

The bench `benches/csa_gain.sp` connects the CSA and its bias block as in the channel, with both loops closed, 460 fF and 1 pA on DET, and the shaper's input resistor and capacitor as the follower's load. A 10 ns current pulse pulls 1640 e (0.263 fC) out of DET. The step at `out` is read between a line through the rest level and a line through Mf's return, both taken to the middle of the pulse, and divided by the charge. The row's window is 170 to 230 mV/fC.

| Corner | Extracted CSA | Schematic CSA |
|---|---|---|
| tt | 186.7 mV/fC | 197.1 mV/fC |
| slow_cold | 172.1 mV/fC | 181.3 mV/fC |
| fast_hot | 198.7 mV/fC | 212.0 mV/fC |

The extracted figures come from the sign-off run above, and the schematic figures from `signoff sim signoff/csa.toml csa_gain --schematic` at each corner. slow_cold has the least margin, because the wcs MIM corner raises Cf by 10% on top of the extracted 0.27 fF.

The planted fault `feedback_plate_open` (`tests/faults/feedback_plate_open.patch`) starts Cf's TopMetal1 strap one space to the right of its top plate, and the run's fault check confirms that LVS catches it.
