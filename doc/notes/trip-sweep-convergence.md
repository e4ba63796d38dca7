# Trip sweep lost convergence at slow_cold

`wake`, `ripple` and `twopulse` find each code's trip point by a DC sweep of VTH through the discriminator's hysteresis flip, with the whole channel. In `wake` at slow_cold the sweep for code 16 stopped at VTH = 0.482 V with "timestep too small", the operating point of the next analysis failed, and the run gave no value (schematic). The flip is regenerative through the hysteresis unit, and the default 50 iterations per sweep point were not enough to reach the new state.

The three decks now set `itl2=400`. The trip points then come out at every code and corner, for example 0.4598, 0.4823 and 0.5038 V for codes 0, 16 and 31 at slow_cold.
