# Wake-up at slow silicon and bcs passives held up by the follower's gate

Failure. With the CSA drawn, `csa_wake` at ss, 0 C and 1.08 V with bcs passives settled 53.0 us after PD fell, against 50 us (`make crossings`).

Cause. After the hold ends, `vfb` ramps down by about 0.6 V at 0.15 V/us. The follower that drives it (then 0.15 um / 4 um) turns on near the end of the ramp, and its gate-source capacitance pulls the replica drain `dr` down: `dr` fell from 0.995 V to 0.954 V and the Mfr gate with it, so `vfb` went 20 mV below its final level for about 4 us. Mf was then too weak to take the charge that the ramp couples into DET, and the output went 14.8 mV above its final level. Near rest Mf returns the output with a time constant Cf U_T / (I_F - I_in) of about 24 us there, so that excursion took until 63 us. Each figure is from one-off runs of the crossing's `csa_wake` folder (CSA extracted, bias block as a variant of its schematic netlist).

Tried:

1. `Cfb` of 44 um x 44 um, a ramp slower by 17%: 42.5 us at that crossing, but 65.2 us at ff, 70 C and 1.32 V with wcs passives, where the replica's dip then settled slowly and left the output 3.7 mV below its final level at 60 us.
2. 20 fF more on `dr` to stiffen it: the replica's wake slowed, 100.1 us.
3. A shorter follower for `vfb` only, switched off with its sink once `vfb` is tied to `vfbr`: 16.4 us at the slow crossing, but at ff and 1.32 V `vfb` waited 63 mV above its final level until the tie at 33 us, and the output then needed 77.4 us.
4. Both followers 0.15 um / 1 um: 42.4 us at the slow crossing and at most 42 us elsewhere, but the replica drain moved down by 70 mV, which changed I_F by +50% at slow_cold and 0 C and +23% at fast_hot and 70 C.

5. Both followers 0.15 um / 2 um, half the gate area of the first ones. Shorter followers also lower `dr`: the PMOS source of the replica gains headroom at slow_cold (138 mV against 92 mV) and Mfr loses drain voltage at fast_hot and 70 C (83 mV, 2.8 U_T, against 148 mV), which raised I_F there from 11.16 to 12.0 pA, so Mfr grew from 98 to 105 fingers to bring it back to 11.3 pA. `csa_wake` (same one-off runs) gave 44.2 us at the slow crossing with bcs passives, 42.5 us with wcs passives, 38.8 us at ff and 1.08 V, 28.8 us at ff and 1.32 V, and 33.9, 42.5 and 31.1 us at tt, slow_cold and fast_hot, and `make crossings` met every row. With 16 mismatch samples `csa_op` gave 5.58 to 13.92 pA, and the margin at slow_cold and 0 C rose from 3.51 to 4.74 without mismatch, while at fast_hot it fell to 2.98, 2.95 and 2.83 at 0, 27 and 70 C.

Not adopted. The whole channel on that bias block (`signoff run signoff/channel.toml`, 23 December 2026) did not reach an operating point in `wake` at fast_hot (ngspice's transient fallback failed with a timestep too small), and `noise` at fast_hot and 0 C reached its operating point only through the fallback and gave 63.7 e. Gmin steps of 1.5 in those two decks mended both cases but sent `noise` at fast_hot and 27 C through the fallback instead. The bias block keeps its 4 um followers and 98-finger Mfr, and the crossing stays on the pending list at 53.2 us (53.0 us before `csa_wake` converged without the transient fallback, note on the crossings). The 2 um followers remain the candidate once the channel's operating point no longer depends on such details (note on the gmin step factor).
