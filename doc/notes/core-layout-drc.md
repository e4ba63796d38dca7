# First drawing of the core failed DRC

The first `layout/core.tcl` passed LVS but left 41 errors in the kit's KLayout deck (maximal rule set) and a handful in the main set:

| Rule | Where | Cause |
|---|---|---|
| M2.d, M3.d | every via1 on via2, and via2 on via3 | a square 0.29 um pad between two stacked cuts has 0.084 um2, under the 0.144 um2 minimum |
| M1.d | gate pads of the switch pairs | a 0.46 um by 0.16 um pad plus its via pad stays under 0.09 um2 |
| M2.b, M3.b | pads joined by short straps | two square pads on a 0.2 um strap leave a notch under 0.21 um |
| M2.b | the load_sh line | a stub of the hysteresis strip and one of the first switch pair met the line 0.44 um apart |
| M1.b | inverter gates, M11 and M14 | a notch where the gate strap met the pad, and drains routed past their own gate pads |
| Gat.b | input pair over the loads | 0.105 um between the top dummy load's poly and the pair's gate pads |

The script now uses pads that are long in the direction of their strap, 0.3 um by 0.52 um pads between stacked cuts, gate vias moved 0.07 um off the pad, a hysteresis strip placed so that its load_sh stub shares the first pair's stub, inverter gate straps as wide as the pads, feedback drains that leave sideways, and the input pair placed from the loads' and the pair's outlines. The kit's deck then reports no error.
