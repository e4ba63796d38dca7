# kosa-pulse datasheet

kosa-pulse is one photon-counting pixel channel, delivered as a hard macro on IHP SG13G2 for the detector chip of a medical X-ray imager. It integrates the charge of one detector pixel in a charge-sensitive amplifier, shapes it with a CR-RC filter of about 1 us peaking time, and compares it with a global threshold that a 5-bit trim DAC shifts per channel. The first crossing sets a hit latch, and a small digital counter (`kosa_count`) counts the hits, clears the latch and holds the channel's configuration.

```
          INJ ──┤├── Cinj 5 fF
                 │
 DET ────────────●── CSA ── SF ── Rs,C1 ──▶ SHAPER (OTA, Rf‖C2) ── sh ──┬── CORE (disc + tdac) ── dout ── LATCH ── HIT ──▶ kosa_count
 460 fF, 1 pA        │ Cf 5 fF, Mf                         ▲ vbl         │        ▲ VTH    ▲ TRIM[4:0]              ▲ CLR, PD     │ CLR, PD, TRIM
 (detector)          │ folded cascode                                      └── TBUF ── SHOUT                                      ◀──┘
 IBIAS ── BIAS ── mirrors, filtered source gate, cascodes, vfb replica, vbl, DAC unit and hysteresis lines, PD and wake timing ── every block
```

## Sources of the figures

Every figure in this datasheet names its source and the run that made it.

- Extracted layout: the CSA, the shaper and the core (discriminator and trim DAC), drawn by `layout/csa.tcl`, `layout/shaper.tcl` and `layout/core.tcl` and extracted by Magic with their capacitance. Every whole-channel figure simulates these three netlists.
- Schematic: the xschem leaves that are not drawn yet (latch, test buffer, bias block), simulated in ngspice, with the kit's estimated wire loads between blocks.
- Model: the Python model in `kosa_pulse/model.py`, whose parameters come from block simulations at the same corner.

Unless a row says otherwise, the run is the channel sign-off run, `signoff run signoff/channel.toml`, which continuous integration repeats on every change; the figures below are from its run of 24 December 2026 (the run of 23 December gave the same figures for every bench but `csa_op`, `csa_wake` and `twopulse`, whose decks changed). The corners are tt (1.2 V, 27 C), slow_cold (ss transistors, wcs passives, 1.08 V, 0 C) and fast_hot (ff transistors, bcs passives, 1.32 V, 70 C). To repeat one figure, run one bench at one corner, for example `signoff sim signoff/channel.toml noise --corner tt`.

## Pins

| Pin | Direction | Level or range | Function |
|---|---|---|---|
| DET | input | 0.27 V DC at tt; 0.20 to 0.33 V over corners and 0 to 70 C | detector node. A photon pulls charge out of it |
| INJ | input | falling step of up to 110 mV | test charge through Cinj (5 fF nominal). A falling step injects charge as a photon does |
| VTH | input | 0.15 to 0.45 V | global threshold, set below the rest level of `sh` |
| IBIAS | input | 2 uA into the pin | reference current, diverted to VSS in power-down |
| TRIM[4:0] | input | CMOS | trim code. 16 is the centre, and a higher code raises the threshold |
| PD | input | CMOS | 1 powers the channel down. Hold it at 1 while VDD ramps up |
| CLR | input | CMOS | 1 clears the hit latch and wins over a set |
| HIT | output | CMOS | set by the rising edge of the discriminator output, drives 50 fF |
| SHOUT | output | 0.15 to 0.6 V | buffered shaper output for test, drives 2 pF |
| VDD, VSS | supply | 1.08 to 1.32 V | shared with the counter logic |

In a pixel, TRIM, PD and CLR come from `kosa_count` (section Counter logic), and HIT goes to it.

