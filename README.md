# kosa-pulse

kosa-pulse is a photon-counting pixel channel, delivered as a hard macro on IHP SG13G2 (sg13_lv devices, with one thick-oxide sg13_hv switch in the bias block; one supply of 1.08 to 1.32 V) for the detector chip of a medical X-ray imager. A charge-sensitive amplifier with a noise-matched NMOS input and a subthreshold MOS reset integrates the detector charge. A CR-RC shaper with about 1 us peaking time forms the pulse, and a two-stage discriminator compares it with a global threshold that a 5-bit trim DAC shifts per channel. The hit latch holds the first crossing until the next clear. Bias mirrors derived from one reference current feed every block and turn it off in power-down.

```
          INJ ──┤├── Cinj 5 fF
                 │
 DET ────────────●── CSA ── SF ── Rs,C1 ──▶ SHAPER (OTA, Rf‖C2) ── sh ──┬── CORE (disc + tdac) ── dout ── LATCH ── HIT
 460 fF, 1 pA        │ Cf 5 fF, Mf                         ▲ vbl         │        ▲ VTH    ▲ TRIM[4:0]              ▲ CLR, PD
 (testbench)         │ folded cascode                                      └── TBUF ── SHOUT
 IBIAS ── BIAS ── mirrors, filtered source gate, cascodes, vfb replica, vbl, DAC unit and hysteresis lines, PD and wake timing ── every block
```

## Results

The figures below come from the channel sign-off run, `signoff run signoff/channel.toml`, which `make test` and CI run, unless the row names another run. The CSA, the shaper and the core (discriminator and trim DAC) are simulated from the netlists that Magic extracts from their drawn layouts, with capacitance; the latch, the test buffer and the bias block are simulated from the schematic netlists of their xschem leaves, under the hand-written top level `spice/kosa_channel.spice`, which keeps the estimated wire loads between blocks. The sign-off table calls every row "on the schematic" because those three blocks are still schematics. The specification defines the threshold dispersion with the front end on its schematic; this run takes it on the extracted CSA, shaper and core, with mismatch in every device. The typical corner is tt at 1.2 V and 27 C; the range gives tt, slow_cold (ss, wcs passives, 1.08 V, 0 C) and fast_hot (ff, bcs passives, 1.32 V, 70 C). One bench at one corner: `signoff sim signoff/channel.toml BENCH --corner CORNER`. In the Source column, *channel run* is that run of 24 December 2026 on this configuration, in CI on a clean clone (spec stage 1198 s); it ended with two rows unmet, both on the pending list (below). Against the run of 23 December only `csa_op`, `csa_wake` and `twopulse` changed their decks, and only their figures moved.

