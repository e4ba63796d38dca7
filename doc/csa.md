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

Mf is three fingers of 0.15 um / 10 um in deep subthreshold. Its gate voltage for 10 pA is close to zero gate-source voltage and moves by about 330 mV between slow_cold and fast_hot, so `vfb` cannot be a fixed voltage. The bias block builds it from a replica of the input branch at one sixth of its current and at the same current density:

- A 0.75 um / 1 um PMOS on `vpsrc` (one sixth of M2), one 5 um finger of M1 as the replica input device, one finger of M3 on `vcasp`, which holds the replica's fold at the CSA's fold level, and a copy of the M5 sink. The replica input then sits 2.2 to 4.4 mV above `det` over corners (`csa_op`). A 6 um x 6 um cap_cmim from the replica input to its fold damps that small loop.
- Mfr, thirty Mf fingers with their source on the replica input, takes 75 to 102 pA from `vbp` through two mirrors of like devices: four vbp units in series into five 1 um / 4 um diode units, seven of those in series into ten 0.5 um / 2 um PMOS diode units, and ten of those in series into the replica drain. Units of one size in series and in parallel keep the ratio at every corner.
- A 0.15 um / 4 um NMOS follower shifts the replica drain down to the Mfr gate (`vfbr`). Its sink (16 um / 1 um) stays near saturation at the 30 mV gate level of fast_hot and 70 C, which keeps Mfr at 136 mV of drain-source voltage or more there.
- A second, matched follower drives `vfb`, so the amplifier never loads the replica. The two followers' mismatch, about 7 mV, moves I_F by about 20% per sigma. Larger followers drew enough gate current to upset the replica, so this stays as a known limitation.

The replica loop closes through the pair of ports `vfbr` and `vfbr_fb`, which the channel top level ties, so the loop bench can break it there. Each of Mfr's fingers carries about the current of an Mf finger (2.7 against 3.2 pA at tt), which is what the copy of the input level sets.

The replica copies the input level and therefore the process and temperature shift of Mf, but not the gate current of M1. The gate current changes sign with the fold voltage, and a mirror working at 1 pA would need milliseconds to settle. I_F is therefore set with margin over the worst gate current at the fold bias above, and held between two project rows: at least three times the leakage plus gate current (`mf_margin`), and at most 14 pA (`mf_forward`), because the baseline shift after a hit grows by 11 to 14 e for each picoampere of return current (design review, D1 and E1).

## Operating point

The figures below are from `benches/csa_op.sp` (amplifier and bias block together, schematic) in the channel sign-off run of the README, at 27 C. I_F is the current of a copy of Mf with the same gate and source voltages and its drain at VDD; since Mfr runs at a lower drain voltage, the figure at fast_hot and 70 C reads about 10% above the current that the replica sets. The margin is I_F / (1 pA + I_G).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Input current (uA) | 26.2 | 25.8 | 25.1 |
| det (V) | 0.270 | 0.317 | 0.224 |
| out (V) | 0.277 | 0.323 | 0.232 |
| Fold (V) | 0.597 | 0.658 | 0.536 |
| vpsrc (V) | 0.469 | 0.299 | 0.653 |
| vfb (V) | 0.244 | 0.363 | 0.126 |
| Replica input above det (mV) | 3.2 | 2.2 | 4.2 |
| Mfr current (pA) | 81 | 75 | 88 |
| Gate current I_G (pA) | 1.01 | 0.49 | 1.60 |
| Mf forward current I_F (pA) | 9.75 | 8.33 | 11.30 |
| Margin I_F / (I_leak + I_G) | 4.85 | 5.58 | 4.34 |

Over 0, 27 and 70 C at the three corners, I_F runs from 7.85 pA (slow_cold, 0 C) to 13.26 pA (fast_hot, 70 C), and the margin from 4.33 to 6.06.

## Bias block

| Output | Source | Level at tt (op of the wake bench, schematic) |
|---|---|---|
| vbn | four strings of two 2 um / 2 um NMOS diodes in parallel carrying IBIAS; every vbn mirror is a stack of the same unit | 0.285 V |
| vbp | 2 um / 2 um PMOS diode on one vbn unit (1 uA) | 0.694 V |
| vpsrc | 0.15 um / 1 um PMOS diode on one vbn unit (`vpd`), through an NMOS pseudo-resistor into 2.4 pF | 0.469 V |
| vcasp | 10 um / 1 um NMOS diode on four vbp units in series (0.25 uA) | 0.144 V |
| vcasn | 0.5 um / 4 um NMOS diode on four vbp units in series | 0.327 V |
| vbl | 2.5 um / 25 um NMOS diode, fed 1 uA by a 2 um / 8 um PMOS mirror from three strings of three vbn units | 0.427 V |
| vunit | thirteen 1 um / 8 um NMOS diodes fed about 150 nA by eight vbp units in series, 2.4 pF of cap_cmim to VSS only | 0.161 V |
| vhys | its own 1 um / 8 um NMOS diode, fed by a 0.3 um / 40 um PMOS from vbp | 0.161 V |
| vfb | replica described above, 2.4 pF of cap_cmim to VSS | 0.244 V |

