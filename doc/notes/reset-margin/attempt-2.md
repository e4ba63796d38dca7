# Reset margin, attempt 2: followers tied, larger mirrors and replica input

Design. A switch ties `vfb` to the Mfr gate once the wake is over, every reference mirror unit has four times its area at the same W/L, the reference runs at four times its current into five units in series, the replica input is three M1 fingers with a source of half M2, and Mfr is 108 Mf fingers.

Run. `signoff sim signoff/channel.toml csa_op` at tt, slow_cold and fast_hot with 16 samples, 0, 27 and 70 C, CSA and bias block on their schematics, I_F and the margin read at the CSA's ports (rest drop and return after a 4000 e step).

Result. Nominal I_F of 5.2 pA (slow_cold, 0 C) to 10.0 pA (fast_hot, 70 C), sigma of I_F 9 to 15% of the mean, samples from 4.1 to 12.4 pA. The margin was 2.92 at fast_hot and 70 C without mismatch and 2.55 (slow_cold, 0 C) and 2.59 (fast_hot, 70 C) over the samples: the input current at fast_hot and 70 C is 3.4 pA, and I_F sits too low against it.
