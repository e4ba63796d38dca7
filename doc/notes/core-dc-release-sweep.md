# core_dc release sweep stopped at the hysteresis fold

In one of 16 mismatch samples at tt (sample 11, core schematic), the downward DC sweep that finds the falling trip at code 16 stopped with "timestep too small" at VTH = 0.4484 V, where `dout` falls. The sweep ran out of Newton iterations at the fold of the hysteresis loop, so the falling trip had no value and `core_dc` failed.

The bench now sets `itl2=200`, which gives each point of a DC sweep enough iterations to cross the fold. Sample 11 then gives a hysteresis of 1.81 mV, and all 16 samples run on the schematic and on the extracted core.