DET rests a few millivolts below the CSA output. Its level is `det_v` of the bench `csa_op`, with PD low and 460 fF and 1 pA drawn out of DET: 0.271 V at tt and 27 C, 0.334 V at slow_cold and 0 C and 0.198 V at fast_hot and 70 C, which are also the extremes over 0, 27 and 70 C at the three corners (`signoff sim signoff/channel.toml csa_op --corner CORNER --samples 0`, run of 24 December 2026; extracted CSA, schematic bias block).

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V, logic switching on the same supply |
| Temperature | 0 to 70 C |
| Detector | 460 fF with 1 pA of leakage |
| Reference current IBIAS | 2 uA |
| Threshold VTH | 600 e below the rest level of `sh` for the figures below, set at the operating temperature |
| Counter clock | 5 MHz |

## Performance

| Figure | Limit | tt | Range over corners | Source | Bench |
|---|---|---|---|---|---|
| ENC at 460 fF (.noise estimate) | at most 100 e rms, stretch 60 | 41.5 e at 27 C | 37.1 to 46.9 e over 0, 27 and 70 C | extracted CSA, shaper and core; bias, latch, test buffer schematic | `noise` |
| Charge sensitivity at `sh` | 400 to 600 mV/fC | 458 mV/fC | 423 to 487 mV/fC | extracted CSA, shaper and core; bias, latch, test buffer schematic | `gain` |
| Integral nonlinearity, 330 to 3300 e | at most 3% | 0.064% | tt only | extracted CSA, shaper and core; bias, latch, test buffer schematic | `linearity` |
| 1640 e at a 600 e threshold sets HIT | hit | 1 | 1 at every corner | extracted CSA, shaper and core; bias, latch, test buffer schematic | `fe55` |
| False hits in 20 us, 20 mV square wave at 5 MHz on VDD, codes 0, 16 and 31 | none | 0 | 0 at every corner | extracted CSA, shaper and core; bias, latch, test buffer schematic | `ripple` |
| Power from VDD and IBIAS, quiet channel | at most 100 uW | 77.5 uW | tt only | extracted CSA, shaper and core; bias, latch, test buffer schematic | `power` |
| Time walk, 1000 to 3300 e | at most 300 ns (stretch) | 226 ns | 213 to 265 ns | extracted CSA, shaper and core; bias, latch, test buffer schematic | `walk` |
| INJ sensitivity against a DET pulse | within 5% | -0.01% | -0.55 to -0.01% | extracted CSA, shaper and core; bias, latch, test buffer schematic | `gain` |
| Cinj, from the INJ step's charge | 5 fF nominal | 5.28 fF | 4.82 to 5.78 fF | extracted CSA, shaper and core; bias, latch, test buffer schematic; 0.30 fF of it is wiring between DET and INJ | `gain` |
| Phase margin of the CSA, shaper, test buffer and `vfb` replica loops | at least 45 deg | 67.6, 95.4, 77.8, 59.9 deg | at least 65.9, 89.0, 77.2, 59.9 deg | extracted CSA, shaper and core; bias, latch, test buffer schematic | `csa_loop`, `shaper_loop`, `tbuf_loop`, `replica_loop` |

![Pulse at sh for 330, 1640 and 3300 e at the three corners](plots/pulse_sh.png)

![ENC over temperature at the three corners](plots/enc_temperature.png)

The plots are made by `make plots` (`kosa_pulse/plots.py`) from `signoff sim` runs of the `linearity` and `noise` benches. The committed plots were made with the front end on its schematic and the core extracted, before the CSA and the shaper were drawn, and have not been remade since.

The model (`kosa_pulse/model.py`) takes its parameters from block simulations at each corner and predicts the sensitivity at 330, 1640 and 3300 e. Its largest error against the whole channel on transistors is 1.12% at tt, 0.94% at slow_cold and 1.94% at fast_hot (limit 5%, bench `model` in the channel sign-off run). The model's baseline shift 10 us after 3300 e is 89.3, 88.2 and 94.0 e at the three corners, against 87.8 to 95.2 e on transistors (section Rate behaviour). The parameters and equations are in the design note *Channel model and trim procedure*.

## Threshold dispersion and trim

