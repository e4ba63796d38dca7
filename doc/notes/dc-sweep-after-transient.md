# A DC sweep after a transient kept the CSA's state

In `count` at fast_hot the trip sweep of VTH at code 16 found the discriminator's edge at 0.4550 V, 49 mV above the shaper's rest of 0.4057 V, so VTH at 600 e lay above the baseline, HIT never rose, and `count_function` gave no value (`signoff sim signoff/channel.toml count --corner fast_hot`). The sweep followed the sensitivity transient without a reset. Run the same way by hand, the sweep's solution had `sh` at 0.56 V falling to 0.44 V as VTH rose, the CSA output at 0.25 V and `vfb` at 0.28 V instead of 0.032 V: the analysis had started from the state that the transient left 6 us after its pulse, and the nodes that only a few pA hold (DET, the CSA output, the replica's output) stayed near it within ngspice's tolerances. The same sweep run first, with nothing before it, finds the edge at 0.407 V with every node at rest.

A reset between the transient and the sweep made `count` at fast_hot count its photon, but then the sweep's operating point at tt failed every stepping and the transient fallback too, at VTH = 0.347 V. `count` now runs its two trip sweeps first, the coarse one from VTH = 0.15 V, the level at which the other benches' first operating point converges, up to 0.55 V, and the sensitivity transient after them. It counts exactly one photon at tt, slow_cold and fast_hot, with no operating point through the transient fallback (`signoff sim signoff/channel.toml count --corner tt,slow_cold,fast_hot`; trip point 0.4078 V at fast_hot, against the shaper's rest of 0.4057 V). The trim search resets the circuit before each of its sweeps (note on the trim search on the extracted front end). `wake`, `ripple` and `twopulse` already reset before each sweep, and `spread` runs no transient.
