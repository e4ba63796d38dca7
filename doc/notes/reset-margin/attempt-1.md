# Reset margin, attempt 1: the bias block as first signed off

Design. Two 0.15 um / 4 um followers drive `vfb` and the Mfr gate apart, the replica input is one finger of M1, the reference mirrors are 1 um / 4 um NMOS and 0.5 um / 2 um PMOS units, and Mfr is thirty Mf fingers at ten times I_F.

Run. `csa_op` with 16 mismatch samples at slow_cold and fast_hot (CSA and bias block, schematic), I_F from a copy of Mf with its drain at VDD and the margin as I_F / (1 pA + I_G), as run for the review of the second landing (design review document, Review of the second landing, F4); the shares by device group are from one-off copies of that bench with mismatch in one group at a time.

Result. I_F of 4.7 to 10.7 pA at slow_cold and 0 C (sigma 25% of the mean) and 11.1 to 15.9 pA at fast_hot and 70 C, over the 14 pA row; the margin fell to 3.1. Runs with mismatch in one group of devices at a time put the largest shares in the followers (15.3% at slow_cold and 0 C) and in the replica input against M1 (9.6%).
