# Reset margin, attempt 3: I_F centred at fast_hot

Design. As attempt 2, with Mfr of 98 fingers in place of 108, which centres I_F near 11 pA at fast_hot and 70 C, as high as the 14 pA row allows with the samples' spread.

Run. `signoff sim signoff/channel.toml csa_op` at tt, slow_cold and fast_hot, 16 samples, 0, 27 and 70 C, the CSA extracted (before its DET strap was moved) and the bias block on its schematic.

Result. I_F 5.49 pA (slow_cold, 0 C) to 11.16 pA (fast_hot, 70 C) without mismatch, sigma 7.5 to 11.5% of the mean, samples from 4.46 to 13.23 pA, within the 14 pA row. The input current at fast_hot and 70 C is 3.98 pA (3.42 pA on the CSA's schematic), about 2.7 pA of it the input device's gate-source overlap current, so the margin is 2.80 there without mismatch and 2.39 over the samples, and 2.84 at slow_cold and 0 C over the samples. Meeting three at fast_hot and 70 C would need I_F of 12 pA in the lowest sample, and the top sample would then pass 14 pA.
