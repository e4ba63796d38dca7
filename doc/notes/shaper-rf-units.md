# Rf in units raised the shaper's gain

The first schematic with unit resistors kept the former ratio: Rs as two and Rf as sixteen rppd units of 99 kohm (w 0.5 um, l 97 um, b 1), with the inner wire loads removed. The channel's sensitivity at tt rose from 495 to 520 mV/fC (`signoff sim signoff/channel.toml gain --corner tt`, schematic), and the peaking time of `shaper_step` at tt fell from 898 to 866 ns (same run form, schematic). The specification's window of 400 to 600 mV/fC still held, but the sensitivity had left the middle of it.

The kit's rppd model places each device's body capacitance at its two terminals. A single Rf has its terminals on `fb`, which the OTA drives, and on `vm`, a virtual ground, so that capacitance does nothing. In a chain of units it sits on every inner node, and Rf becomes a distributed RC line. This was checked with `signoff sim signoff/channel.toml shaper_step --corner tt` on edited copies of the shaper's netlist, with the former Rs and without wire loads. Sixteen units gave 861 ns and 483 mV/fC there, the same sixteen units with the model's `cax` and `cpx` set to 1e-30 gave 889 ns and 457 mV/fC, and the single Rf gave 893 ns and 459 mV/fC.

Rf is now fourteen units and Rs two, of 111 kohm each (l 109 um), and Rz is one unit. `shaper_step` gives 894 ns at tt and 750 to 1058 ns over tt, slow_cold and fast_hot, and the channel's `gain` bench gives 488 mV/fC at tt (both on the schematic). Fifteen units of 107 kohm gave 509 mV/fC with the same peaking time.