| Figure | Specification | tt | Range over corners | Source | Bench |
|---|---|---|---|---|---|
| 1640 e pulse at a 600 e threshold sets HIT | hit = 1 | 1 | 1 at every corner | channel run | `fe55` |
| 1640 e through a falling INJ step sets HIT | (project row) | 1 | 1 at every corner | channel run | `fe55` |
| Wake: PD release, clear at 50 us, 800 e pulse, codes 0, 16 and 31 | hit = 1 | 1 | 1 at every corner | channel run | `wake` |
| Counter logic acting: VDD ramp, reset, wake, one 3300 e photon | counts exactly 1 | 1 | 1 at every corner | channel run, the counter's RTL in Icarus | `count` |
| Model against transistors on sensitivity, 330, 1640 and 3300 e | at most 5% | 0.73% | 0.52 to 1.01% | model fitted to channel run blocks | `model` |
| Threshold dispersion on the model, 1000 channels, s-curves through Cinj | quoted | 26.1 e rms before, 6.0 e rms after trim | tt only | model, with the spread that an earlier `trim` run measured on the schematic front end (model document) | `make trim-model` |
| Counter testbench mismatches, RTL and gates | none | 0 | no corners | Icarus | `logic` |
| Counter outputs unknown after reset | none | 0 | no corners | Icarus | `logic_reset` |
| Counter worst setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 9.635 ns, 0.115 ns | slow and fast Liberty corners | routed layout | `flow` |
| Counter routing and DRC violations, fill included | none | 0 |  | routed layout | `flow` |
| ENC at 460 fF, .noise estimate | at most 100 e rms (stretch 60) | 41.5 e at 27 C | 37.1 to 46.9 e over 0, 27 and 70 C | channel run | `noise` |
| Charge sensitivity at `sh` | 400 to 600 mV/fC | 458 mV/fC | 423 to 487 mV/fC | channel run | `gain` |
| Cinj of the run, from the INJ step's charge | 5 fF nominal | 5.28 fF | 4.82 to 5.78 fF | channel run; the extracted CSA adds 0.30 fF of wiring between DET and INJ | `gain` |
| INJ sensitivity against the DET pulse | (project row, within 5%) | -0.01% | -0.55 to -0.01% | channel run | `gain` |
| Integral nonlinearity, 330 to 3300 e | at most 3% | 0.064% | tt only | channel run | `linearity` |
| False hits in 20 us, 20 mV ripple at 5 MHz, codes 0, 16 and 31 | none | 0 | 0 at every corner | channel run | `ripple` |
| Power from VDD and IBIAS | at most 100 uW | 77.5 uW | tt only | channel run | `power` |
| Time walk, 1000 to 3300 e | at most 300 ns (stretch) | 226 ns | 213 to 265 ns | channel run | `walk` |
| Threshold dispersion before trim | quoted | 40.7 e rms | 16 mismatch samples at tt | channel run, mismatch in every device | `trim` |
| Threshold dispersion after trim | at most 20 e rms | 6.1 e rms | 16 mismatch samples at tt; codes 8 to 16, LSB 20.2 to 22.0 e | channel run, mismatch in every device | `trim` |
| Phase margin, CSA loop | at least 45 deg | 67.6 deg | 65.9 to 78.3 deg | channel run | `csa_loop` |
| Phase margin, shaper loop | at least 45 deg | 95.4 deg | 89.0 to 97.8 deg | channel run | `shaper_loop` |
| Phase margin, test buffer into 2 pF | at least 45 deg | 77.8 deg | 77.2 to 78.7 deg | channel run | `tbuf_loop` |
| Phase margin, `vfb` replica loop | at least 45 deg | 59.9 deg | 59.9 to 117.8 deg | channel run | `replica_loop` |
| Mf forward current I_F | (project row, at most 14 pA) | 9.64 pA | 5.49 to 11.16 pA over 0, 27 and 70 C; 3.61 to 13.96 pA over the 96 mismatch samples at slow_cold and fast_hot | channel run | `csa_op` |
| I_F over leakage plus gate current | (project row, at least 3) | 4.42 | **2.80** to 5.92 over 0, 27 and 70 C (missed at fast_hot and 70 C); down to **2.31** over the mismatch samples (slow_cold, 0 C); pending | channel run | `csa_op` |
| Second photon: 3300 e, then 1000 e 10 us later, sets HIT | (project row) | 1 | 1 at every corner, codes 0, 16, 31 | channel run | `twopulse` |
| Baseline shift 10 us after 3300 e | (project row, at most 200 e) | 101.6 e | 63.3 to 101.6 e, worst code | channel run | `twopulse` |
| `vfb` excursion after 3300 e, peak to peak | (project row, at most 2 mV) | 0.19 mV | 0.06 to 0.19 mV, worst code | channel run | `twopulse` |
| CSA settling after PD falls | (project row, at most 50 us) | 33.8 us | 31.5 to 45.3 us | channel run (CSA and bias block) | `csa_wake` |
| Spread of `vbl`, shaper offset and discriminator trip, sigma | quoted | 1.99, 0.90, 1.28 mV | 16 mismatch samples at tt | channel run | `spread` |
| Baseline of `sh` against temperature | quoted | +0.077 mV/K, +0.98 e/K | tt only, 0 to 70 C | an earlier run on the schematic front end, not rerun | `baseline` (`signoff sim signoff/channel.toml baseline --corner tt`) |

In `count` the counter's RTL (`rtl/kosa_count.sv`) runs in Icarus through ngspice's `d_cosim` and drives CLR, PD and TRIM of the channel, with a 5 MHz clock of 1 ns edges. VDD ramps up in 1 us and reset is released at 1.6 us, which leaves PD at 1 and TRIM at 16. The bench then loads PD = 0 and TRIM = 16 through the configuration register, waits for the 256-clock hold of CLR (51.2 us after PD falls), sets `count_en`, sends one 3300 e photon at a 600 e threshold and reads the count out of the readout register. The threshold comes from the run's own sensitivity and code-16 trip point, measured first with the counter left out of the circuit, because Icarus can run in only one analysis of an ngspice process.

