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

The figures below come from the channel sign-off run, `signoff run signoff/channel.toml`, which `make test` and CI run, unless the row names another run. The front end (CSA, shaper, latch, test buffer, bias) is simulated from the schematic netlists of its xschem leaves under the hand-written top level `spice/kosa_channel.spice`, with the kit's estimated wire loads. The core (discriminator and trim DAC) is simulated from the netlist that Magic extracts from its drawn layout, with capacitance; the sign-off table calls every row "on the schematic" because the rest of the channel is. The typical corner is tt at 1.2 V and 27 C; the range gives tt, slow_cold (ss, wcs passives, 1.08 V, 0 C) and fast_hot (ff, bcs passives, 1.32 V, 70 C). One bench at one corner: `signoff sim signoff/channel.toml BENCH --corner CORNER`.

| Figure | Specification | tt | Range over corners | Bench |
|---|---|---|---|---|
| 1640 e pulse at a 600 e threshold sets HIT | hit = 1 | 1 | 1 at every corner | `fe55` |
| 1640 e through a falling INJ step sets HIT | (project row) | 1 | 1 at every corner | `fe55` |
| Wake: PD release, clear at 50 us, 800 e pulse, codes 0, 16 and 31 | hit = 1 | 1 | 1 at every corner | `wake` |
| Counter logic acting: VDD ramp, reset, wake, one 3300 e photon | counts exactly 1 | 1 | 1 at every corner | `count` (`signoff sim signoff/channel.toml count --corner CORNER`) |
| Model against transistors on sensitivity, 330, 1640 and 3300 e | at most 5% | 1.12% | 0.94 to 1.94% | `model` (model and transistors) |
| Threshold dispersion on the model, 1000 channels, s-curves through Cinj | quoted | 26.1 e rms before, 6.0 e rms after trim | tt only | `make trim-model` (model) |
| Counter testbench mismatches, RTL and gates | none | 0 | no corners | `logic` (Icarus) |
| Counter outputs unknown after reset | none | 0 | no corners | `logic_reset` (Icarus) |
| Counter worst setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 9.635 ns, 0.115 ns | slow and fast Liberty corners | `flow` (routed layout) |
| Counter routing and DRC violations, fill included | none | 0 | | `flow` (routed layout) |
| ENC at 460 fF, .noise estimate | at most 100 e rms (stretch 60) | 45.8 e at 27 C | 40.4 to 54.7 e over 0, 27 and 70 C | `noise` |
| Charge sensitivity at `sh` | 400 to 600 mV/fC | 495 mV/fC | 455 to 523 mV/fC | `gain` |
| Cinj of the run, from the INJ step's charge | 5 fF nominal | 4.98 fF | 4.51 to 5.45 fF | `gain` |
| INJ sensitivity against the DET pulse | (project row, within 5%) | 0.01% | -0.17 to 0.05% | `gain` |
| Integral nonlinearity, 330 to 3300 e | at most 3% | 0.05% | tt only | `linearity` |
| False hits in 20 us, 20 mV ripple at 5 MHz, codes 0, 16 and 31 | none | 0 | 0 at every corner | `ripple` |
| Power from VDD and IBIAS | at most 100 uW | 66.9 uW | tt only | `power` |
| Time walk, 1000 to 3300 e | at most 300 ns (stretch) | 220 ns | 202 to 256 ns | `walk` |
| Threshold dispersion before trim, core extracted | quoted | 26.3 e rms | 16 mismatch samples at tt | `trim` |
| Threshold dispersion after trim, core extracted | at most 20 e rms | 4.7 e rms | 16 mismatch samples at tt; codes 12 to 17, LSB 19.0 to 20.1 e | `trim` |
| Phase margin, CSA loop | at least 45 deg | 65.5 deg | 63.8 to 78.7 deg | `csa_loop` |
| Phase margin, shaper loop | at least 45 deg | 91.5 deg | 87.3 to 92.6 deg | `shaper_loop` |
| Phase margin, test buffer into 2 pF | at least 45 deg | 77.8 deg | 77.2 to 78.6 deg | `tbuf_loop` |
| Phase margin, `vfb` replica loop | at least 45 deg | 78.3 deg | 78.3 to 96.1 deg | `replica_loop` |
| Mf forward current I_F | (project row, at most 14 pA) | 9.75 pA | 7.85 to 13.26 pA over 0, 27 and 70 C | `csa_op` |
| I_F over leakage plus gate current | (project row, at least 3) | 4.85 | 4.33 to 6.06 over 0, 27 and 70 C | `csa_op` |
| Second photon: 3300 e, then 1000 e 10 us later, sets HIT | (project row) | 1 | 1 at every corner, codes 0, 16, 31 | `twopulse` |
| Baseline shift 10 us after 3300 e | (project row, at most 200 e) | 89.7 e | 87.8 to 95.2 e, worst code | `twopulse` |
| `vfb` excursion after 3300 e, peak to peak | (project row, at most 2 mV) | 0.16 mV | 0.04 to 0.16 mV, worst code | `twopulse` |
| CSA settling after PD falls | (project row, at most 50 us) | 30.6 us | 20.0 to 30.6 us | `csa_wake` |
| Spread of `vbl`, shaper offset and discriminator trip, sigma | quoted | 2.03, 0.68, 1.40 mV | 16 mismatch samples at tt | `spread` |
| Baseline of `sh` against temperature | quoted | +0.077 mV/K, +0.98 e/K | tt only, 0 to 70 C | `baseline` (`signoff sim signoff/channel.toml baseline --corner tt`) |

