# Wake hold of the counter one clock short

The first `kosa_count` reloaded its wake counter from the next value of PD, so the counter had already taken one step on the edge that cleared PD, and CLR fell 255 clock edges after the strobe instead of 256. The logic bench found it in every case that measures the hold (`wake_after_reset`, `pd_during_counting`, `pd_during_hold`), as a count of 255 and as a mismatch of CLR against the model on the last clock.

The wake counter now reloads from the present value of PD, so it holds 256 after the strobe edge and CLR falls on the 256th edge after it.
