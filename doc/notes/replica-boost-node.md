# Floating boost node in the replica

Failure. With the boost of the replica drain ended early (a PMOS switch from VDD into three vrp units), `csa_wake` settled slowly with a tail of a few millivolts over some 100 us, and its operating point in power-down differed from the state that the transient reached.

Cause. Once the thick-oxide switch opened, the node `bs` between it and the three boost units had no DC path: it floated up on the switch's leakage until the boost units conducted again into the replica drain.

Fix. An NMOS (0.3 um / 0.13 um) holds `bs` at VSS whenever the boost is off; its gate is the boost-end signal. The boost itself now ends on a skewed inverter of the wake timer, some microseconds before hold ends.