The plots below are made by `make plots` from `signoff sim` runs of `linearity` (the pulse at `sh` for 330, 1640 and 3300 e) and `noise` (ENC at 0, 27 and 70 C with each corner's process and supply), at tt, slow_cold and fast_hot, on the schematic channel with the extracted core.

![Pulse at sh](doc/plots/pulse_sh.png)

![ENC over temperature](doc/plots/enc_temperature.png)

The spread before trim was 76.0 e rms with the first bias block and the core's schematic. The `vbl` diode alone gave about 46 e of it; with a larger `vbl` diode, its own mirror and a reference of composite units it was 26.3 e rms on the extracted core with the front end on its schematic (note on the baseline spread). With the CSA and the shaper extracted too, this run gives 40.7 e rms before trim and 6.1 e rms after. The trim search simulates codes 0, 16 and 31 and the five codes about the one nearest 600 e in each sample (note on the trim search on the extracted front end); the codes picked, 8 to 16, leave at least 8 codes of margin at each end of the DAC.

The runs at the crossings of the ranges (fast silicon at the low supply, passives against transistors) are in the note on the crossings, made by `make crossings`. One case misses a project row there: the drawn CSA settles 53.2 us after PD at ss, 0 C and 1.08 V with bcs passives, against 50 us; shorter followers in the bias block meet it but cost the channel its operating point in `wake` at fast_hot (note on the follower's gate at wake-up).

The ENC terms and the sizing of the input device are in the design note *Charge-sensitive amplifier and bias*. The faults found in the plan and at each review, with the run that covers each, are in *Design review*. The datasheet for a chip team that integrates the macro is *kosa-pulse datasheet* (`doc/datasheet.md`). The model and the trim procedure are described in *Channel model and trim procedure*, and the counter in *Counter logic*. What is not met is listed, with its reason, in `signoff/pending`, and CI prints that list at the end: the reset margin at fast_hot and 70 C and over the mismatch samples, one mismatch sample of `csa_op` whose operating point converges only through ngspice's transient fallback, the crossing case above, and the blocks and modes of later steps.

## Layout

Three blocks are drawn, each by a Magic script that places the kit's own devices from its generators (`sg13g2::sg13_lv_nmos_draw`, `sg13g2::sg13_lv_pmos_draw`, `sg13g2::cap_cmim_draw`), wires them with explicit paths and labels every port in the top cell, with no router. `make layout` writes `build/gds/core.gds`, `build/gds/csa.gds` and `build/gds/shaper.gds` (not committed), and `make`, the first command, builds them too, as the channel simulates their extracted netlists. `make layout-png` redraws the pictures below from the GDS. Each block has its own configuration, whose run checks the kit's DRC deck, LVS, the extraction, one planted layout fault that LVS must catch, and the block's own rows on the extracted netlist.

| Block | Script | Configuration | Area | Last run |
|---|---|---|---|---|
| Core (discriminator and trim DAC) | `layout/core.tcl` | `signoff/core.toml` | 3491 um2 | SIGNOFF PASS; largest step between adjacent codes at most 2.31 mV over 16 mismatch samples against 4.4 mV (`core_dc`) |
| CSA | `layout/csa.tcl` | `signoff/csa.toml` | 698 um2 | SIGNOFF PASS; `csa_gain` 172.1 to 198.7 mV/fC against 170 to 230 mV/fC; 6.73 fF of wiring on DET |
| Shaper | `layout/shaper.tcl` | `signoff/shaper.toml` | 9485 um2 | SIGNOFF PASS; peaking time 764 to 1075 ns against 700 to 1300 ns (`shaper_peaking`) |

In the core, the DAC array is common-centroid with a ring of dummy units, and the comparator's input pair and loads are interdigitated with dummies at the ends. In the CSA, the input device sits in its own substrate ring, DET is one short Metal2 wire with no other signal over or beside it, Cf and Cinj are cap_cmim next to the input and Mf lies beside Cf (design note *Charge-sensitive amplifier and bias*, Layout). In the shaper, the OTA's input pair is interdigitated with dummies, Rs, Rf and Rz are units of one rppd resistor from the kit's KLayout PCell, side by side in one bank, and C1, C2 and the Miller capacitor are cap_cmim (design note *Drawn shaper*). The latch, the test buffer and the bias block are not drawn yet.

![Layout of the core](doc/core.png)

![Layout of the CSA](doc/csa.png)

![Layout of the shaper](doc/shaper.png)

## Pins

| Pin | Direction | Level or range | Notes |
|---|---|---|---|
| DET | input | 0.27 V DC at tt; 0.20 to 0.33 V over corners and 0 to 70 C (datasheet, Pins) | detector node, a photon pulls charge out of it |
| INJ | input | falling step of up to 110 mV | drives Cinj (5 fF nominal). A falling step injects charge like a photon, a rising step injects the opposite sign |
| VTH | input | 0.15 to 0.45 V | global threshold, below the baseline of `sh` |
| IBIAS | input | 2 uA into the pin | reference current, diverted to VSS in power-down |
| TRIM[4:0] | input | CMOS | trim code, 16 is the centre, a higher code raises the threshold |
| PD | input | CMOS | 1 powers the channel down. Hold it at 1 while VDD ramps up (datasheet, Wake-up after power-down) |
| CLR | input | CMOS | 1 clears the hit latch and wins over a set |
| HIT | output | CMOS | set by the rising edge of the discriminator output, drives 50 fF |
| SHOUT | output | 0.15 to 0.6 V | buffered shaper output for test, drives 2 pF |
| VDD, VSS | supply | 1.08 to 1.32 V | shared with the counter logic |

## Building and testing

You need ngspice, xschem, Magic, KLayout's Python module, Icarus Verilog, Yosys, OpenROAD with the stock flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`), the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), Python 3 and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. There are four configurations: `signoff/core.toml` (the drawn core: DRC, LVS, extraction and the DAC step on the extracted netlist), `signoff/csa.toml` (the drawn CSA: DRC, LVS, extraction and the CSA's gain on the extracted netlist, with the bias block on its schematic), `signoff/shaper.toml` (the drawn shaper: DRC, LVS, extraction and the peaking time on the extracted netlist) and `signoff/channel.toml` (the whole channel, on the extracted CSA, shaper and core). The CSA's and the shaper's configurations include the other leaves' netlists that their benches need through `[spice] include`. The limits files of the bias block, the latch, the test buffer and the macro are copied from the lock but not yet included by a configuration; they wait for those blocks to be drawn (pending list).

```
make        # netlist the leaves from xschem, draw the drawn blocks, then run fe55 at tt through signoff sim
make test   # rebuild the netlists, draw the drawn blocks, run the Python tests, then signoff run on each configuration in signoff/
make layout      # draw the core, the CSA and the shaper in Magic: build/gds/core.gds, csa.gds, shaper.gds
make layout-png  # one picture of each drawn block: doc/core.png, doc/csa.png, doc/shaper.png
make noise-terms # the ENC term table of the CSA document, noise on every leaf's schematic, outside CI
make crossings   # each block's shortest bench at four crossings of the ranges, outside CI
make plots       # datasheet plots in doc/plots from bench runs at tt, slow_cold and fast_hot, outside CI
make trim-model  # the trim procedure on the model, 1000 channels (part of make test)
make logic       # the counter's testbench in Icarus (also make logic-reset, make flow)
make area        # area estimate of the leaves from their devices
```

`make test` is what continuous integration calls (`.ci/run`). To run one bench at one corner while you work:

```
signoff sim signoff/channel.toml noise --corner tt
```

The block benches (`shaper_step`, `core_dc`, `latch_edge` and the others in `benches/`) run the same way. Of these, only `core_dc` is read by a row, `dac_step` in the core's configuration (`signoff sim signoff/core.toml core_dc --corner tt`).

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: `csa`, `shaper`, `core` (`disc` and `tdac`), `latch`, `tbuf`, `bias` |
| `spice/kosa_channel.spice` | channel top level |
| `rtl/` | counter logic `kosa_count` |
| `flow/` | stock OpenROAD flow of the counter, its constraints and the layer fill |
| `benches/` | ngspice decks, the shared testbench harness, the trim search and the crossings configuration `crossings.toml` |
| `layout/` | Magic scripts that draw the core, the CSA and the shaper, their shared procedures (`draw.tcl`), the script that makes the shaper's rppd unit, and the script that draws the pictures |
| `kosa_pulse/` | Python package: the channel model and its fits, the trim procedure, bench figures, loop-gain margins, the trim code picker, the generator of the loop benches' top level, the area estimate and the datasheet plots |
| `signoff/` | sign-off configurations (channel, core, CSA, shaper), the copy of the locked limits and the pending list |
| `doc/` | datasheet, design notes on the CSA (with its layout), the model, the counter and the drawn shaper, design review table, layout pictures, datasheet plots (`doc/plots/`, made by `make plots`), notes on design failures |
| `tests/` | Python tests, their cases, the counter's testbenches under `tests/logic/`, and the planted faults under `tests/faults/` |
