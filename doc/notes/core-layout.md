# Drawn core

The discriminator and the 5-bit trim DAC are drawn as one cell, `core`, by the Magic script `layout/core.tcl`. Every transistor comes from the kit's own generators (`sg13g2::sg13_lv_nmos_draw` and `sg13g2::sg13_lv_pmos_draw`) as a cell of its own, and the script places these cells and wires them with explicit boxes. The cell is 56.4 um by 61.9 um (3491 um2).

![Core layout](../core.png)

## Building

```
make layout       # draws build/gds/core.gds
make layout-png   # redraws it and writes doc/core.png
signoff extract signoff/core.toml core   # LVS and build/extracted/core.spice in seconds
signoff run signoff/core.toml -j 2       # DRC, LVS, extraction and dac_step
```

`make test` draws the layout before it signs off every configuration.

## Floorplan

From the bottom up the cell holds the DAC array, the hysteresis strip, the two steering lines, the five switch pairs, the trim lines, the inverters and the comparator.

The DAC array has 6 by 11 units (sg13_lv_nmos 1 um / 8 um), the outer ring being dummies with gate, drain and source on VSS. Bit 4 fills the middle 16 positions symmetric about both axes, bit 3 and bit 2 take the next positions, also symmetric about both axes, bit 1 takes two positions mirrored through the centre, and so do the fixed unit and the hysteresis unit. Bit 0 and three spare dummies take the rest of the top and bottom inner rows. Each row has a VSS rail with a substrate tap in the channel below it, and each drain net runs on an M3 track in that channel to a vertical M4 trunk. The trunk of each bit rises straight to the middle contact of its switch pair.

Mda, Mha, Mhb and Mdb are one four-finger strip whose contacts are load_sh, load_sh, hysteresis, load_vth and load_vth, so the strip is symmetric about the hysteresis node. The load_sh and load_vth lines are M3 lines of equal length, and each reaches the comparator through its own M4 riser, the two mirrored about the comparator's centre line. In the comparator the two load drain straps and their tracks over the input pair are mirror images too.

The input pair is one ten-finger strip, dummy, A A B B B B A A, dummy, with the tail on every other contact, so M1 (A) and M2 (B) share one centroid. The first-stage loads M3 and M4 are each drawn as two fingers of half the width, stacked as dummy, A, B, B, A, dummy. LVS merges the two fingers into the schematic's single device.

## Resizing the comparator

The comparator's sizes are the named parameters at the top of the script, with `w` summed over fingers as in the schematic. After a change to `xschem/disc.sch`, edit the same sizes in the script and run `signoff run signoff/core.toml -j 2`. The placement follows the cells' outlines, but a large change can still break a spacing rule, which the sign-off DRC reports. The input pair keeps four fingers per side and the loads two.

## Ports

| Port | Layer | Where |
|---|---|---|
| sh, vth | Metal2 | gate lines above and below the input pair |
| trim0 to trim4 | Metal3 | left ends of the trim lines |
| dout | Metal3 | right end of the dout line |
| vbp | Metal2 | left end of the tail gate line |
| vunit | Metal2 | top of the unit gate strap at the right of the array |
| vhys | Metal2 | left end of the hysteresis unit's gate line |
| vdd | Metal1 | right-hand VDD strap |
| vss | Metal1 | left-hand VSS strap |

## Results

`signoff run signoff/core.toml` ends SIGNOFF PASS: no error in the kit's KLayout deck, an LVS match, and `dac_step` met. The figures below come from `core_dc` on the extracted core (capacitance only).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| LSB (mV) | 1.58 | 1.47 | 1.87 |
| Largest code step (mV) | 1.70 | 1.62 | 2.04 |
| Hysteresis at code 16 (mV) | 1.86 | 2.34 | 2.18 |
| Window centre at code 16 minus the 0.45 V baseline (mV) | 0.52 | -0.12 | 1.46 |

Over 16 mismatch samples at tt the largest code step is 1.72 to 2.31 mV, against the limit of 4.4 mV in the row `dac_step`. On the core's schematic, 16 mismatch samples at tt give 1.65 to 2.15 mV.
