# Crossings of the ranges

The three corners of the specification move process, temperature, supply and passives together: slow_cold pairs ss silicon, 0 C and 1.08 V with wcs passives, and fast_hot pairs ff silicon, 70 C and 1.32 V with bcs passives. A block can also fail where these ranges cross the other way, for example fast silicon at the low supply, or fast passives with slow transistors. Each block's shortest bench is therefore run once at four crossings. These runs are not part of continuous integration, and no row of the specification reads them.

| Corner | Process | Supply | Temperature | Passives (res, cap, hbt) |
|---|---|---|---|---|
| `ss_cold_low_wcs` | ss | 1.08 V | 0 C | wcs (the same as slow_cold) |
| `ff_hot_low_bcs` | ff | 1.08 V | 70 C | bcs |
| `ss_cold_low_bcs` | ss | 1.08 V | 0 C | bcs |
| `ff_hot_high_wcs` | ff | 1.32 V | 70 C | wcs |

## Running the crossings

The corners and benches are in `benches/crossings.toml`, which sits outside `signoff/` so that CI does not pick it up. To run every bench at every crossing (about two minutes on two cores), use:

```
make crossings
```

This runs `signoff sim benches/crossings.toml BENCH... --corner ss_cold_low_wcs,ff_hot_low_bcs,ss_cold_low_bcs,ff_hot_high_wcs -j 2 --out build/crossings` and fails while a row of that configuration is missed. To run one bench at one crossing, use:

```
signoff sim benches/crossings.toml csa_wake --corner ss_cold_low_bcs --out build/crossings_csa_wake
```

Rerun the crossings whenever a leaf changes, in particular the bias block.

## Results

Every figure below was printed by `signoff sim benches/crossings.toml BENCH --corner CORNER` on the schematic netlists (xschem leaves with the kit's estimated wire loads). The block benches drive their block from the bench's own stand-ins for the bias, except `csa_op`, `csa_wake` and the loop benches, which use the real bias block, and `fe55`, which is the whole channel.

| Block | Bench | Figure | ss_cold_low_wcs | ff_hot_low_bcs | ss_cold_low_bcs | ff_hot_high_wcs |
|---|---|---|---|---|---|---|
| CSA and bias | `csa_op` | Mf forward current over leakage plus gate current (`mf_margin`, at least 3) | 8.65 | 13.3 | 8.65 | 15.3 |
| | | Input device gate current (`ig_pa`) | 0.34 pA | 2.00 pA | 0.34 pA | 1.80 pA |
| | | Mf forward current (`mf_forward_pa`) | 11.6 pA | 40.0 pA | 11.6 pA | 42.7 pA |
| | | Input device current (`input_ua`) | 18.2 uA | 23.2 uA | 18.2 uA | 25.9 uA |
| | `csa_wake` | Settling after PD falls (`wake_us`, at most 50 us) | 29.0 us | 18.7 us | **91.3 us** | 23.3 us |
| | | Supply current once awake (`supply_on_ua`) | 20.3 uA | 32.2 uA | 20.4 uA | 35.5 uA |
| | `csa_loop` | Phase margin (`pm_deg`, at least 45) | 62.2 deg | 81.0 deg | 64.7 deg | 77.0 deg |
| Shaper | `shaper_step` | Peak of 1640 e (`peak_1640_mv`) | 121.1 mV | 119.0 mV | 119.3 mV | 120.8 mV |
| | | Peaking time of 1640 e (`tpeak_1640_ns`) | 1059 ns | 757 ns | 735 ns | 1087 ns |
| | `shaper_offset` | Offset of `sh` against `vbl` (`offset_mv`) | 0.22 mV | -0.36 mV | 0.22 mV | -0.37 mV |
| | `shaper_loop` | Phase margin (`pm_deg`, at least 45) | 71.6 deg | 65.1 deg | 66.7 deg | 70.2 deg |
| Test buffer | `tbuf_step` | Fall and rise, 225 to 425 mV (`fall_ns`, `rise_ns`) | 284, 283 ns | 292, 305 ns | 283, 283 ns | 291, 302 ns |
| | | Overshoot (`overshoot_mv`) | 0.48 mV | 1.22 mV | 0.49 mV | 1.26 mV |
| | `tbuf_dc` | Error at 150 and 600 mV (`err_150_mv`, `err_600_mv`) | 3.4, -6.3 mV | 1.3, -8.4 mV | 3.4, -6.3 mV | 1.3, -8.4 mV |
| | `tbuf_loop` | Phase margin (`pm_deg`, at least 45) | 79.0 deg | 77.5 deg | 78.9 deg | 77.4 deg |
| Latch | `latch_edge` | Steps with HIT wrong (`failures`, row `latch_sequence`) | 0 | 0 | 0 | 0 |
| | | Set delay (`set_delay_ns`) | 0.81 ns | 0.50 ns | 0.80 ns | 0.36 ns |
| Core | `core_step` | Delay of `dout` after a 30 mV crossing (`delay_ns`) | 109 ns | 127 ns | 109 ns | 141 ns |
| | `core_dc` | LSB (`lsb_mv`) | 1.47 mV | 1.93 mV | 1.47 mV | 1.88 mV |
| | | Hysteresis at code 16 (`hyst_mv`) | 2.33 mV | 2.03 mV | 2.33 mV | 2.15 mV |
| | | Centre of code 16 against 0.45 V (`centre_16_mv`) | -0.09 mV | 0.63 mV | -0.09 mV | 1.40 mV |
| Channel | `fe55` | 1640 e from DET sets HIT at 600 e (`hit`) | 1 | 1 | 1 | 1 |
| | | 1640 e through INJ sets HIT (`inj_hit`) | 1 | 1 | 1 | 1 |
| | | Pulse height of 1640 e at `sh` (`sh_amp_v`) | 118.6 mV | 129.7 mV | 141.8 mV | 109.0 mV |

The pulse heights of `fe55` correspond to 451, 494, 540 and 415 mV/fC. The sensitivity window is 400 to 600 mV/fC, so fast transistors with wcs passives come within 4% of its lower end, and slow transistors with bcs passives stay 10% below its upper end.

## Cases found at the crossings

The latch bench first reported 4 failures at each crossing at 1.08 V, and 2 at tt. The latch flipped on a falling `dout` edge with no set pulse, because the bench ran with trapezoidal integration and 5 ns steps across 1 ns edges. The bench now uses gear integration, as every other transient bench does, and reports no failure at the three corners and the four crossings. The row `latch_sequence` keeps this case (see the note *Latch bench flipped by the integration method*).

The CSA misses its wake row at ss, 0 C and 1.08 V with bcs passives, where it takes 91.3 us against 50 us. The cause lies in the slow settling of the filtered source gate after power-down, described in the note *CSA wake held up by the filtered source gate*. The row `csa_wake_time` of the crossings configuration stays missed, and the case stays on the pending list until the bias block's wake sequence is mended.
