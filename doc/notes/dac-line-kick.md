# DAC unit line moves while the discriminator fires

With its own diode of thirteen DAC units, fed 150 nA by eight vbp units in series, and 0.6 pF of cap_cmim to VSS, the `vunit` line still moved by 9.5 mV peak to peak at code 0 and 4.1 mV at code 16 in the 10 us after a 3300 e pulse (`twopulse`, tt, schematic). The hysteresis unit is no longer on this line, and `vbp` and `vbn` stay within 0.2 mV. The cause is in the DAC itself: while the pulse is above threshold, `load_vth` falls from 0.37 V to almost 0 V, the units steered to it enter triode, and their gate charge is drawn from `vunit`. At code 16 half the units sit on `load_sh`, which rises at the same time, so the kick is smaller.

The line now has 2.4 pF to VSS, which brings the excursion to 5.7 mV at code 0 and 2.4 mV at code 16. It recovers with the diode's time constant of about 0.7 us, long before the comparator can fire again, so the threshold of a following pulse is not moved. A steering node that stays in saturation during the pulse would remove the kick, but that belongs to the core.
