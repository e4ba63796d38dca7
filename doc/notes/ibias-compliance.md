# Operating point lost on the reference's compliance

Failure. After the tie and the early boost end went into the bias block, `csa_op` reached its operating point through ngspice's transient fallback in a few mismatch samples (two of 16 at slow_cold and 0 C, one at slow_cold and 27 C, and one at tt and 0 C). The fallback ran too briefly for the wake timer to charge, so the timer node sat near 0.45 V, hold was on and `vfb` near VDD, and Mf read a margin of thousands. Nodesets on the timer and hold nodes, fewer gmin steps, or a 10 Tohm shunt on every node moved the failure to other samples rather than removing it.

Cause. ngspice's diagnostics (`set ngdebug`) showed the node `ibias` going to nan in gmin stepping: the bench's ideal 2 uA reference has no compliance, so while the bias mirror is not yet conducting it drives IBIAS to hundreds of volts, and the device models fail there.

Fix. Every bench that drives IBIAS from an ideal source now has a diode (`dpantenna`, 10 um by 10 um) from IBIAS to VDD, as at the pin's ESD diode, so IBIAS cannot rise beyond a diode above VDD. With it, and with the nodesets left out, six samples that had failed (three of an earlier bias block, three of the final one) reach their operating point by gmin stepping, without the fallback; with the nodesets kept, one of them still fell back, so `csa_op` has none. A gmin of 1e-14 S in place of the default changed neither the convergence of these samples nor the figures of `csa_op` at fast_hot and 70 C.
