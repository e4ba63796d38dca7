# Shaper row held to the schematic by the test buffer

The first `signoff run signoff/shaper.toml -j 2` ended SIGNOFF FAIL. DRC, LVS, the extraction and the fault passed, but `shaper_peaking` failed with "tbuf has no layout yet; met on the schematic", although its values (764 to 1075 ns) were inside the limit.

The configuration listed the test buffer as a second `[[cell]]` with a schematic and no layout. In a configuration of kind analog every listed cell is a block under sign-off, so a row whose bench uses an undrawn cell counts only as met on the schematic.

The test buffer is only the load of `sh` in `shaper_step`, as in the channel, so its netlist now enters the bench through `[spice] include`. The shaper is then the only cell, simulated from its extracted netlist, and the run ends SIGNOFF PASS.
