# Reset current read low after source stepping

Failure. With 16 mismatch samples, `csa_op` gave a sigma of I_F of 19.0% of the mean at fast_hot and 0 C, with samples down to 6.75 pA, and one sample at slow_cold and 0 C was refused for ngspice's transient fallback. Runs of the channel run's own folders with mismatch in one group of devices at a time gave values in two clusters whatever the group: with mismatch in the tie switch alone, twelve samples read 10.71 pA and four read 7.99 pA.

Cause. The samples that read low had reached their operating point through ngspice's source stepping, after dynamic and true gmin stepping failed. From that operating point the transient did not start at rest: the replica's drain fell by 0.16 mV in the first 0.9 us and kept falling, and the output rose by about 300 uV before the step. Every value printed by the `op` command was the same in both clusters to 1 uV, so the operating point itself was right, and a tighter tolerance did not help either: at reltol 1e-5, 1e-6, 1e-7 and 1e-8 the same sample read 10.71, 7.99, 7.99 and 10.70 pA, following whichever way ngspice reached the operating point. With all samples forced through source stepping (gminsteps=10), all sixteen drifted by 290 to 310 uV. The size of the error shrank with the device gmin: at a gmin of 1e-14 S source-stepped samples drifted by 18 uV at most and read within 0.3% of the samples that gmin stepping reached.

Fix. The `csa_op` deck runs at a gmin of 1e-14 S with gmin steps of 1.5, at which all 96 mismatch samples of the base design reached an operating point (five by source stepping, drifting 18 uV at most). The post now refuses a run whose output moves more than 150 uV between the operating point and the step: at this gmin, runs of the tt samples that came through source stepping moved 50 to 71 uV and read I_F within 0.3% of the same samples reached by gmin stepping (`signoff sim signoff/channel.toml csa_op --corner tt`, four of 48 samples). The few samples that still need the transient fallback get it for 2 ms instead of ngspice's 10 us, which ended inside the wake logic's hold with `vfb` at 0.98 V; after 2 ms the replica has settled (slow_cold, 0 C, one sample: `vfb` 0.427 V against 0.419 to 0.421 V for its neighbours, output drift 0 uV), and the post accepts a fallback that states at least 1 ms in the log.

Once read correctly, the sigma of I_F at fast_hot and 0 C was 11.4% (base design, these runs), and its largest share is Mf's own mismatch: with mismatch in Mf alone the sigma was 9.4%, in M1 alone 4.0%, in the replica input M1r alone 6.5%, in the reference mirrors 3.1% and in M2 0.4% (one-off copies of that sample folder's deck with the kit's `mm_ok=0` on every other device).
