# Quieter filter on the source gate

Failure. The bias block's share of the ENC behind `vpsrc` was 16 e at tt (channel `noise`), with the pseudo-resistor MNres (0.15 um / 3 um, about 18 Mohm) and the source diode MPps behind it. The first cure, a longer M2 (9 um / 2 um, two fingers) with the old filter, failed the wake: the larger gate leaks more into the 18 Mohm, so `vpsrc` drifted after the bypass opened and `csa_wake` took 110 to 350 us depending on the corner. A larger filter capacitor on the old switch timing left `vpd` still settling when the bypass opened.

Cause. The filter must be quiet, which wants a large capacitor, and settle in the wake window with M2's gate current on it, which wants a small resistance. A diode at another L than M2 also leaves M2's current off the ratio of 30 at the corners.

Fix. MPps is 0.3 um / 2 um, at the L of M2. MNres is 2.7 um / 1 um (about 1.9 Mohm at tt), and a thick-oxide PMOS gate of 800 um / 2 um (about 5.7 pF, no gate leakage, drawn under Cps) joins Cps, for a time constant near 15 us. The bypass switches now open with the tie, about 9 us after hold ends. The ENC term table in the CSA document gives what remains.
