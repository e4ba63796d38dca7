# Source filter lost its bias at slow_cold

The gate of the input current source M2 is filtered from its mirror diode (`vpd`) through a pseudo-resistor into `vpsrc`. The pseudo-resistor was a PMOS whose gate sat one 10 nA diode drop below `vpd`. At slow_cold `vpd` is only 0.31 V, so that gate reference ran into VSS (0.3 mV at 0 C). The pseudo-resistor then ran in deep subthreshold, the gate leakage of M2 lifted `vpsrc` 49 mV above `vpd` (op of bias and CSA, slow_cold, schematic), and the input current fell to 18.2 uA. The PMOS bypass that shorts the filter during hold hardly conducted at that level either, so after a wake `vpsrc` kept settling for milliseconds. With the reset current near 7.5 pA this drift ran the CSA output up by 0.1 V (`csa_wake`, slow_cold, schematic, 130 us).

The pseudo-resistor is now a 0.15 um / 3 um NMOS whose gate is held one Vgs above `vpd` by a 2 um / 1 um NMOS diode, fed about 10 nA from vbp. It works at every corner and is about 18 Mohm at tt (6 Mohm at fast_hot, 56 Mohm at slow_cold). An NMOS bypass on `hold` sits beside the PMOS one. At slow_cold `vpsrc` now sits within 1 mV of `vpd`, and the input current at 0 C is 24.0 uA (`csa_op`).

The gate leakage of M2 charges Cps after every wake, and with the reset current now near 10 pA the amplifier must follow the drift of `det` that this causes. A larger resistor filters better but makes the drift last longer: with 0.15 um / 6 um the output took 53 us to settle at fast_hot (`csa_wake`). A smaller one lets through more noise of the mirror diode and of the resistor itself: with 0.15 um / 3 um and the old 1.35 pF the bias block's share of the ENC was 37.5 e at fast_hot and 70 C (`noise`), and the total missed the 60 e stretch row at 62.5 e. Cps is therefore 2.4 pF (40 um x 40 um), which halves the drift rate and the in-band noise together.

| Corner | `csa_wake` | ENC at 0 / 27 / 70 C |
|---|---|---|
| tt | 33.0 us | 43.6 / 47.3 / 53.4 e |
| slow_cold | 36.9 us | 41.5 / 45.3 / 51.8 e |
| fast_hot | 20.0 us | 49.4 / 52.3 / 56.3 e |