In `count` the counter's RTL (`rtl/kosa_count.sv`) runs in Icarus through ngspice's `d_cosim` and drives CLR, PD and TRIM of the channel, with a 5 MHz clock of 1 ns edges. VDD ramps up in 1 us and reset is released at 1.6 us, which leaves PD at 1 and TRIM at 16. The bench then loads PD = 0 and TRIM = 16 through the configuration register, waits for the 256-clock hold of CLR (51.2 us after PD falls), sets `count_en`, sends one 3300 e photon at a 600 e threshold and reads the count out of the readout register. The threshold comes from the run's own sensitivity and code-16 trip point, measured first with the counter left out of the circuit, because Icarus can run in only one analysis of an ngspice process.

The plots below are made by `make plots` from `signoff sim` runs of `linearity` (the pulse at `sh` for 330, 1640 and 3300 e) and `noise` (ENC at 0, 27 and 70 C with each corner's process and supply), at tt, slow_cold and fast_hot, on the schematic channel with the extracted core.

![Pulse at sh](doc/plots/pulse_sh.png)

![ENC over temperature](doc/plots/enc_temperature.png)

The spread before trim was 76.0 e rms with the first bias block and the core's schematic. The `vbl` diode alone gave about 46 e of it; with a larger `vbl` diode, its own mirror and a reference of composite units it is 26.3 e rms on the extracted core (note on the baseline spread). The codes picked leave at least 12 codes of margin at each end of the DAC.

The drawn core has its own configuration, `signoff/core.toml`, whose run ends SIGNOFF PASS: no DRC error in the kit's deck, an LVS match, and the largest step between adjacent codes at most 2.31 mV over 16 mismatch samples on the extracted netlist, against 4.4 mV (`core_dc`; 1.72 mV at the lowest sample). Its area is 3491 um2.

The runs at the crossings of the ranges (fast silicon at the low supply, passives against transistors) are in the note on the crossings, made by `make crossings`. One case misses a project row there: the CSA settles 50.6 us after PD at ff, 70 C and 1.08 V with bcs passives, against 50 us.

The ENC terms and the sizing of the input device are in the design note *Charge-sensitive amplifier and bias*. The faults found in the plan and at each review, with the run that covers each, are in *Design review*. The datasheet for a chip team that integrates the macro is *kosa-pulse datasheet* (`doc/datasheet.md`). The model and the trim procedure are described in *Channel model and trim procedure*, and the counter in *Counter logic*. What is not met is listed, with its reason, in `signoff/pending`, and `make test` prints that list at the end: today only the crossing case above.

## Layout

The core (discriminator and trim DAC) is drawn by `layout/core.tcl`, a Magic script that places the kit's own `sg13_lv_nmos` and `sg13_lv_pmos` devices, wires them with explicit paths and labels every port in the top cell. `make layout` writes `build/gds/core.gds` (not committed). The DAC array is common-centroid with a ring of dummy units, and the comparator's input pair and loads are interdigitated with dummies at the ends. `make layout-png` redraws the picture below from the GDS.

![Layout of the core](doc/core.png)

The shaper is drawn the same way by `layout/shaper.tcl` (`build/gds/shaper.gds`), with its three cap_cmim capacitors from Magic's generator and its rppd units from the kit's KLayout PCell. Rs, Rf and Rz are made of one resistor unit, side by side in one bank. Its configuration `signoff/shaper.toml` ends SIGNOFF PASS, with the peaking time of the extracted shaper at 764 to 1075 ns against 700 to 1300 ns (`shaper_peaking`). The channel still simulates the shaper's schematic. The design note *Drawn shaper* describes the network, the floorplan and the ports.

## Pins

| Pin | Direction | Level or range | Notes |
|---|---|---|---|
| DET | input | about 0.27 V DC | detector node, a photon pulls charge out of it |
| INJ | input | falling step of up to 110 mV | drives Cinj (5 fF nominal). A falling step injects charge like a photon, a rising step injects the opposite sign |
| VTH | input | 0.15 to 0.45 V | global threshold, below the baseline of `sh` |
| IBIAS | input | 2 uA into the pin | reference current, diverted to VSS in power-down |
| TRIM[4:0] | input | CMOS | trim code, 16 is the centre, a higher code raises the threshold |
| PD | input | CMOS | 1 powers the channel down |
| CLR | input | CMOS | 1 clears the hit latch and wins over a set |
| HIT | output | CMOS | set by the rising edge of the discriminator output, drives 50 fF |
| SHOUT | output | 0.15 to 0.6 V | buffered shaper output for test, drives 2 pF |
| VDD, VSS | supply | 1.08 to 1.32 V | shared with the counter logic |

## Building and testing

You need ngspice, xschem, Magic, KLayout's Python module, Icarus Verilog, Yosys, OpenROAD with the stock flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`), the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), Python 3 and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. There are three configurations: `signoff/core.toml` (the drawn core: DRC, LVS, extraction and the DAC step on the extracted netlist), `signoff/shaper.toml` (the drawn shaper: DRC, LVS, extraction and the peaking time on the extracted netlist) and `signoff/channel.toml` (the whole channel).

```
make        # netlist the leaves from xschem, draw the drawn blocks, then run fe55 at tt through signoff sim
make test   # rebuild the netlists, draw the drawn blocks, run the Python tests, then signoff run on each configuration in signoff/
make layout      # draw the core and the shaper in Magic: build/gds/core.gds, build/gds/shaper.gds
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
| `layout/` | Magic scripts that draw the core and the shaper, the script that makes the shaper's rppd unit, and the script that draws the pictures |
| `kosa_pulse/` | Python package: the channel model and its fits, the trim procedure, bench figures, loop-gain margins, the trim code picker, the generator of the loop benches' top level, the area estimate and the datasheet plots |
| `signoff/` | sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | datasheet, design notes on the CSA, the model, the counter and the drawn shaper, design review table, layout pictures, datasheet plots (`doc/plots/`, made by `make plots`), notes on design failures |
| `tests/` | Python tests, their cases, the counter's testbenches under `tests/logic/`, and the planted faults under `tests/faults/` |
