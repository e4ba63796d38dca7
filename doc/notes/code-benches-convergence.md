# Numerical failures of the benches at codes 0 and 31

`wake`, `ripple` and `twopulse` find each code's trip point by a DC sweep of VTH through the discriminator's hysteresis flip, with the whole channel, and then run the channel at that code's 600 e threshold. Two numerical failures showed up, both on the schematic.

In `wake` at slow_cold the sweep for code 16 stopped at VTH = 0.482 V with "timestep too small", the operating point of the next analysis failed, and the run gave no value. The flip is regenerative through the hysteresis unit, and the default 50 iterations per sweep point were not enough to reach the new state. With `itl2=400` the trip points come out at every code and corner, for example 0.4598, 0.4823 and 0.5038 V for codes 0, 16 and 31 at slow_cold. Each sweep now runs in 2 mV steps, then in 0.1 mV steps from 6 mV below the coarse trip point, which keeps the start below the 2 mV of hysteresis.

In `wake` at fast_hot the hit latch was set by the 800 e pulse and then lost its state 1 us later, as `dout` fell: its two cross-coupled nodes jumped from 1.32 V and 0 V to 0.68 V and 0.62 V in one time step, with neither set nor reset active, and settled the other way. Which code failed moved with the last digit of VTH and with the print step, so the failure is in the integration, not in the latch. A tighter truncation tolerance (`trtol=2`) keeps the step small there, and the hit stays set at every code.

With the drawn core in the channel (extracted netlist), two more failures came up at slow_cold in `signoff run signoff/channel.toml`, and `wake`, `ripple` and `twopulse` gave no value there:

- The fine sweep ran from 6 mV below to 1 mV above the coarse trip point. The coarse step is 2 mV, so the true trip can lie up to 2 mV above the coarse crossing, and at code 0 it did: "out of interval". The fine sweep now ends 3 mV above it, in all three benches.
- In `wake` the operating point of the code-16 coarse sweep failed at its first point (VTH = 0.370 V): dynamic gmin, true gmin and source stepping all stalled, then the transient operating point too, with the power-down inverter's output `xbias.pdb` named. Raising `itl1` to 500 or the gmin and source step counts to 50 did not help; it failed the same way in a run that did the code-0 sweep first and in one that did not. A node set of `xbias.pdb` at VDD (the level it has with PD low) lets the sweep converge, and the trip points at slow_cold are 0.4280, 0.4507 and 0.4722 V for codes 0, 16 and 31. Starting the sweep 60 mV instead of 80 mV below the rest level also converged, but only moves the problem. The wake bench now finds all three trip points before any wake transient, so a failed transient cannot spoil the next sweep. Command of the check: `signoff sim signoff/channel.toml wake --corner slow_cold`, and the same at tt and fast_hot, each met (hit at codes 0, 16 and 31).

## A dead discriminator voided the ripple run instead of failing it

The planted fault `core_tail_on_vdd` turns the discriminator's tail off. In the first channel run with it, `ripple` gave no value at any corner: the trip sweep found no crossing, the measures that rest on it failed, and signoff counts a run without a value as an error, not as a caught fault. The bench's figure also refused to print `false_hits` when a control pulse was missed, which left the row without a value as well. Now, when a sweep finds no crossing, the bench says so (`trip_found_cN = 0`), and the figure counts each code whose trip point was not found or whose control pulse did not set HIT as one false hit. A code without a trip point has failed already, so the bench runs no ripple transient for it; this keeps the fault's rerun of `ripple` near 2 minutes a corner instead of 7. With the fault, every code reads `trip_found = 0` and no control hit, so `no_false_hit` fails at every corner; without it, the trip points at tt are 0.4038, 0.4285 and 0.4519 V and the row is met (`signoff run signoff/channel.toml --only faults`).

The change to skip the transient was checked with `signoff sim signoff/channel.toml ripple --corner tt`, once on the project (false_hits 0, trip points unchanged) and once on a copy with the fault's patch applied (false_hits 3, every code without a trip point).
