# Latch bench flipped by the integration method

`latch_edge` reported 2 failures at tt and 4 at slow_cold and at every crossing at 1.08 V (schematic latch), while fast_hot and the crossing at 1.32 V passed. In each failing run HIT rose on a falling edge of `dout` although the internal set pulse never left the supply (`setn` stayed above 1.19 V at tt), and the failing steps changed from one supply to the next (none at tt and 1.08 V, one at tt and 1.14 V). The bench was the only transient bench without gear integration, so ngspice used trapezoidal steps of up to 5 ns across 1 ns edges, which rang on the delay chain (`dlyb` went to -0.17 V) and tipped the cross-coupled pair.

Either gear integration or a 0.2 ns step limit removes every failure at the three corners and the four crossings. The bench now sets `method=gear reltol=1e-4` like the other transient benches. The latch itself is unchanged, with a set delay of 0.36 to 0.81 ns over the corners and crossings.
