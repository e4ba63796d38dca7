# gmin steps of 2 stalled the trim search's first operating point

The channel configuration runs dynamic gmin stepping in steps of 2 in place of ngspice's 10 (`[spice] options = "gminfactor=2"`, also in the crossings configuration), because with the coarser steps a few runs fell back to a transient operating point where the wake timer's outputs flip. On the extracted front end the trim search's first operating point then failed every stepping by hand at tt (dynamic gmin, true gmin, source stepping, then the transient fallback), where the default steps converged by dynamic gmin stepping.

Dropping the option from the configuration was tried and undone. Without it `wake` at tt failed outright ("Transient op failed, timestep too small" at its code-16 sweep), one of 16 `spread` samples at tt did the same, and so did the first sweep of `count` at tt; the node sets that a shared harness then gave every bench broke `wake`'s power-down runs, whose supply starts at 0 V. The trim search now sets `gminfactor=10` in its own deck, which overrides the configuration for that bench alone.

Still open: `twopulse` and `csa_wake` still reach some operating points through the transient fallback, which signoff notes in the channel run. For `csa_wake` at slow_cold, whose operating point is in power-down with most nodes of the CSA and the bias block held only by leakage, `itl1=1000`, 50 gmin and source steps, and gmin at 1e-12 in place of 1e-14 each fell back too (operating point alone, by hand). Both benches still meet their rows at slow_cold (`twopulse_hit` 1, `csa_wake_time` 44.8 us, `signoff sim signoff/channel.toml BENCH --corner slow_cold`, without the option).