The DAC units, the hysteresis unit and the replica each have their own diode and line, so an edge of the discriminator does not reach `vfb` (design review, D2). The DAC line still moves by a few millivolts while a pulse is above threshold, because the units steered to the threshold side enter triode and draw their gate charge from it; it recovers in about 0.7 us (note on the DAC line kick).

The pseudo-resistor is a 0.15 um / 3 um NMOS whose gate is held one Vgs above `vpd` by a 2 um / 1 um NMOS diode fed about 10 nA from vbp. It is about 18 Mohm at tt, 6 Mohm at fast_hot and 56 Mohm at slow_cold, which with 2.4 pF of cap_cmim to VDD places the filter pole between 1 and 11 kHz. It departs from the plan's PMOS of at least 100 Mohm, which ran out of gate headroom at slow_cold (note on the source filter at slow_cold). It must carry the gate leakage of M2, which is why M2 is kept small (4.5 um / 1 um).

The `vbl` diode was 0.3 um / 4 um and alone gave about 46 e of the threshold spread before trim. It is now 2.5 um / 25 um, fed from its own PMOS mirror, and the `vbn` reference is built of the same composite units as its mirrors (note on the baseline spread).

One switch, MPbs, is a thick-oxide `sg13_hv_pmos`: it connects three boost units to the replica drain during the wake hold and must leak only a few picoamperes into it when off. Every other device of the channel is `sg13_lv`.

## Power-down and wake-up

While PD is high, every mirror is off: `vbn`, `vunit` and `vhys` are clamped to VSS, `vbp`, the mirror diode of `vpsrc` and the `vbl` mirror are pulled to VDD, the replica drain is pulled low, and IBIAS is diverted to VSS. A timer capacitor is held discharged.

When PD falls, the mirrors start, and `vpsrc` follows its mirror diode through two bypass switches (one PMOS, one NMOS) across the pseudo-resistor. A current from vbp through a 0.3 um / 20 um PMOS charges the 18 um x 18 um timer capacitor, and the hold signal ends about 10 us after PD falls. During hold `vfb` is pulled to VDD, so Mf ties the input to the output, and three boost units speed up the replica drain. When hold ends, the bypasses open, the pull-up on `vfb` releases, and the `vfb` follower discharges its 2.4 pF, so `vfb` ramps down over several microseconds. The slow ramp limits the charge that Mf injects into the input as it turns off.

The wake-up time is measured by `benches/csa_wake.sp`, which releases PD, runs 1 ms, and reports the last time the output leaves a 3 mV band around its mean level from 950 us to 1 ms. The project row `csa_wake_time` holds it to 50 us.

| Corner | Wake-up after PD falls | Supply current, on | Supply current, PD |
|---|---|---|---|
| tt | 30.6 us | 42.8 uA | 2.0 uA |
| slow_cold | 29.4 us | 40.9 uA | 2.0 uA |
| fast_hot | 20.0 us | 43.2 uA | 2.0 uA |

These come from the channel sign-off run (`csa_wake`, CSA and bias block, schematic); the supply current is that of the CSA and bias block with IBIAS, not of the whole channel.

The supply current in power-down is IBIAS alone, which flows to VSS. It stops only if the reference source is turned off. At ff, 70 C and 1.08 V with bcs passives the output settles 50.6 us after PD (`make crossings`, schematic), because the replica drain settles over about 50 us after the `vfb` ramp and the output dips by about 4 mV; that case is on the pending list (note on the crossings).

## Noise of the channel

The ENC below is the `noise` bench on the whole channel at tt, with the real bias block, from the channel sign-off run (`signoff run signoff/channel.toml`; one bench at a time: `signoff sim signoff/channel.toml noise --corner tt`). The front end is simulated from its schematic and the core from its extracted layout. It is a .noise estimate: the output noise at `sh`, integrated from 1 Hz to 100 MHz, is divided by the peak that the same run gives for 1640 e. The bench groups the device terms by block and adds them in quadrature, and the terms add up to the total.

