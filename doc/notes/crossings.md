# Crossings of the ranges

The three corners of the specification move process, temperature, supply and passives together: slow_cold pairs ss silicon, 0 C and 1.08 V with wcs passives, and fast_hot pairs ff silicon, 70 C and 1.32 V with bcs passives. A block can also fail where these ranges cross the other way, for example fast silicon at the low supply, or fast passives with slow transistors. Each block's shortest bench is therefore run once at four crossings. These runs are not part of continuous integration, and no row of the specification reads them.

| Corner | Process | Supply | Temperature | Passives (res, cap, hbt) |
|---|---|---|---|---|
| `ss_cold_low_wcs` | ss | 1.08 V | 0 C | wcs (the same as slow_cold) |
| `ff_hot_low_bcs` | ff | 1.08 V | 70 C | bcs |
| `ss_cold_low_bcs` | ss | 1.08 V | 0 C | bcs |
| `ff_hot_high_wcs` | ff | 1.32 V | 70 C | wcs |

## Running the crossings

The corners and benches are in `benches/crossings.toml`, which sits outside `signoff/` so that CI does not pick it up. To run every bench at every crossing, four runs at a time, use:

```
make crossings
```

This runs `signoff sim benches/crossings.toml BENCH... --corner ss_cold_low_wcs,ff_hot_low_bcs,ss_cold_low_bcs,ff_hot_high_wcs -j 4 --out build/crossings` and fails while a row of that configuration is missed. To run one bench at one crossing, use:

```
signoff sim benches/crossings.toml csa_wake --corner ss_cold_low_bcs --out build/crossings_csa_wake
```

Rerun the crossings whenever a leaf changes, in particular the bias block.

## Results

Every figure below was printed by `make crossings` (`signoff sim benches/crossings.toml BENCH --corner CORNER`) on the schematic netlists of the xschem leaves, with the kit's estimated wire loads, and on the extracted netlist of the drawn core. The block benches drive their block from the bench's own stand-ins for the bias, except `csa_op`, `csa_wake` and the loop benches, which use the real bias block, and `fe55`, which is the whole channel.

| Block | Bench | Figure | ss_cold_low_wcs | ff_hot_low_bcs | ss_cold_low_bcs | ff_hot_high_wcs |
|---|---|---|---|---|---|---|
| CSA and bias | `csa_op` | Mf forward current over leakage plus gate current (`mf_margin`, at least 3) | 5.16 | 3.96 | 5.16 | 4.74 |
| | | Input device gate current (`ig_pa`) | 0.52 pA | 2.02 pA | 0.52 pA | 1.80 pA |
| | | Mf forward current (`mf_forward_pa`, at most 14 pA) | 7.85 pA | 12.0 pA | 7.85 pA | 13.3 pA |
| | | Input device current (`input_ua`) | 25.3 uA | 23.5 uA | 25.3 uA | 26.2 uA |
| | `csa_wake` | Settling after PD falls (`wake_us`, at most 50 us) | 29.4 us | **50.6 us** | 36.5 us | 18.8 us |
| | | Supply current once awake (`supply_on_ua`) | 40.9 uA | 39.3 uA | 40.9 uA | 43.2 uA |
| | `csa_loop` | Phase margin (`pm_deg`, at least 45) | 63.8 deg | 79.6 deg | 66.1 deg | 76.0 deg |
| Shaper | `shaper_step` | Peak of 1640 e (`peak_1640_mv`) | 121.1 mV | 119.0 mV | 119.3 mV | 120.8 mV |
| | | Peaking time of 1640 e (`tpeak_1640_ns`) | 1059 ns | 757 ns | 735 ns | 1087 ns |
| | `shaper_offset` | Offset of `sh` against `vbl` (`offset_mv`) | 0.22 mV | -0.36 mV | 0.22 mV | -0.37 mV |
| | `shaper_loop` | Phase margin (`pm_deg`, at least 45) | 92.6 deg | 86.6 deg | 88.3 deg | 93.5 deg |
| Test buffer | `tbuf_step` | Fall and rise, 225 to 425 mV (`fall_ns`, `rise_ns`) | 284, 283 ns | 292, 305 ns | 283, 283 ns | 291, 302 ns |
| | | Overshoot (`overshoot_mv`) | 0.48 mV | 1.22 mV | 0.49 mV | 1.26 mV |
| | `tbuf_dc` | Error at 150 and 600 mV (`err_150_mv`, `err_600_mv`) | 3.4, -6.3 mV | 1.3, -8.4 mV | 3.4, -6.3 mV | 1.3, -8.4 mV |
| | `tbuf_loop` | Phase margin (`pm_deg`, at least 45) | 78.6 deg | 77.4 deg | 78.6 deg | 77.2 deg |
| Latch | `latch_edge` | Steps with HIT wrong (`failures`, row `latch_sequence`) | 0 | 0 | 0 | 0 |
| | | Set delay (`set_delay_ns`) | 0.81 ns | 0.50 ns | 0.80 ns | 0.36 ns |
| Core (extracted) | `core_step` | Delay of `dout` after a 30 mV crossing (`delay_ns`) | 136 ns | 159 ns | 136 ns | 174 ns |
| | `core_dc` | LSB (`lsb_mv`) | 1.47 mV | 1.92 mV | 1.47 mV | 1.87 mV |
| | | Largest code step (`max_step_mv`) | 1.62 mV | 2.10 mV | 1.62 mV | 2.04 mV |
| | | Hysteresis at code 16 (`hyst_mv`) | 2.34 mV | 2.02 mV | 2.34 mV | 2.19 mV |
| | | Centre of code 16 against 0.45 V (`centre_16_mv`) | -0.12 mV | 0.68 mV | -0.12 mV | 1.46 mV |
| Channel | `fe55` | 1640 e from DET sets HIT at 600 e (`hit`) | 1 | 1 | 1 | 1 |
| | | 1640 e through INJ sets HIT (`inj_hit`) | 1 | 1 | 1 | 1 |
| | | Pulse height of 1640 e at `sh` (`sh_amp_v`) | 119.5 mV | 135.6 mV | 142.5 mV | 115.4 mV |

The pulse heights of `fe55` correspond to 455, 516, 543 and 439 mV/fC, inside the sensitivity window of 400 to 600 mV/fC.

## Cases found at the crossings

The latch bench first reported 4 failures at each crossing at 1.08 V, and 2 at tt. The latch flipped on a falling `dout` edge with no set pulse, because the bench ran with trapezoidal integration and 5 ns steps across 1 ns edges. The bench now uses gear integration, as every other transient bench does, and reports no failure at the three corners and the four crossings. The row `latch_sequence` keeps this case (see the note *Latch bench flipped by the integration method*).

The first bias block missed its wake row at ss, 0 C and 1.08 V with bcs passives (91.3 us), because the filtered source gate settled over milliseconds (see the note *CSA wake held up by the filtered source gate*). The source filter was rebuilt (see the note *Source filter lost its bias at slow_cold*), and `csa_wake` now takes its final level at 1 ms, where every node has settled, instead of at 150 us, where the output was still moving. The case now gives 36.5 us.

Fast silicon at 70 C and 1.08 V with bcs passives misses the same row by 0.6 us (50.6 us). After the `vfb` ramp the replica's drain takes about 50 us to settle, and the CSA output dips about 4 mV below its final level and returns with it. The row `csa_wake_time` of the crossings configuration stays missed, and the case is on the pending list with this figure.
