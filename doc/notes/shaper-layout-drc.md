# First drawing of the shaper failed DRC

The first `layout/shaper.tcl` matched the schematic in LVS at once, but the kit's KLayout deck reported three rules.

| Rule | Where | Cause |
|---|---|---|
| NW.e | both ends of the VDD rail's well tap | the tap's n+ diffusion ended 0.23 um inside the well edge, against 0.24 um |
| M2.a | the corner of the load gate line and its join, and the corner of d2 and M6's gate line | the horizontal wire stopped at the centre of the vertical one, which left a notch under 0.2 um |
| TM1.a | where d2's TopMetal1 strip meets Cc | the 1.64 um strip stood 0.43 um past the left edge of Cc's top plate, which left a narrow step |

The tap was shortened, the horizontal wires now run half a width past the corner, and Cc is placed from the d2 riser so that the strip lands wholly on its top plate.

The shortened tap then failed LVS: its metal1 no longer reached the start of the VDD rail, which left a 0.13 um gap (M1.b), and the source strip's well and sources were cut off from the `vdd` port. The rail now starts 0.6 um inside the strip's outline. The kit's deck then reports no error, and LVS matches.
