# Drawn shaper

The CR-RC shaper is drawn as one cell, `shaper`, by the Magic script `layout/shaper.tcl`. The transistors and the three MIM capacitors come from Magic's generators in the kit (`sg13g2::sg13_lv_pmos_draw`, `sg13g2::sg13_lv_nmos_draw` and `sg13g2::cap_cmim_draw`). The poly resistor unit comes from the kit's KLayout PCell, which `layout/shaper_rppd.py` writes to `build/gds/shaper_rppd.gds` before Magic runs, and the script reads it after `gds readonly true`. The cell is 82.3 um by 115.3 um, and signoff gives its area as 9485 um2.

![Shaper layout](shaper.png)

## Network

The input from the CSA's follower passes Rs into C1, whose top plate is the OTA's inverting input `vm`. Rf in parallel with C2 closes the loop from `fb`, which the channel ties to `out`. The OTA is a PMOS pair on a 2 uA tail with an NMOS mirror, followed by an NMOS common-source stage with a 3 uA PMOS source. Cc in series with Rz sets its Miller compensation.

Every resistor is the same rppd unit: w 0.5 um, l 109 um and b 1, which is two runs of 109 um joined by one bend. At 27 C the kit's model gives a unit 111 kohm with typical passives, 122 kohm with wcs and 100 kohm with bcs, so Rf/Rs is fixed by the unit counts at every corner.

| Element | Make-up | Value at tt | Role |
|---|---|---|---|
| Rs | 2 units | 222 kohm | with the follower's 27 kohm, 0.87 us on C1 |
| Rf | 14 units | 1.56 Mohm | 0.78 us with C2 |
| Rz | 1 unit | 111 kohm | left-half-plane zero of the compensation |
| C1 | cap_cmim 48.44 um square | 3.5 pF | input capacitor, blocks the CSA's level |
| C2 | cap_cmim 18.2 um square | 0.5 pF | feedback capacitor, C1/C2 of about 7 |
| Cc | cap_cmim 15.22 um square | 0.35 pF | Miller capacitor |

Rf is fourteen units, not the sixteen that the former ratio of a single Rs and Rf would suggest. The model puts each unit's body capacitance at its two terminals, so the chain is a distributed RC line, and with sixteen units the peak and the channel's sensitivity rose by 5%. The note *Rf in units raised the shaper's gain* gives the runs. On the schematic `shaper_step` gives 894 ns at tt and 750 to 1058 ns over the three corners, and the channel's `gain` bench gives 488 mV/fC at tt.

The schematic has no estimated wire loads inside the shaper any more, because the extraction gives the real ones. The channel top level keeps its own loads between the blocks.

## Building

```
make layout       # draws build/gds/shaper.gds, after the rppd unit
make layout-png   # writes doc/shaper.png
signoff extract signoff/shaper.toml shaper   # LVS and build/extracted/shaper.spice in seconds
signoff run signoff/shaper.toml -j 2         # DRC, LVS, extraction, shaper_peaking and the fault
```

The unit's l, w and b are set in `layout/shaper_rppd.py` and in `xschem/shaper.sch`. They must agree, and LVS reports a difference as a size mismatch of the merged Rs, Rf or Rz.

## Floorplan

The resistor bank fills the left side. Its 19 units stand side by side at a pitch of 1.36 um, so every poly run in the bank is 0.5 um wide with 0.18 um spaces. From left to right they are a dummy, Rf1 to Rf7, Rs1 and Rs2, Rf8 to Rf14, Rz and a dummy. Rs sits in the middle of the Rf units, so both have the same centroid. Both heads of a unit are at the bottom of the bank. Neighbouring units of one chain are joined by metal1 bars between their heads, and Rf7 reaches Rf8 over the Rs units on metal2. The dummies have both heads on VSS.

Below the bank a routing channel holds six metal2 tracks (in, fb, nrs, vm, nz and out), and under it the VSS rail with its substrate tap runs the full width of the cell. The tap is also the bulk contact of the rppd units. A corridor right of the bank carries the metal4 risers of fb, nrs and vm up to the capacitors.

C1 takes the upper right, level with the top of the bank. C2 and Cc sit under it, and the OTA under them. The top plates of C1 and C2 are joined on TopMetal1, and every bottom plate reaches its riser through a metal5 tab.

The OTA is drawn from the bottom up as follows.

- The mirror loads M3 (A) and M4 (B) are stacked as dummy, A, B, B, A, dummy, each a 1 um / 8 um finger, with M6 to their right.
- The input pair is one ten-finger strip, dummy, A A B B B B A A, dummy, where A is M1 on `vm` and B is M2 on `vbl`. Its n-well is on the tail, as the schematic's bulk connection asks, and is tapped at both ends because the strip is wider than the 20 um that one tap may cover.
- The tail source M0 and the output source M5 share one five-finger strip with joined gates on `vbp`, in a well on VDD with the VDD rail above it.

LVS merges the fingers of each side into the schematic's single devices and drops the shorted dummies.

## Ports

Every port is labelled in the top cell, in the schematic's order.

| Port | Layer | Where (um) |
|---|---|---|
| in | Metal2 | left edge, end of the in track, y = -1.2 |
| out | Metal2 | right edge, out track, y = -4.45 |
| fb | Metal2 | right edge, fb track, y = -1.85 |
| vbl | Metal2 | right edge, gate line under the pair, y = 13.71 |
| vbn | Metal2 | right edge, y = 15.71; nothing inside uses it |
| vbp | Metal2 | right edge, gate line under the source strip, y = 21.805 |
| vdd | Metal1 | right end of the VDD rail, y = 25.0 |
| vss | Metal1 | right end of the VSS rail, y = -5.4 |

The right edge is at x = 81.1 um and the left edge at x = -1.1 um, in the cell's own coordinates.

## Results

`signoff run signoff/shaper.toml -j 2` ends SIGNOFF PASS: no error in the kit's KLayout deck, an LVS match, the extraction, `shaper_peaking` met at every corner and the planted fault caught. The figures below come from `shaper_step` in that run, on the extracted shaper (capacitance only) with the test buffer on its schematic. The peak is the fall of `sh` for the 1640 e step.

| Corner | Peaking time, extracted (ns) | Peak at 1640 e, extracted (mV) | Peaking time, schematic (ns) |
|---|---|---|---|
| tt | 909 | 117.5 | 894 |
| slow_cold | 1075 | 117.8 | 1058 |
| fast_hot | 764 | 117.0 | 750 |

The limit of `shaper_peaking` is 700 to 1300 ns. The schematic column comes from `signoff sim signoff/channel.toml shaper_step --corner tt,slow_cold,fast_hot`.

The run reports `shaper.area_um2` = 9485 and `shaper.wiring_fF` = 550 fF. About 414 fF of the wiring figure lies on the poly bodies of the rppd units, which Magic extracts as nodes of their own, so only their small coupling to the wires loads the circuit. The model already counts the body capacitance at each unit's terminals. The other 137 fF is on the signal nets. Counting every capacitor that touches a net, nrs carries 42 fF (24 fF of it to VSS, mostly under C1's bottom plate), vm 35 fF, fb 21 fF, nz 16 fF, tail 15 fF, out 13 fF, d1 12 fF and d2 10 fF.

The planted fault `rf_unit_bypassed` (`tests/faults/rf_unit_bypassed.patch`) draws a metal1 bar across the heads of Rf5. LVS fails on it, because the merged Rf of the layout is 2849.3 um long against 3068.5 um in the schematic.
