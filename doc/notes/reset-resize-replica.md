# Mf resized away from its replica

Mf is now three fingers of 0.3 um / 20 um, while Mfr in the bias block is still built of 0.15 um / 10 um fingers. The two have the same W/L but not the same threshold, and the replica no longer sets I_F. A one-off copy of `csa_op` with its copy of Mf at the new size (CSA and bias block, schematic, the CSA's corners) gave the figures below, against 9.75, 7.85 and 13.26 pA with the old Mf.

| Corner | I_F | I_F over leakage plus gate current |
|---|---|---|
| tt, 27 C | 8.53 pA | 4.14 |
| slow_cold, 0 C | 15.30 pA | 9.88 |
| fast_hot, 70 C | 6.08 pA | 2.10 |

I_F then exceeds the 14 pA row at slow_cold, and the margin falls below 3 at fast_hot. The fix belongs to the bias block: Mfr must be built of the new finger, and the copy of Mf in `csa_op` must take its size. Until then `csa_op` measures a copy of the old Mf.
