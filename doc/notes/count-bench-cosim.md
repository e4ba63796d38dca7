# Counter outputs stuck at zero in d_cosim

The first trials of the `count` mechanics, on a small counter of four bits in Icarus, gave outputs that never left 0 and no error. The module had no `timescale`, so Icarus ran in units of 1 s and the ivlng interface, which advances Icarus by whole units of the top module, never moved it past time 0. The wrapper `benches/kosa_count_cosim.sv` now sets `timescale 1ns / 1ps` and is compiled ahead of the counter.

In the second trial a DC sweep ran before the transient. Icarus runs once in an ngspice process, so the transient printed "This VVP simulation has already run and can not be reused", warned of 0 co-simulator ports, and again held every output at 0 without an error. The `count` bench therefore measures the sensitivity and the trip point with the counter left out of the circuit (`logic = 0`, bench sources on CLR, PD and TRIM), then sets `logic = 1` and reloads the circuit for the one transient in which the counter acts.

A counter that does not run in the bench reads out 0, so the row `count_function` fails rather than passing on a dead counter. The bench also prints the levels of PD, CLR and TRIM[4] just after reset (all 1) the CLR hold after PD falls (51.2 us, 256 clocks) and the clear after the photon (8 us, 40 clocks), which show that the logic acted.

The first run at slow_cold failed the operating point of the trip sweep ("trouble with node xdut.xbias.pdb"), so the threshold stayed undefined and the counting transient ran at the default VTH and read 0. The `wake` bench had met the same failure. The power-down inverter's output is a logic level with PD low, and the bench now gives it the same guess (`.nodeset` at VDD) in the analyses without the counter. All three corners then read one count.
