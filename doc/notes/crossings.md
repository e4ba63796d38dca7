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

Every figure below was printed by `make crossings` on 24 December 2026 (`signoff sim benches/crossings.toml BENCH --corner CORNER`), on the extracted netlists of the drawn CSA, shaper and core and the schematic netlists of the latch, the test buffer and the bias block, with the kit's estimated wire loads between blocks. The block benches drive their block from the bench's own stand-ins for the bias, except `csa_op`, `csa_wake` and the loop benches, which use the real bias block, and `fe55`, which is the whole channel. The run ended with one row missed, `csa_wake_time` at `ss_cold_low_bcs`, so `make crossings` exits with an error. `csa_wake` now steps gmin by 3, with which its operating point converges at every crossing; at both slow crossings it had come from ngspice's transient fallback, and those two figures moved from 44.8 and 53.0 us to 45.3 and 53.2 us. `shaper_loop` at ss, 0 C and 1.08 V with bcs passives still reaches its operating point through the fallback.

| Block | Bench | Figure | ss_cold_low_wcs | ff_hot_low_bcs | ss_cold_low_bcs | ff_hot_high_wcs |
|---|---|---|---|---|---|---|
| CSA and bias | `csa_op` | Mf forward current over the input current (`mf_margin`, at least 3 in the channel's row) | 3.51 | **2.53** | 3.51 | **2.80** |
| | | Input current at rest, leakage and gate (`input_pa`) | 1.57 pA | 3.70 pA | 1.57 pA | 4.04 pA |
| | | Mf forward current (`mf_forward_pa`, at most 14 pA) | 5.49 pA | 9.34 pA | 5.52 pA | 11.31 pA |
| | `csa_wake` | Settling after PD falls (`wake_us`, at most 50 us) | 45.3 us | 39.0 us | **53.2 us** | 28.9 us |
| | | Supply current once awake (`supply_on_ua`) | 48.4 uA | 48.5 uA | 48.4 uA | 53.3 uA |
| | `csa_loop` | Phase margin (`pm_deg`, at least 45) | 65.9 deg | 79.0 deg | 67.8 deg | 75.8 deg |
| Shaper | `shaper_step` | Peak of 1640 e (`peak_1640_mv`) | 117.9 mV | 116.9 mV | 117.2 mV | 117.6 mV |
| | | Peaking time of 1640 e (`tpeak_1640_ns`) | 1075 ns | 765 ns | 742 ns | 1103 ns |
| | `shaper_offset` | Offset of `sh` against `vbl` (`offset_mv`) | 0.12 mV | -0.34 mV | 0.12 mV | -0.35 mV |
| | `shaper_loop` | Phase margin (`pm_deg`, at least 45) | 89.0 deg | 97.8 deg | 97.0 deg | 94.3 deg |
| Test buffer | `tbuf_step` | Fall and rise, 225 to 425 mV (`fall_ns`, `rise_ns`) | 284, 283 ns | 292, 305 ns | 283, 283 ns | 291, 302 ns |
| | | Overshoot (`overshoot_mv`) | 0.48 mV | 1.22 mV | 0.49 mV | 1.26 mV |
| | `tbuf_dc` | Error at 150 and 600 mV (`err_150_mv`, `err_600_mv`) | 3.4, -6.3 mV | 1.3, -8.4 mV | 3.4, -6.3 mV | 1.3, -8.4 mV |
| | `tbuf_loop` | Phase margin (`pm_deg`, at least 45) | 78.7 deg | 77.4 deg | 78.6 deg | 77.2 deg |
| Latch | `latch_edge` | Steps with HIT wrong (`failures`, row `latch_sequence`) | 0 | 0 | 0 | 0 |
| | | Set delay (`set_delay_ns`) | 0.81 ns | 0.50 ns | 0.80 ns | 0.36 ns |
| Core | `core_step` | Delay of `dout` after a 30 mV crossing (`delay_ns`) | 136 ns | 159 ns | 136 ns | 174 ns |
| | `core_dc` | LSB (`lsb_mv`) | 1.47 mV | 1.92 mV | 1.47 mV | 1.87 mV |
| | | Largest code step (`max_step_mv`) | 1.62 mV | 2.10 mV | 1.62 mV | 2.04 mV |
| | | Hysteresis at code 16 (`hyst_mv`) | 2.34 mV | 2.02 mV | 2.34 mV | 2.19 mV |
| | | Centre of code 16 against 0.45 V (`centre_16_mv`) | -0.12 mV | 0.68 mV | -0.12 mV | 1.46 mV |
| Channel | `fe55` | 1640 e from DET sets HIT at 600 e (`hit`) | 1 | 1 | 1 | 1 |
| | | 1640 e through INJ sets HIT (`inj_hit`) | 1 | 1 | 1 | 1 |
| | | Pulse height of 1640 e at `sh` (`sh_amp_v`) | 111.1 mV | 126.2 mV | 132.3 mV | 107.5 mV |

The pulse heights of `fe55` correspond to 423, 481, 504 and 410 mV/fC, inside the sensitivity window of 400 to 600 mV/fC. The margin of Mf's forward current over the input current is under 3 at both fast crossings at 70 C, as at fast_hot and 70 C in the channel's own row (on the pending list): the input device's gate current grows with temperature while I_F is held under 14 pA.

## Cases found at the crossings

The latch bench first reported 4 failures at each crossing at 1.08 V, and 2 at tt. The latch flipped on a falling `dout` edge with no set pulse, because the bench ran with trapezoidal integration and 5 ns steps across 1 ns edges. The bench now uses gear integration, as every other transient bench does, and reports no failure at the three corners and the four crossings. The row `latch_sequence` keeps this case (see the note *Latch bench flipped by the integration method*).

The first bias block missed its wake row at ss, 0 C and 1.08 V with bcs passives (91.3 us), because the filtered source gate settled over milliseconds (see the note *CSA wake held up by the filtered source gate*). The source filter was rebuilt (see the note *Source filter lost its bias at slow_cold*), and `csa_wake` now takes its final level at 1 ms, where every node has settled, instead of at 150 us, where the output was still moving. The case now gives 36.5 us.

Fast silicon at 70 C and 1.08 V with bcs passives first missed the same row by 0.6 us (50.6 us, schematic CSA). The boost of the replica's drain now ends before the hold, and that crossing gives 39.0 us. With the CSA drawn, slow silicon at 0 C and 1.08 V with bcs passives misses it instead, at 53.2 us: at the end of the `vfb` ramp the gate of the 4 um follower that drives `vfb` pulls the replica's drain down, `vfb` dips 20 mV below its final level, and Mf then returns the charge of the ramp slowly near rest. Followers of 2 um meet that crossing (44.2 us, every row of this configuration met) but cost the whole channel its operating point in `wake` at fast_hot, and a 44 um x 44 um `vfb` capacitor takes ff at 1.32 V with wcs passives to 65 us (note *Wake-up at slow silicon and bcs passives held up by the follower's gate*). The row `csa_wake_time` of the crossings configuration stays missed, and the case is on the pending list with this figure.