| Term | Devices | Budget of the plan | 0 C | 27 C | 70 C |
|---|---|---|---|---|---|
| Input device, white | M1 channel noise | 20 e | 12.8 e | 13.8 e | 15.3 e |
| Input device, 1/f | M1 flicker | 28 e | 18.9 e | 20.4 e | 22.7 e |
| Input device, gate current | M1 gate shot noise | 4 e | 8.7 e | 9.3 e | 10.2 e |
| Current source | M2 | 9 e | 24.5 e | 27.0 e | 31.1 e |
| Reset | Mf | 14 e | 11.3 e | 11.6 e | 12.2 e |
| Rest of the CSA | cascodes, output sink, follower | | 13.7 e | 15.5 e | 18.4 e |
| Bias block | mirrors, pseudo-resistor, `vfb` replica | 3 e | 14.9 e | 15.8 e | 17.6 e |
| Shaper | OTA and rppd resistors | 2 e | 6.1 e | 6.2 e | 6.4 e |
| Leakage | 1 pA shot noise | 3 e | 3.0 e | 3.0 e | 3.0 e |
| Other blocks | core, test buffer, latch | | 0.6 e | 0.6 e | 0.7 e |
| Total | | 40 e | 42.2 e | 45.8 e | 51.6 e |

The current source M2 is the largest term, because it was made short to keep its gate leakage small (note on the source's gate leakage), and its gm is close to a quarter of the input device's. The bias block's share comes mainly from the pseudo-resistor and the diodes behind `vpsrc`. The total meets the specification's 100 e and the 60 e stretch row at every corner and temperature run, from 40.4 e (slow_cold, 0 C) to 54.7 e (fast_hot, 70 C).

## Known limitations

- The open-loop gain at rest is lowest at fast_hot, because the output rests near 0.2 V and the load cascode is at the edge of saturation; it rises as the output moves up with a signal. The loop bench `csa_loop` gives the phase margin in the channel (README, results).
- The two followers of the replica are small (0.15 um / 4 um) and their mismatch, about 7 mV, moves I_F by about 20% per sigma. The margin rows are met at every corner, but a channel at the edge of that spread sits nearer the 14 pA limit or the margin of three.
- At ff, 70 C and 1.08 V with bcs passives the CSA settles 50.6 us after PD against the project's 50 us (`make crossings`), on the pending list.
- The transconductance of M2 is about a quarter of that of M1, above the target of one fifth, so M2 is the largest noise term.

## Layout

The CSA is drawn as one cell, `csa`, by the Magic script `layout/csa.tcl`. Every device comes from the kit's generators (`sg13g2::sg13_lv_nmos_draw`, `sg13g2::sg13_lv_pmos_draw` and `sg13g2::cap_cmim_draw`) as a cell of its own, and the script wires them with explicit boxes and labels every port on metal in the top cell. `make layout` writes `build/gds/csa.gds` (not committed), and `make layout-png` redraws the picture below. The cell is 29.3 um by 23.0 um.

![Layout of the CSA](csa.png)

### Floorplan

From the bottom up the cell holds the VSS rail, Mf, the two capacitors with the DET wire along their top edge, the NMOS row, a routing channel and the PMOS row under the VDD rail.

Mf is drawn as three single-finger devices of 0.3 um / 20 um stacked above the VSS rail, sources on the left and drains on the right, and LVS merges them into the schematic's three-finger device. Cinj and Cf sit on one Metal5 bottom plate right above the Mf sources, their TopMetal1 top plates one TopMetal1 space apart. Cinj's top plate runs down to the bottom edge. Cf's runs along the cell to a via stack on the Mf drains and on to the `fb` port, so the feedback loop of Cf, that strap and Mf is about 21 um by 5 um, set by the 20 um length of Mf.

The NMOS row holds M1 in its ring at the left, M4, and the sink. M5a to M5d are one four-finger strip with a common gate, whose inner diffusions are the nodes between the units. The PMOS row holds M2 above M1, M3 above M4 and M7a with M7b as one two-finger strip, all in one n-well on VDD, and M6 in its own n-well 1.8 um further right, tied to `sfo` by a tap above it. The channel between the rows carries `fold` and `out` on Metal3, and `vcasp` and `vbp` on one Metal3 track that is split between the left and right edges.

### Input device and DET

M1 has six 5 um fingers with their gates joined at the bottom, inside a ring of p+ substrate tap on VSS. Its sources rise to the ring's top side, and its drains leave over the ring on Metal2. The bottom side of the ring is part of the NMOS row's VSS rail.

DET enters on Metal2 at the left edge and runs straight for 4.6 um, most of it under the bottom plate, to a via stack that reaches the plate. On the way it takes in the Mf sources. A 1.2 um Metal2 stub rises from the stack to the gate strap of M1's middle finger. No other signal runs over DET or beside it. The extracted netlist (`signoff extract signoff/csa.toml csa`, which writes `build/extracted/csa.spice`) holds 6.57 fF of wiring capacitance on `det`:

| Other net | Capacitance |
|---|---|
| vss | 4.92 fF |
| fold | 0.84 fF |
| inj | 0.29 fF |
| fb | 0.26 fF |
| vfb | 0.22 fF |
| all others | 0.03 fF |
| Total | 6.57 fF |

The 0.26 fF to `fb` lies in parallel with Cf. About half of it is Cf's own plate fringe, which the kit's model leaves to the extraction (0.13 fF in Magic's extraction of a lone 1.77 um cap_cmim), and the rest is the top plate strap where it crosses the 0.6 um margin of the bottom plate. It makes the gain about 5% lower on the extracted CSA than on the schematic.

### Ports

Places are given in the cell's own coordinates, in um, with the origin on the VSS rail at the left edge. The cell spans x = 0 to 29.35 and y = -0.18 to 22.78.

| Port | Layer | Place |
|---|---|---|
| det | Metal2 | left edge, y = 7.2 |
| inj | TopMetal1 | bottom edge, x = 2.2 to 3.8 |
| out | Metal3 | right edge, y = 15.5 |
| fb | TopMetal1 | right edge, y = 5.2 to 6.8 |
| sfo | Metal2 | right edge, y = 17.9 |
| vpsrc | Metal2 | left edge, y = 16.6 |
| vcasp | Metal3 | left edge, y = 16.0 |
| vcasn | Metal2 | right edge, y = 12.9 |
| vfb | Metal2 | right edge, y = 4.1 |
| vbn | Metal2 | right edge, y = 10.9 |
| vbp | Metal3 | right edge, y = 16.0 |
| vdd | Metal1 | left end of the VDD rail, y = 22.3 |
| vss | Metal1 | left end of the VSS rail, y = 0 |

`out` and `fb` are both on the right edge, where the channel ties them.

### Resizing

The device sizes are named at the top of the script, with `w` summed over fingers as in the schematic. After a change to `xschem/csa.sch`, edit the same sizes in the script and run `signoff run signoff/csa.toml -j 2`. The rows are placed from the cells' outlines, so M2 can change its width, length and number of fingers without other edits (4.5 um / 1 um with one finger, 10 um / 2.2 um with two and 12 um / 2.5 um with four passed DRC and LVS). A large change to another device can still break a spacing rule, which the sign-off DRC reports.

### Sign-off

`signoff run signoff/csa.toml -j 2` runs the kit's KLayout DRC deck, LVS, the extraction and the row `csa_gain` on the extracted CSA, with the bias block simulated from its schematic. DRC finds no error, LVS matches, and the run reports 673.6 um2 of area (`csa.area_um2`) and 51.5 fF of wiring capacitance (`csa.wiring_fF`). The run ends SIGNOFF OPEN: `csa_gain` is met at every corner, but signoff holds a row to the schematic while any block of its bench has no layout, and the bias block has none yet. That item is on the pending list.

The bench `benches/csa_gain.sp` connects the CSA and its bias block as in the channel, with both loops closed, 460 fF and 1 pA on DET, and the shaper's input resistor and capacitor as the follower's load. A 10 ns current pulse pulls 1640 e (0.263 fC) out of DET. The step at `out` is read between a line through the rest level and a line through Mf's return, both taken to the middle of the pulse, and divided by the charge. The row's window is 170 to 230 mV/fC.

| Corner | Extracted CSA | Schematic CSA |
|---|---|---|
| tt | 187.2 mV/fC | 197.1 mV/fC |
| slow_cold | 172.9 mV/fC | 181.3 mV/fC |
| fast_hot | 200.4 mV/fC | 212.0 mV/fC |

The extracted figures come from the sign-off run above, and the schematic figures from `signoff sim signoff/csa.toml csa_gain --schematic` at each corner. slow_cold has the least margin, because the wcs MIM corner raises Cf by 10% on top of the extracted 0.26 fF.

The planted fault `feedback_plate_open` (`tests/faults/feedback_plate_open.patch`) starts Cf's TopMetal1 strap one space to the right of its top plate, and the run's fault check confirms that LVS catches it.
