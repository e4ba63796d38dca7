# gmin steps of 2 stalled the trim search's first operating point

The channel configuration runs dynamic gmin stepping in steps of 2 in place of ngspice's 10 (`[spice] options = "gminfactor=2"`, also in the crossings configuration), because with the coarser steps a few runs fell back to a transient operating point where the wake timer's outputs flip. On the extracted front end the trim search's first operating point then failed every stepping by hand at tt (dynamic gmin, true gmin, source stepping, then the transient fallback), where the default steps converged by dynamic gmin stepping.

Dropping the option from the configuration was tried and undone. Without it `wake` at tt failed outright ("Transient op failed, timestep too small" at its code-16 sweep), one of 16 `spread` samples at tt did the same, and so did the first sweep of `count` at tt; the node sets that a shared harness then gave every bench broke `wake`'s power-down runs, whose supply starts at 0 V. The trim search now sets `gminfactor=10` in its own deck, which overrides the configuration for that bench alone.

`csa_wake` at slow_cold, whose operating point is in power-down with most nodes of the CSA and the bias block held only by leakage, fell back with `itl1=1000`, with 50 gmin and source steps, with gmin at 1e-12 in place of 1e-14 and with gmin steps of 10 or 1.5. With gmin steps of 3 in its own deck it converges by gmin stepping at the three corners and the four crossings, and settles in 45.3 us at slow_cold against 44.8 us from the fallback (one-off runs of the channel run's `csa_wake` folders, then `make crossings`). `twopulse` fell back at tt in steps of 2 and at tt and slow_cold in steps of 10; in steps of 3 in its own deck it converges at the three corners with the same figures (second pulse sets HIT, shifts of 101.6, 63.3 and 82.2 e, one-off runs of the channel run's folders). Still open: `spread` reaches the operating points of three of its 16 samples at tt through the transient fallback, which signoff notes; gmin steps of 3 mend those three but send two others through it.
