# Source filter lost its bias at slow_cold

The gate of the input current source M2 is filtered from its mirror diode (`vpd`) through a pseudo-resistor into `vpsrc`. The pseudo-resistor was a PMOS whose gate sat one 10 nA diode drop below `vpd`. At slow_cold `vpd` is only 0.31 V, so that gate reference ran into VSS (0.3 mV at 0 C). The pseudo-resistor then ran in deep subthreshold, the gate leakage of M2 lifted `vpsrc` 49 mV above `vpd` (op of bias and CSA, slow_cold, schematic), and the input current fell to 18.2 uA. The PMOS bypass that shorts the filter during hold hardly conducted at that level either, so after a wake `vpsrc` kept settling for milliseconds. With the reset current near 7.5 pA this drift ran the CSA output up by 0.1 V (`csa_wake`, slow_cold, schematic, 130 us).

The pseudo-resistor is now a 0.15 um / 3 um NMOS whose gate is held one Vgs above `vpd` by a 2 um / 1 um NMOS diode, fed about 10 nA from vbp. It works at every corner, is about 18 Mohm at tt (6 Mohm at fast_hot, 56 Mohm at slow_cold), and with Cps puts the filter pole near 7 kHz at tt. A higher value filters better but lets `vpsrc` drift for longer after hold: at about 35 Mohm (0.15 um / 6 um) the output took 43.6 us to settle at fast_hot (`csa_wake`), against 19.4 us now. A lower value costs noise: at 2 Mohm (0.5 um / 1 um) the bias block's share of the ENC rose to 26.3 e at tt (`noise`), against 23.0 e now. An NMOS bypass on `hold` sits beside the PMOS one. At slow_cold `vpsrc` now sits within 1 mV of `vpd`, and the input current at 0 C is 24.0 uA (`csa_op`).
