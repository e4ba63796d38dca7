# CSA wake held up by the filtered source gate

At ss, 0 C and 1.08 V with bcs passives, `csa_wake` (CSA and bias blocks, schematic) gives 91.3 us against the 50 us of the project row on the wake time. With wcs passives at the same silicon, temperature and supply (the slow_cold corner) it gives 29.0 us.

After the `vfb` ramp the CSA output sits about 5 mV above the level that the bench takes as final (its average from 140 to 150 us) and then slides down with the filtered gate of the input current source, `vpsrc`. At ss and 0 C that gate settles over milliseconds. In a 3 ms run of the same bench it reads 0.421 V at 150 us and 0.378 V at 3 ms, while the operating point of `csa_op` puts it at 0.363 V. With bcs passives the smaller timer capacitor ends the hold earlier and the output overshoot is larger, so the output leaves the 3 mV band only 91.3 us after PD falls.

The same run shows that the 140 to 150 us level is not final at slow_cold either. Measured against the level at 3 ms, the output leaves the 3 mV band 106 us after PD falls with wcs passives and 188 us after with bcs passives.

The source filter was rebuilt with an NMOS pseudo-resistor (note *Source filter lost its bias at slow_cold*), and `csa_wake` now runs for 1 ms and takes its final level from 950 us to 1 ms. The case gives 36.5 us (`make crossings`, ss_cold_low_bcs, schematic), and the three corners give 30.6, 29.4 and 20.0 us at tt, slow_cold and fast_hot. The row `csa_wake_time` of the crossings configuration keeps this case.
