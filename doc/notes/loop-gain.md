# Loop gain of the feedback amplifiers

Each feedback amplifier is shown stable in the whole channel with the real bias block. The build writes `kosa_channel_loops`, the channel top level with each loop's feedback port on its own net, and a loop bench ties three of the port pairs and breaks the fourth with a Tian probe. The probe is a 0 V source from the feedback node to the driving node and an AC current source into the driving node, so both sides keep their loading and the operating point is that of the closed loop. The `vfb` replica in the bias block has its own bench, `replica_loop`, on the same port scheme.

| Bench | Driving node | Feedback node | Loop |
|---|---|---|---|
| `csa_loop` | `csa_out` | `csa_fb` (Cf and Mf) | CSA with the detector, 460 fF |
| `shaper_loop` | `sh` | `shaper_fb` (Rf and C2) | shaper amplifier with the core, the test buffer and the input network |
| `tbuf_loop` | SHOUT | `tbuf_fb` (gate of M2) | unity-gain test buffer into 2 pF |

The deck runs AC twice, first driving the voltage source and then the current source, and writes the driving node's voltage and the current from the driving node into the feedback side in both runs to `loop_probe.txt`. `kosa_pulse.loopgain` combines them into the loop gain T, which is near +|T| at low frequency for negative feedback. It prints the phase margin (`pm_deg`, 180 degrees plus the phase of T) at the worst unity crossing, the crossing frequency, the low-frequency loop gain and, where the phase reaches -180 degrees above the crossing, the gain margin (`gm_db`). The script fails, and the row gets no value, when the table is missing or garbled, when the low-frequency phase is more than 90 degrees from zero (a reversed probe), when the gain is not above one at the start of the sweep or not below one at its end, and when the phase passes -180 degrees and turns back before the crossing.

To run one loop at one corner, use:

```
signoff sim signoff/channel.toml shaper_loop --corner tt --out build/sim_shaper_loop
```

## Check on the test buffer

The combination is tested against the return ratio of random networks with one controlled source, and the margin search against one-, two- and three-pole loops with known answers. On the circuit, the test buffer at tt gives a figure that can be worked by hand from its operating point. The input pair has gm = 21 uS at 1.25 uA and the output conductance is 0.45 uS, so the DC loop gain is 46 (33.3 dB, bench 33.6 dB). The 2 pF pad load, 20 fF of wire and the drains make about 2.05 pF, so the loop crosses unity near 1.63 MHz (bench 1.55 MHz). The mirror M3 and M4 has gm = 19.3 uS on 0.91 pF, a pole at 3.4 MHz with its zero at 6.7 MHz. The phase at the crossing is therefore -90 - 24.7 + 12.9 degrees, a margin of 78.2 degrees against 77.9 degrees from the bench. Breaking the same loop directly at the gate of M2 (a 1 GH choke and a 1 F coupling capacitor, one-off run) gives 77.7 degrees at 1.59 MHz.

## Results

Every figure comes from `signoff sim signoff/channel.toml BENCH --corner CORNER` on the schematic netlists. The rows `csa_stability`, `shaper_stability` and `tbuf_stability` hold the phase margin to 45 degrees at every corner.

| Bench | Figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `csa_loop` | phase margin | 65.0 deg | 62.2 deg | 79.7 deg |
| | gain margin | 17.8 dB | 16.7 dB | 22.1 dB |
| | unity crossing | 4.04 MHz | 4.56 MHz | 2.36 MHz |
| `shaper_loop` | phase margin | 68.5 deg | 71.6 deg | 64.7 deg |
| | gain margin | 20.7 dB | 18.6 dB | 23.6 dB |
| | unity crossing | 6.25 MHz | 6.62 MHz | 5.48 MHz |
| `tbuf_loop` | phase margin | 77.9 deg | 79.0 deg | 77.3 deg |
| | unity crossing | 1.55 MHz | 1.50 MHz | 1.50 MHz |

The shaper needed a larger Rz to get there (see the note *Shaper amplifier short of phase margin*). The test buffer's phase never reaches -180 degrees below 1 GHz, so it prints no gain margin.
