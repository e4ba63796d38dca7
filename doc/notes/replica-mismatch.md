# Reset current under mismatch

Failure. With 16 mismatch samples, `csa_op` (CSA and bias block, schematic) gave I_F of 4.7 to 10.7 pA at slow_cold and 0 C (sigma 25% of the mean) and up to 15.9 pA at fast_hot and 70 C, over the 14 pA row. Runs that drew mismatch in one group of devices at a time (the rest at nominal) split the sigma at slow_cold and 0 C into: the two replica followers 15.3%, the replica input M1r against M1 9.6%, the reference chain into the replica drain 6.4%, Mf itself 5.9%, the replica source MPin against M2 3.2%, the follower sinks 1.8% and Mfr 1.3%.

Cause. The two 0.15 um / 4 um followers that drive `vfb` and the Mfr gate carry their own Vt mismatch (about 7 mV one sigma) straight into Mf's gate, and in subthreshold each millivolt moves I_F by about 4% at 0 C. The replica input was one finger of M1, and the mirror units of the reference were 1 um / 4 um and 0.5 um / 2 um.

Fix, in three steps (each run with 16 samples at slow_cold and fast_hot, 0, 27 and 70 C):

1. A switch ties `vfb` to the Mfr gate once the wake is over, so that Mf and Mfr see one gate voltage and the followers' offset leaves I_F. The tie is timed by a skewed inverter on the wake timer, about 9 us after hold ends; tied any earlier, `vfb`'s 2.4 pF dumps its charge into the replica and the wake grows.
2. The replica input is three fingers of M1 (15 um / 0.5 um) with a source of half M2, and every mirror unit of the reference has four times its area at the same W/L (2 um / 8 um NMOS, 1 um / 4 um PMOS); the reference chain runs at four times its current, five units in series into five diodes.
3. Mfr is 98 fingers of Mf's 0.15 um / 10 um, which centres I_F at 11.1 pA at fast_hot and 70 C.

Growing the followers instead failed: 0.5 um / 16 um followers load the replica drain so much that the wake took 843 us at tt.

What is left: sigma of I_F against its mean, from the CSA's ports, is given in the CSA document (section Reset current). The floor is set by the Vt mismatch of M1 against M1r and of Mf itself, which the replica cannot see: M1 is sized for noise and Mf for its charge at wake (note on the reset grown for matching).
