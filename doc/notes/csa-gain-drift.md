# CSA gain bench read a drifting rest level

At fast_hot the operating point of the CSA and bias block needs source stepping, and the transient then starts with `vfb` falling by about 0.1 mV/us. The CSA output rises by 0.32 mV/us before the pulse (`csa_gain`, extracted CSA), against a return of about 0.2 mV/us from Mf, so the output still rises after the pulse. The first bench averaged the rest level over the 0.5 us before the pulse, which left it 0.08 mV short of the level at the pulse and gave 200.68 mV/fC.

The bench now reads the rest level as a line through the output at 1 us and 2 us, and the return as a line through 3 us and 5 us, and takes the step between the two lines at the middle of the pulse, which gives 200.37 mV/fC. Both slopes are printed (`drift_mv_us`, `return_mv_us`).
