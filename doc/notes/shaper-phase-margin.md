# Shaper amplifier short of phase margin

The shaper's two-stage amplifier had 38.96 degrees of phase margin at tt, 42.26 at slow_cold and 37.11 at fast_hot (`shaper_loop`, schematic), against the 45 degrees of `shaper_stability`. The loop crossed unity near 4.7 MHz, and the mirror pole of the long M3 and M4 (about 9 MHz) and the output pole on `sh` took the phase to -180 degrees at 9.2 MHz. Rz was 20 kohm, about 1/gm of M6, so it only cancelled the right-half-plane zero and gave no lead.

Rz is now 100 kohm (the same strip with four bends), which places a left-half-plane zero near the crossing. Cc, the currents and the sizes are unchanged. The margin is now 68.5 degrees at tt, 71.6 at slow_cold and 64.7 at fast_hot, with 18.6 to 23.6 dB of gain margin. With 200 fF more on `sh` (a larger discriminator pair) the margin would still be about 59 degrees at fast_hot (one-off run of the same bench with the extra load).

The pulse hardly moves. At tt the sensitivity went from 494.75 to 493.04 mV/fC (`gain`) and the peaking time of a 1640 e step from 895.9 to 897.7 ns (`shaper_step`).

Over the three corners the channel gives 451 to 500 mV/fC (`gain`), no false hit under supply ripple (`ripple`) and a time walk of 190 to 254 ns (`walk`), all on the schematic.