Each channel's threshold differs from the global VTH by its own offset, mostly that of the shaper's baseline and of the discriminator. The trim DAC shifts the threshold by about 20 to 22 e per code at tt (channel sign-off run), and code 16 is the centre.

| Figure | Before trim | After trim | Source | Run |
|---|---|---|---|---|
| Dispersion, 16 mismatch samples at tt, DC trip points | 40.7 e rms | 6.1 e rms (limit 20) | extracted CSA, shaper and core; bias, latch, test buffer schematic, mismatch in every device | `trim` in the channel sign-off run |
| Dispersion, 1000 channels, fitted 50% points of s-curves through Cinj | 26.1 e rms | 6.0 e rms | model at tt, offsets drawn with the 26.3 e rms that an earlier `trim` run measured with the front end on its schematic | `make trim-model` (`python3 -m kosa_pulse.trim_model`, seed 1) |

On the model the codes picked are 11 to 21. The model's channels have ideal DAC units, and the transistor figure rests on 16 samples, so the two figures after trim agree only roughly.

![S-curves and thresholds before and after trim on the model](plots/trim_model.png)

The codes picked on transistors are 8 to 16, so the DAC keeps at least 8 codes of range at each end. The search simulates codes 0, 16 and 31 and the five codes about the one nearest 600 e in each sample, which for a monotonic DAC gives the code that the trim procedure picks from all 32 (note on the trim search on the extracted front end). The largest threshold step between adjacent codes of the drawn core is 2.31 mV over 16 mismatch samples (limit 4.4 mV, `core_dc` in `signoff run signoff/core.toml`, extracted layout), and the LSB is 1.58 mV at tt, 1.47 mV at slow_cold and 1.87 mV at fast_hot (`signoff sim signoff/core.toml core_dc --samples 0`, extracted layout).

## Production trim

The trim procedure is `python3 -m kosa_pulse.trim_model`, which runs the same steps on the model. On a tester, trim each channel as follows.

1. Power the chip, release PD and wait for the wake-up (section Wake-up after power-down).
2. Bring the chip to its operating temperature, because the rest level of `sh` moves by +0.077 mV/K (section Baseline and temperature), and set VTH there.
3. For each code, load TRIM through the counter's configuration register, clear the counter, and apply a fixed number of falling INJ steps, each injecting the target charge through Cinj, with the counter counting hits.
4. Scan the INJ amplitude over the range around the target to get an s-curve of hits against charge for each code.
5. Fit each s-curve with an error function. Its 50% point is the threshold of that code, and its width is the channel's noise.
6. Pick the code whose threshold is nearest the target. A tie goes to the code with the higher threshold.
7. Load the picked code and keep it in the configuration register while the chip runs.

INJ refers charge to Cinj, which moves by about 9% with the capacitor corner, so a tester that needs an absolute charge must calibrate Cinj, for example with a 55Fe line (1640 e).

## Wake-up after power-down

While PD is 1 the channel draws only IBIAS (2.0 uA, which flows to VSS). When PD falls, the bias block holds the reset transistor on for about 10 us, then ramps its gate down, and the CSA settles. The counter holds CLR for 256 clocks (51.2 us at 5 MHz) after PD falls and after reset is released, so no false hit is counted during the wake.

| Figure | tt | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|
| CSA output within 3 mV of its final level after PD falls (limit 50 us) | 33.8 us | 45.3 us | 31.5 us | extracted CSA, schematic bias block | `csa_wake` |
| Supply current of CSA and bias, on | 51.6 uA | 48.4 uA | 53.3 uA | extracted CSA, schematic bias block | `csa_wake` |
| Supply current in power-down | 2.0 uA | 2.0 uA | 2.0 uA | extracted CSA, schematic bias block | `csa_wake` |
| 800 e after PD release and a clear at 50 us sets HIT, codes 0, 16 and 31 | 1 | 1 | 1 | extracted CSA, shaper and core; bias, latch, test buffer schematic | `wake` |

At ss, 0 C and 1.08 V with bcs passives the drawn CSA settles in 53.2 us (`make crossings`, extracted CSA), over the 50 us that the counter's hold covers; it is on the pending list.

