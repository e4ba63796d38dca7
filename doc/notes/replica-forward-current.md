# Reset current outside its window at fast_hot

Mf's forward current I_F was 11.7 pA at tt but 42.7 pA at fast_hot and 70 C (`csa_op`, schematic). Three causes added up. The replica input device ran at one eighth of M1's current density, so the replica source sat 60 mV below `det`, and that offset enters I_F exponentially and moves with temperature. The 1 nA reference came through mirrors of unequal length (0.3 um / 40 um from vbp, 0.5 um / 12 um at the end), whose ratio drifts with the corner. The power-down pull-up on the replica drain, a 0.3 um / 0.13 um PMOS, leaked about 1 nA into the same node at fast_hot and 70 C, as much as the reference itself.

The window for I_F is 3 (1 pA + I_G) to 14 pA at every corner and at 0, 27 and 70 C, which is 8.4 to 14 pA at fast_hot and 70 C.

## Attempts

1. A replica input device at M1's current density, fed by a one-sixth copy of M2, as a plain diode. The source offset fell from 60 mV to 19 to 22 mV, because the diode runs at a drain voltage 0.3 V below M1's fold node. The offset was steady over corners, but it left I_F 1.7 times the replica's ratio.
2. The same device with its drain held at the fold level, and the follower that shifts the replica drain down to the Mfr gate sized to match a second follower for `vfb`. At fast_hot and 70 C the Mfr gate must sit 0.17 V below `det`, while its drain must stay 0.1 V above it. Matched followers of useful area (0.5 um / 8 um at 200 nA) gave only 0.23 V of shift there, so Mfr ran at 64 mV and I_F rose to 16.2 pA (op of bias and CSA with an ideal 110 pA reference). Larger followers drew 9 to 19 pA of gate tunnelling current each from the replica drain, and a 0.15 um / 16 um link device drew 30 to 52 pA.
3. The final replica, described below, gives 7.5 to 13.1 pA over the nine points (`csa_op`, schematic), with a margin of at least 4.36.

## Fix

The replica copies one sixth of the CSA input branch: a 0.75 um / 1 um PMOS on `vpsrc`, one finger of M1 as the input device, one finger of M3 on `vcasp` that holds the replica fold at the CSA fold level, and a copy of the M5 sink. A 6 um x 6 um cap_cmim from the replica input to its fold damps that small loop. The replica source then sits 2.1 to 4.4 mV above `det` over corners.

Mfr is thirty Mf fingers and takes 68 to 100 pA from `vbp` through two mirrors of like devices: four vbp units in series into five 1 um / 4 um diode units, seven of those in series into ten 0.5 um / 2 um PMOS diode units, and ten of those in series into the replica drain. One 0.15 um / 4 um follower at about 350 nA, with a 16 um / 1 um sink that stays near saturation at the 30 mV gate level of fast_hot, shifts the drain down to the Mfr gate and keeps Mfr at 129 mV or more, which is 4.4 U_T at fast_hot and 70 C. Power-down pulls the replica drain low with a PMOS, which is reverse biased in operation and leaks nothing into it.

| Corner | 0 C | 27 C | 70 C |
|---|---|---|---|
| tt | 9.06 pA | 9.35 pA | 10.22 pA |
| slow_cold | 7.49 pA | 7.91 pA | 8.63 pA |
| fast_hot | 10.67 pA | 10.97 pA | 13.10 pA |

The `csa_op` copy of Mf has its drain at VDD, about 1 V above its source, while Mfr runs at 0.13 to 0.65 V, so the figure at fast_hot and 70 C reads about 10% above the current that the replica sets.
