# Trim search on the extracted front end: 30 minutes a sample, and trip points from a drifted state

With the CSA and the shaper extracted, the channel sign-off's `trim` bench did not finish its first mismatch sample at tt in 30 minutes, so `dispersion_trimmed` and `trim_core_drawn` gave no value. Runs of the search by hand on the tt netlist showed three causes.

- Every `dc` analysis of ngspice starts with an operating point of the whole channel from scratch. On the extracted blocks that operating point needs dynamic gmin stepping, and often true gmin and source stepping after it, with "singular matrix" at the inner nodes of the shaper's rppd segments: 10 to 25 s an analysis, against about 0.05 s a sweep point. The search ran 64 or more such analyses a sample.
- The search set each code with `alter vtrimN dc = ...` and swept on without a reset. Sweeps set that way gave trip points of 0.4012 V at code 0 and 0.4314 V at code 31, where a reset for each code gives 0.4038 V and 0.4519 V (tt, no mismatch), and the shaper output at the sweep's end sat at 0.21 V instead of its rest of 0.427 V. The whole channel's DC solution had drifted from rest along the sweep.
- The sensitivity transient ran first, and the first sweep started from the state that it left (see the note on DC sweeps after a transient).

A shunt of 1e14 ohm at every node (`rshunt`) removed the singular matrices, but the DC solution then drifted as above, with the CSA output moving from 0.94 V to 0.23 V along one sweep: it was dropped.

The search now resets the circuit before every sweep and sets each code with `alterparam trim_code`, so that each sweep's operating point is found from scratch, with node sets for the bias block's power-down logic and the hit latch and ngspice's own gmin steps of 10 (note on the gmin step factor). At the end of each code's sweeps it prints the shaper output, and it refuses the sample if those levels spread by more than 0.2 mV, which a sweep that left rest would do. To keep the number of operating points low, it simulates codes 0, 31 and 16 first (coarse and fine sweeps, as before), interpolates their trip points for the code nearest 600 e, then simulates that code and two on each side with one fine sweep each about the interpolated trip point, widening the window while the nearest code lies on its edge. The window runs in a second ngspice process from the same seed and netlist, and the check on the shaper output covers that process too; the search also refuses a sample whose simulated codes' trip points are not monotonic. For a monotonic DAC, the nearest simulated code inside the window is the code that the trim procedure would pick from all 32.

Check, by hand on the netlist and header of the channel run's sample 10 at tt (extracted CSA, shaper and core, with mismatch), which the first version of the window search had refused: trip points 0.40424, 0.42855 and 0.45214 V at codes 0, 16 and 31, codes 11 to 15 at 0.42165 to 0.42753 V, code 12 picked at 593.3 e, the shaper output at 0.426397 V at the end of every code's sweeps but one (0.426414 V), 408 s for the sample.