At power-up, hold PD at 1 until VDD is within 1.08 to 1.32 V, then release it, as the counter's reset does. With PD low through a slow VDD ramp, the wake timer ends its hold while VDD is still far below 1.08 V, before the CSA and the `vfb` replica have their operating point. The CSA is then still saturated when the counter's hold ends, and the channel misses photons (failing after a 100 us ramp at tt in a one-off run of the whole channel with the extracted CSA, shaper and core; note on power-up with PD low).

## Rate behaviour

After each photon the reset transistor returns the CSA output at a constant current of about 10 pA, and the shaper's baseline stays raised until the return ends. A second photon that arrives in that time sees a threshold raised by the baseline shift. The `twopulse` bench injects 3300 e, clears the latch, and injects 1000 e 10 us later.

| Figure | Limit | tt | Range over corners | Source | Bench |
|---|---|---|---|---|---|
| Second pulse sets HIT, codes 0, 16 and 31 | 1 | 1 | 1 at every corner | extracted CSA, shaper and core; bias, latch, test buffer schematic | `twopulse` |
| Baseline shift 10 us after 3300 e, worst code | at most 200 e | 101.6 e | 63.3 to 101.6 e | extracted CSA, shaper and core; bias, latch, test buffer schematic | `twopulse` |
| `vfb` excursion after 3300 e, peak to peak | at most 2 mV | 0.19 mV | 0.06 to 0.19 mV | extracted CSA, shaper and core; bias, latch, test buffer schematic | `twopulse` |
| Reset transistor's forward current | at most 14 pA | 9.64 pA | 5.49 to 11.16 pA over 0, 27 and 70 C; 3.61 to 13.96 pA over the 96 mismatch samples at slow_cold and fast_hot | extracted CSA, schematic bias block | `csa_op` |

## Baseline and temperature

VTH is an absolute voltage, while the rest level of `sh` moves with temperature. At tt the rest level is 0.4254 V at 0 C, 0.4273 V at 27 C and 0.4308 V at 70 C, a coefficient of +0.077 mV/K, which is +0.98 e/K at that corner's sensitivity (`signoff sim signoff/channel.toml baseline --corner tt`, schematic front end, extracted core). Set VTH and trim at the temperature at which the chip runs.

## Counter logic

`kosa_count` (`rtl/kosa_count.sv`) is the channel's digital side, clocked at 5 MHz from the pixel's own supply. It synchronises HIT with two flip-flops, counts its rising edges into a 12-bit saturating counter while `count_en` is high, and drives CLR, PD and TRIM into the channel. After every hit it holds CLR for 40 clocks (8 us), whether or not the hit was counted, so a hit that arrives while `count_en` is low can never leave the latch set. It also holds CLR during reset, while PD is 1, and for 256 clocks (51.2 us) after PD falls and after reset is released. Reset puts PD at 1 and TRIM at 16. The design note *Counter logic* gives every rule and the testbench cases.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | input | 1 | 5 MHz clock, every register on its rising edge |
| `rst_n` | input | 1 | reset, active low, asserted asynchronously and released through a two-flop synchroniser |
| `hit` | input | 1 | HIT from the channel |
| `count_en` | input | 1 | 1 lets a rising edge of HIT increment the counter |
| `cfg_in` | input | 1 | serial configuration data, {PD, TRIM[4:0]} with PD first |
| `cfg_shift` | input | 1 | 1 shifts `cfg_in` into the configuration shift register |
| `cfg_load` | input | 1 | strobe that copies the shift register into the shadow register |
| `read_load` | input | 1 | copies the count into the readout register and starts a new count |
| `read_shift` | input | 1 | 1 shifts the readout register towards `read_out` |
| `read_out` | output | 1 | serial count, MSB first |
| `clr` | output | 1 | CLR of the channel |
| `pd` | output | 1 | PD of the channel |
| `trim` | output | 5 | TRIM[4:0] of the channel |

