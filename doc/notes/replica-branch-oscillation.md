# Input-branch replica oscillated

The first copy of the CSA input branch (one M1 finger, one M3 finger on `vcasp`, a one-sixth copy of M2) closes a loop from the replica input through the replica fold back to the input. Without compensation its input node swung between 0.09 and 0.54 V at about 20 MHz (`csa_wake` deck with the bias block under development, tt, schematic). The input device has about 100 uS of transconductance at 4.6 uA, while the fold node is driven only through the 0.25 uA cascode finger, so the second pole sits close to the loop's crossing.

A 6 um x 6 um cap_cmim between the replica input and its fold splits the two poles. A 100 nA, 20 ns current step into the replica input then settles in about 60 ns with an undershoot of about 2% at tt, slow_cold and fast_hot. A 3 um x 3 um capacitor still oscillated.
