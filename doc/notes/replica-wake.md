# Replica and vfb after power-down

The replica now runs at about 100 pA, so its drain node charges at only 20 mV/us from the reference alone, and `vfb` must still come down slowly after hold so that Mf does not inject charge into the input as it turns off. The first versions failed `csa_wake` (at most 50 us) in several ways. Each figure is from the `csa_wake` deck on the bias block under development, schematic.

1. A boost current into the replica drain, switched off by the digital hold edge through a 0.15 um / 10 um PMOS. The channel charge of the long switch kicked the drain up by 0.47 V, the Mfr gate followed, and the drain then fell below its source while the follower lagged. The loop recovered from that state at the reference current alone, and the output took 137 us at tt.
2. The same boost tapered by the timer ramp on the switch gate. The kick was gone, but the timer approaches VDD slowly, so the boost leaked on for tens of microseconds and the output at fast_hot crept for 80 us.
3. One follower for both Mf and Mfr, with the hold done by a large current into the replica drain. The follower output cannot rise above VDD less its own Vgs, about 0.5 V at slow_cold, so Mf stayed too weak to reset the amplifier and the output railed at slow_cold.
4. Two matched followers, `vfb` held high during hold and ramped down by its follower's 350 nA sink into 1.35 pF. The ramp of about 0.3 V/us and the gate charge that the vfb follower draws from the replica drain as it turns on dipped `vfb` 36 mV below its final level at slow_cold. The output landed 20 mV above its final level and took 56 us to return.

## Fix

Two matched followers remain: one drives the Mfr gate, the other drives `vfb`. During hold a PMOS pulls `vfb` to VDD, and three vrp units boost the replica drain through a thick-oxide switch, which leaks only a few picoamperes at fast_hot when off and injects little charge. A PMOS opened by PD keeps the pull-up from feeding the vfb sink in power-down. `vfb` ramps down at about 0.15 V/us after hold on 2.4 pF of cap_cmim.

| Corner | Wake-up after PD falls | Supply current, on | Supply current, PD |
|---|---|---|---|
| tt | 33.0 us | 39.8 uA | 2.00 uA |
| slow_cold | 36.9 us | 37.5 uA | 2.00 uA |
| fast_hot | 20.0 us | 40.7 uA | 2.03 uA |

The figures are from `csa_wake` on the final schematic, with the 2.4 pF source filter described in the note on the source filter. The two followers have no trim, so the Vt mismatch of the pair (0.15 um / 4 um, about 7 mV one sigma) moves `vfb` against the replica gate, and I_F by about 20% per sigma.