| Register | Bits | Reset value | Function |
|---|---|---|---|
| `count` | 12 | 0 | photon count, saturates at 4095 |
| `read_data` | 12 | 0 | readout shift register |
| `cfg_data` | 6 | PD 1, TRIM 16 | configuration shift register |
| `pd`, `trim` | 1 + 5 | 1, 16 | shadow register that drives the channel |
| `dead` | 6 | 0 | clocks left in the clear after a hit |
| `wake` | 9 | 256 | clocks left in the hold after PD falls or reset is released |

Because reset leaves PD at 1, you power the channel up by shifting in PD = 0 with the trim code and strobing `cfg_load`; CLR then falls 256 clocks later.

| Figure | Limit | Result | Source | Bench |
|---|---|---|---|---|
| One 3300 e photon after a VDD ramp and reset release gives exactly one count, counter acting through `d_cosim` | 1 | 1 at tt, slow_cold and fast_hot | extracted CSA, shaper and core; bias, latch, test buffer schematic, RTL in Icarus | `count` |
| Mismatches of the self-checking testbench against its model, RTL and gates | 0 | 0 | RTL and gate netlist in Icarus | `logic` |
| Outputs unknown after reset | 0 | 0 | RTL and gate netlist in Icarus | `logic_reset` |
| Worst setup slack, slow and fast Liberty corners, 5% derate | at least 0 ns | 9.635 ns | routed layout, OpenRCX parasitics | `flow` |
| Worst hold slack, slow and fast Liberty corners, 5% derate | at least 0 ns | 0.115 ns | routed layout, OpenRCX parasitics | `flow` |
| Routing and DRC violations, fill included | 0 | 0 | routed layout, kit's DRC decks | `flow` |

## Area

| Part | Area | Source |
|---|---|---|
| Core (discriminator and trim DAC) | 3491 um2 | drawn layout, `signoff run signoff/core.toml` (SIGNOFF PASS) |
| CSA | 698 um2 | drawn layout, `signoff run signoff/csa.toml` (SIGNOFF PASS) |
| Shaper, with its MIM capacitors | 9485 um2 | drawn layout, `signoff run signoff/shaper.toml` (SIGNOFF PASS) |
| Latch, test buffer, bias block | about 27,970 um2, estimate (latch 51, test buffer 2047, bias block 25,868) | device areas of the schematic (`make area`), scaled by the drawn core's ratio of layout to gate area (10.2); the bias block's thick-oxide supply switch alone has 1600 um2 of gate |
| MIM capacitors of the bias block (source filter, `vfb`, timer) | 5232 um2 of plates, estimate | schematic; MIM lies between Metal5 and TopMetal1 and can be placed over the devices |
| Analog channel | about 41,640 um2, estimate, with the bias block's MIM placed over its devices | sum of the rows above |
| Counter `kosa_count` | 5568 um2 of cells (248 cells) in a 160 um by 160 um block | routed layout of `flow` |

The core, the CSA and the shaper are drawn; the latch, the test buffer and the bias block are not, so their area and the channel's are estimates. The CSA's and the shaper's drawn areas are 61% and 87% of what the same estimate gives for them (1141 and 10,848 um2). The counter's block is set by the stock flow's core utilisation of 30% and its power ring, not by the cells.

![Layout of the core](core.png)

![Layout of the CSA](csa.png)

![Layout of the shaper](shaper.png)

## Known limitations

- The reset transistor's forward current is less than three times the CSA's input current at rest (leakage and the input device's gate current) at fast_hot and 70 C, where the margin is 2.80, and in some mismatch samples, down to 2.31 at slow_cold and 0 C (project rows `mf_margin` and `mf_margin_mismatch`, at least 3; channel sign-off run, extracted CSA). Both are on the pending list. Every other row of the channel run is met at every corner.
- At ss, 0 C and 1.08 V with bcs passives the CSA settles 53.2 us after PD falls (`make crossings` of 24 December 2026, extracted CSA), 3.2 us later than the 50 us that the counter's hold covers. It is on the pending list.
- ENC is a .noise estimate. The devices are silent in transient runs.
