# Counter logic

`kosa_count` (`rtl/kosa_count.sv`) is the channel's digital side. It runs from one 5 MHz clock, synchronises HIT with two flip-flops, counts the rising edges of the synchronised HIT into a 12-bit saturating counter and drives CLR, PD and TRIM[4:0] into the analog channel. A 6-bit shift register and a shadow register hold the configuration, and a 12-bit shift register reads the count out. Synthesis in the stock flow gives 248 cells of the kit's library, 57 of them flip-flops.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | input | 1 | 5 MHz clock, every register on its rising edge |
| `rst_n` | input | 1 | reset, active low, asserted asynchronously and released through a two-flop synchroniser |
| `hit` | input | 1 | HIT from the channel's hit latch, asynchronous |
| `count_en` | input | 1 | 1 lets a rising edge of HIT increment the counter |
| `cfg_in` | input | 1 | serial configuration data |
| `cfg_shift` | input | 1 | 1 shifts `cfg_in` into the configuration shift register |
| `cfg_load` | input | 1 | strobe that copies the shift register into the shadow register |
| `read_load` | input | 1 | copies the count into the readout register and starts a new count |
| `read_shift` | input | 1 | 1 shifts the readout register towards `read_out` |
| `read_out` | output | 1 | serial count, MSB first |
| `clr` | output | 1 | CLR of the hit latch |
| `pd` | output | 1 | PD of the channel, 1 powers it down |
| `trim` | output | 5 | TRIM[4:0] of the discriminator's trim DAC |

Every port is a plain scalar or vector of `logic`, so the module can run under ngspice's `d_cosim` with Icarus as it is. Compile it with `iverilog -g2012`.

## Registers

| Register | Bits | Reset value | Function |
|---|---|---|---|
| `reset_meta`, `reset_sync` | 1 + 1 | 0 | reset release synchroniser, `reset_sync` resets every other register |
| `hit_meta`, `hit_sync` | 1 + 1 | 0 | HIT synchroniser |
| `hit_last` | 1 | 0 | `hit_sync` one clock earlier, for the rising edge |
| `count` | 12 | 0 | photon count, saturates at 4095 |
| `read_data` | 12 | 0 | readout shift register, `read_out` is its bit 11 |
| `cfg_data` | 6 | PD 1, TRIM 16 | configuration shift register, {PD, TRIM[4:0]} |
| `pd`, `trim` | 1 + 5 | 1, 16 | shadow register that drives the channel |
| `dead` | 6 | 0 | clocks left in the clear after a hit |
| `wake` | 9 | 256 | clocks left in the hold after PD falls or reset is released |
| `clr` | 1 | 1 | CLR, registered so that it never glitches |

## Counting

A rising edge of HIT reaches `hit_sync` on the second clock edge after it and increments the counter on the third, if `count_en` is high at that edge. The counter stops at 4095. On the same edge the clear starts, and CLR stays high for 40 clocks (8 us), longer than the longest time over threshold at slow_cold. The clear starts whenever `hit_sync` is high and no clear is running, whatever `count_en` is, because a hit that is not counted must still be cleared. If it were left set, HIT would stay high, no later photon could give a rising edge, and the count would stay at zero once `count_en` rises. `count_en` therefore gates only the increment.

The hit latch is set by an edge and cleared while CLR is high, so a discriminator output that is still high when the clear ends does not set it again, and the next photon gives a new edge. Between two clears, CLR stays low for at least one clock.

## Configuration

You shift the 6-bit word {PD, TRIM[4:0]} in MSB first: PD goes first and TRIM[0] last, one bit per clock with `cfg_shift` high. A clock with `cfg_load` high then copies the word into the shadow register, and PD and TRIM change together on that edge. Shifting never changes PD or TRIM, so you can shift while the channel counts. If `cfg_load` and `cfg_shift` are high on the same edge, the shadow register takes the word as it was before that shift.

## Readout

