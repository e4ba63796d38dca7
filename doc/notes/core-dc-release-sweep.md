# core_dc release sweep stopped at the hysteresis fold

`core_dc` found the falling trip at code 16 with a downward DC sweep of VTH. In one of 16 mismatch samples at tt (sample 11, core schematic) that sweep stopped with "timestep too small" at VTH = 0.4484 V, where `dout` falls, so the falling trip had no value and the run failed. A DC sweep has no nearby solution at the fold of the hysteresis loop. Raising `itl2` to 200 let that sample finish, but on the extracted core 3 of 16 samples at tt (7, 10 and 13) still crossed the fold only through ngspice's transient operating point, which signoff notes as a possibly unsettled node.

The falling trip now comes from a transient ramp of VTH, 9 mV down in 900 us from 3 mV above the rising trip. The ramp is zero at every operating point, so the DC sweeps for the rising trips are unchanged. On sample 7 of the extracted core the ramp gives 0.449756 V against 0.449759 V from the DC sweep, and no run of the 16 samples falls back to a transient operating point.
