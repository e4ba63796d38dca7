# Numerical failures of the benches at codes 0 and 31

`wake`, `ripple` and `twopulse` find each code's trip point by a DC sweep of VTH through the discriminator's hysteresis flip, with the whole channel, and then run the channel at that code's 600 e threshold. Two numerical failures showed up, both on the schematic.

In `wake` at slow_cold the sweep for code 16 stopped at VTH = 0.482 V with "timestep too small", the operating point of the next analysis failed, and the run gave no value. The flip is regenerative through the hysteresis unit, and the default 50 iterations per sweep point were not enough to reach the new state. With `itl2=400` the trip points come out at every code and corner, for example 0.4598, 0.4823 and 0.5038 V for codes 0, 16 and 31 at slow_cold. Each sweep now runs in 2 mV steps, then in 0.1 mV steps from 6 mV below the coarse trip point, which keeps the start below the 2 mV of hysteresis.

In `wake` at fast_hot the hit latch was set by the 800 e pulse and then lost its state 1 us later, as `dout` fell: its two cross-coupled nodes jumped from 1.32 V and 0 V to 0.68 V and 0.62 V in one time step, with neither set nor reset active, and settled the other way. Which code failed moved with the last digit of VTH and with the print step, so the failure is in the integration, not in the latch. A tighter truncation tolerance (`trtol=2`) keeps the step small there, and the hit stays set at every code.