A clock with `read_load` high copies the count into the readout register and restarts the counter from zero, so no photon is lost between frames. An edge counted on that same clock starts the new count at 1. `read_out` then shows bit 11, and each clock with `read_shift` high moves the next bit out, with zeros behind the last. `read_load` wins over `read_shift`.

## Reset and wake

Reset is asynchronous: while `rst_n` is low, every output takes its reset value at once (CLR 1, PD 1, TRIM 16, `read_out` 0). Its release passes through the two-flop synchroniser, so the registers leave reset on the second rising clock edge after `rst_n` rises and every release is synchronous to `clk`. A shift or a strobe on those two edges is lost.

CLR is held while reset is asserted, while PD is 1, and for 256 clocks (51.2 us) after PD falls. CLR falls on exactly the 256th clock edge after the edge on which the strobe clears PD. The same 256-clock hold starts at the release of reset, because, with PD held at 1 through the VDD ramp, the channel's wake after power-up is the wake after PD falls. Since reset puts PD at 1, the hold after power-up ends 256 clocks after you first load PD = 0. Keep `rst_n` low while VDD ramps up, so that PD is 1 through the ramp (datasheet, Wake-up after power-down).

## Fill

The block is 160 um by 160 um. The kit's DRC deck holds the whole block to global density windows, and the cells and wiring alone fall short on every layer, so the layout is filled in two steps. After routing, the flow fills the free row space with `sg13g2_fill_8` and `sg13g2_fill_4`, which carry dummy Activ and GatPoly, and closes the last gaps with `sg13g2_fill_2` and `sg13g2_fill_1`. `flow/fill.py` then draws the kit's filler layers (datatype 22) into the final GDS, at least 1 um inside the block's edge, with the keep-outs of the kit's filler macros.

| Layers | Filler shapes | Keep-outs |
|---|---|---|
| Activ, GatPoly | 4.4 um by 3.4 um Activ blocks, each crossed by a 5 um by 1.4 um GatPoly bar, in rows and then turned upright, and 1.4 um squares with 2.4 um by 0.8 um bars in what is left | Activ filler 0.42 um from Activ, 1.1 um from GatPoly and Cont and 1 um from NWell edges, GatPoly filler 1.1 um from Activ, GatPoly, Cont, pSD and NWell edges |
| Metal1 to Metal5 | squares of 2 um plus the distance, then 4 um by 2 um bars both ways, then 1 um squares, all spaced by the distance (1.0, 0.6, 0.8, 1.2 and 1.2 um) | 0.42 um from the layer's metal |
| TopMetal1, TopMetal2 | 5 um by 10 um bars, 3.05 um apart | 3 um from the layer's metal |

| Layer | Window | Cells and wiring | Filled |
|---|---|---|---|
| Activ | 35 to 55% | 19.5% | 40.0% |
| GatPoly | at least 15% | 16.3% | 26.1% |
| Metal1 | 35 to 60% | 15.0% | 43.2% |
| Metal2 | 35 to 60% | 3.3% | 46.2% |
| Metal3 | 35 to 60% | 2.8% | 43.8% |
| Metal4 | 35 to 60% | 0.5% | 46.9% |
| Metal5 | 35 to 60% | 1.0% | 47.4% |
| TopMetal1 | 25 to 70% | 15.4% | 45.8% |
| TopMetal2 | 25 to 70% | 15.8% | 43.1% |

The merged GDS without the layer fill stays in `build/flow` as `6_1_merged.gds`, and `6_final.gds` holds the filled block. The parasitics that time the block are extracted from the routed database, which has no layer fill, so the timing figures leave out the fill's coupling to the wires.

## Verification

Each bench is a command bench of `signoff/channel.toml` with no corners. You can run each by hand from the project's root, where a mismatch or an unknown output makes it exit non-zero:

```
tests/logic/run.sh logic        # or make logic
tests/logic/run.sh logic_reset  # or make logic-reset
flow/run.sh                     # or make flow
```

