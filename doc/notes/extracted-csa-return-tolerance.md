# The extracted CSA's slow return stalled at ngspice's default tolerance

The model bench's CSA fit on the extracted CSA gave a residual of 17% of the step and a net return current of 1.0 pA at tt, against 2.6% and 7.7 pA on the schematic. In the bench's 330 e run the CSA output stopped 8 mV above rest: 80 us after the pulse Mf carried 4.08 pA while DET drew 2.15 pA (leakage and gate current), yet the output barely moved. The static I-V of Mf, from operating points with 1 to 8 pA drawn out of DET, agreed with the schematic's within 3%, and a 0 V source put in series with DET made the run return to rest. The return is numerical: at a relative tolerance of 1e-4 Newton accepts about 27 uV of error at DET's 0.27 V, and on 460 fF that is charge enough to hold the output. `abstol=1e-15` and `chgtol=1e-18` changed nothing; `reltol=1e-5` returns the output to within 0.2 mV of rest in 80 us, at 21.5 s against 20 s.

The model bench's CSA deck and `csa_op` now run at `reltol=1e-5`. With it the model's CSA fit has a residual of 2.35%, I_F 9.74 pA and I_G 1.21 pA at tt, and `model_agreement` reads 0.73% (`signoff sim signoff/channel.toml model --corner tt`). In the first channel run on the extracted CSA, `csa_op` sample 15 at slow_cold and 0 C read a return slope of -60 V/s, which the post refused. At `reltol=1e-5` the same sample shows the cause: its operating point converges only through ngspice's transient fallback, which leaves the replica's output `vfb` at 0.98 V instead of about 0.41 V. The post of `csa_op` now refuses any run whose operating point went through the fallback, and says so. Node sets for the bias block's power-down logic, a single transient in place of the operating point and the transient, and a shunt of 1e14 ohm at every node were each tried on that sample by hand; each fell back too, and the node sets made sample 1 fall back as well, so none was kept. The sample was on the pending list under `mf_forward_mismatch`. At a gmin of 1e-14 S with gmin steps of 1.5 it reaches its operating point by gmin stepping (note *Reset current read low after source stepping*): it carries 3.61 pA, the lowest I_F of the 96 samples, at a margin of 2.31.
