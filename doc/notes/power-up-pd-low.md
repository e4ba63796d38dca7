# Power-up with PD low

Failure. The datasheet gave no power-up sequence for PD, so a user who never powers the channel down could tie PD low from the start. In a one-off run of the whole channel at tt (extracted CSA, shaper and core; bias block, latch and test buffer schematic; 460 fF and 1 pA drawn out of DET, IBIAS 2 uA, TRIM 16, VTH 600 e below the rest of `sh`, no initial condition), VDD rose from 0 to 1.2 V in 100 us with PD low throughout, CLR was held until 51.2 us after the ramp, as the counter's hold does, and 1640 e came 3 us after CLR fell. The CSA output stood at 0.84 V when CLR fell, against its rest of 0.28 V, and HIT stayed low. The same run with PD at 1 until 5 us after the ramp had the output at 0.28 V when CLR fell, and HIT set. The deck was a copy of the `fe55` run folder's netlists with its own sources, not a bench of the project.

Cause. The bias block's wake timer starts as soon as its supply rises with PD low, not only when PD falls. In that run the hold ran from 13 us to 58 us into the ramp, while VDD rose from 0.16 V to 0.69 V, far below the 1.08 V at which the channel is specified. The hold therefore ties the input to the output before the CSA and the `vfb` replica have their operating point, and when it ends they are not at rest. Afterwards only Mf's forward current of about 10 pA can move the input, and in that run the output did not come back at all: it stood at 0.78 V at the end of the ramp and at 0.84 V when CLR fell. The project's benches ramp VDD only with PD at 1 (`wake`, and `count`, where the counter's reset holds PD, both with 1 us ramps) or start from an operating point, so none of them met this.

Fix. PD is held at 1 while VDD ramps, as `kosa_count` does from its reset. The datasheet says so at PD in its Pins table and in its section Wake-up after power-down, and the counter document ties the hold after reset release to that sequence. The circuit is unchanged.