`logic` runs `tests/logic/kosa_count_tb.sv` in Icarus on the RTL and on a gate netlist that Yosys maps to the kit's typical library, and prints `failures`, the sum of both. The testbench contains its own model of the counter, which keeps each clear and hold as the clock edge at which it ends, and a model of the hit latch (set by a rising edge of `dout`, cleared while CLR is high). It compares CLR, PD, TRIM and `read_out` with the model at every falling clock edge, and each case also reads the count out against a fixed value.

| Case | What it drives |
|---|---|
| `reset_defaults` | reset, then PD, TRIM and CLR for 300 clocks |
| `wake_after_reset` | PD cleared after reset, CLR falls 256 clocks later |
| `wake_strobe_at_release` | shift and strobe from the edge that releases reset |
| `p2_sequence` | reset released with `count_en` low, a hit is cleared, `count_en` raised, the next photon counts |
| `hit_after_clear` | a 12 us `dout` across the clear, then photons right after CLR falls |
| `saturation` | 4100 photons give 4095, then a new count after the readout |
| `pd_during_counting` | PD set while counting, photons during PD and the hold are not counted |
| `pd_during_hold` | PD set again inside the hold restarts it |
| `config_while_counting` | a new word shifted in while photons arrive, TRIM and PD unchanged until the strobe |
| `readout_pattern` | 1365 counts (alternate bits) read out, then an empty count |
| `reset_while_counting` | reset asserted between clock edges |
| `random` | 3000 clocks of random photons and controls, fixed seed |

`logic_reset` (`tests/logic/kosa_count_reset_tb.sv`) starts with every input unknown, asserts reset between clock edges, defines the inputs at release and runs through the wake, a readout and a configuration. It prints `unknown_outputs`, the number of output bits that were X or Z at any falling edge from the assertion of reset on, on the RTL and on the gate netlist.

`flow` runs the stock OpenROAD flow scripts of the ihp-sg13g2 platform on `flow/config.mk` in `build/flow`, with the constraints in `flow/kosa_count.sdc`: synthesis through Yosys's `read_slang`, floorplan, placement, clock tree, routing and fill cells. The flow repairs the slow and the fast corner together. `flow/fill.py` then fills the final GDS, and the flow's `drc` target runs the kit's deck (`sg13g2_minimal.lydrc`) on it. That deck checks the densities but not the filler shapes, so the kit's full deck (`sg13g2_maximal.lydrc`) also runs, and its filler rules count as DRC violations too. After it, `flow/timing.tcl` times the routed layout with OpenRCX parasitics and the SDC's 5% derate in one OpenROAD session for each corner, and the script prints the worst setup and hold slack of both, and the routing plus DRC violations. It fails when any step fails, when a figure can't be read, or when the constraints leave an endpoint or port unchecked. The asynchronous inputs `hit` and `rst_n` have a 10 ns bound on their wire delay into the synchronisers and no hold check, and that bound sets the worst setup slack.

## Results

From `signoff sim signoff/channel.toml BENCH --corner tt` on this RTL. The logic figures are zero-delay Icarus runs, and the timing comes from the routed layout with extracted parasitics at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.

| Figure | Limit | Result | Bench |
|---|---|---|---|
| Mismatches against the model, RTL and gates | 0 | 0 | `logic` |
| Outputs unknown after reset, RTL and gates | 0 | 0 | `logic_reset` |
| Worst setup slack, slow and fast | at least 0 ns | 9.635 ns (slow), 9.851 ns (fast) | `flow` |
| Worst hold slack, slow and fast | at least 0 ns | 0.332 ns (slow), 0.115 ns (fast) | `flow` |
| Routing violations | | 0 | `flow` |
| DRC violations, kit deck | | 0 | `flow` |
| Filler rule violations, full deck | | 0 | `flow` |
| Routing plus DRC violations | 0 | 0 | `flow` |
| Slew, load and fanout violations, slow and fast | | 0 | `flow` |

With the patch `tests/faults/clear_only_counted.patch`, which starts the clear only for counted edges, `logic` fails in `p2_sequence` (434 failures), and signoff's fault check reports it caught by the row `logic_bench`.
