# Mf grown for matching, and put back for the wake

Failure. Mf was grown from three 0.15 um / 10 um fingers to three 0.3 um / 20 um fingers, four times the gate area, to halve its threshold mismatch. Two things broke. The bias block's replica Mfr is built of the old finger, and a finger of another length has another threshold, so the replica no longer set I_F: a one-off copy of `csa_op` (CSA and bias block, schematic) gave 15.3 pA at slow_cold and 0 C, over the 14 pA row, and a margin of 2.1 at fast_hot and 70 C. Worse, four times the gate area holds four times the channel charge, and when `vfb` ramps down after hold that charge goes into the input: `csa_wake` at tt (schematic) settled 533 us after PD, against 50 us.

Cause. Mf's channel charge at turn-off scales with W L, and the wake timer only spreads it over a few microseconds. A device that is also the replica's unit cannot change its finger alone.

Fix. Mf is back at three 0.15 um / 10 um fingers (`xschem/csa.sch`, `layout/csa.tcl`). Its own mismatch (about 6% of I_F at slow_cold) is left as it is; the sigma of I_F is brought down elsewhere: the replica's two followers are tied once settled, the mirror units of the reference have four times their area, and the replica input is three fingers of M1 (see the bias section of the CSA document).
