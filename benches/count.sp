kosa-pulse count bench
.include $ROOT/spice/kosa_channel.spice

.param q_e=1640 t_pulse=8u vth_dc=0.15 inj_dc=0.11 logic=0 start_level=1 t_ramp=1u
* counter timeline, every bench edge half a clock away from the rising clock edges at 100 ns + k 200 ns
.param t_reset=1.6u t_cfg=2u t_load=3.2u t_count=56u t_read=67u t_stop=69.6u
.option method=gear reltol=1e-4 itl2=400
.save v(xdut.sh) v(xdut.dout) v(hit) v(vdd)

vvdd vdd 0 pwl(0 {start_level*vdd} {t_ramp} {vdd})

* device under test
xdut det inj vth ibias trim0 trim1 trim2 trim3 trim4 pd clr hit shout vdd 0 kosa_channel

* detector, charge out of DET, reference current, threshold and injection at rest
cdet det 0 460f
ileak det 0 1p
iq det 0 pulse(0 {q_e*1.602176634e-19/10n} {t_pulse} 1n 1n 9n 1)
iibias vdd ibias 2u
* the reference's compliance ends one diode above VDD, as at the pin's ESD diode; without it gmin
* stepping can drive IBIAS to hundreds of volts and stop short of the operating point
xdibias ibias vdd dpantenna l=10u w=10u
vvth vth_source 0 {vth_dc}
rvth vth_source vth 10k
vinj inj_source 0 {inj_dc}
rinj inj_source inj 1k

* output loads
chit hit 0 50f
cshout shout 0 2p

* control pins through 1 kohm, from the counter or from the bench
rclr clr_drive clr 1k
rpd pd_drive pd 1k
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k

.if (logic == 1)
* 5 MHz clock with 1 ns edges
vclk clk 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)

* bench inputs of the counter
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
vcount count_en 0 pwl(0 0 {t_count} 0 {t_count+1n} {vdd} {t_read} {vdd} {t_read+1n} 0)
vcfg_in cfg_in 0 pwl(0 0 {t_cfg+200n} 0 {t_cfg+201n} {vdd} {t_cfg+400n} {vdd} {t_cfg+401n} 0)
vcfg_shift cfg_shift 0 pwl(0 0 {t_cfg} 0 {t_cfg+1n} {vdd} {t_load} {vdd} {t_load+1n} 0)
vcfg_load cfg_load 0 pwl(0 0 {t_load} 0 {t_load+1n} {vdd} {t_load+200n} {vdd} {t_load+201n} 0)
vread_load read_load 0 pwl(0 0 {t_read} 0 {t_read+1n} {vdd} {t_read+200n} {vdd} {t_read+201n} 0)
vread_shift read_shift 0 pwl(0 0 {t_read+200n} 0 {t_read+201n} {vdd} {t_stop} {vdd})

* counter logic, its inputs and outputs through bridges with explicit delays
ainputs [clk rst_n hit count_en cfg_in cfg_shift cfg_load read_load read_shift]
+ [clk_d rst_n_d hit_d count_en_d cfg_in_d cfg_shift_d cfg_load_d read_load_d read_shift_d] input_bridge
acounter [clk_d rst_n_d hit_d count_en_d cfg_in_d cfg_shift_d cfg_load_d read_load_d read_shift_d]
+ [read_d clr_d pd_d trim4_d trim3_d trim2_d trim1_d trim0_d] counter
aoutputs [read_d clr_d pd_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [read_level clr_level pd_level trim4_level trim3_level trim2_level trim1_level trim0_level] output_bridge
.model input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/kosa_count_cosim.vvp"] delay=100p
.model output_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)

* the logic runs from VDD, so its outputs follow the supply
bclr clr_drive 0 v=v(vdd)*v(clr_level)
bpd pd_drive 0 v=v(vdd)*v(pd_level)
btrim0 trim0_drive 0 v=v(vdd)*v(trim0_level)
btrim1 trim1_drive 0 v=v(vdd)*v(trim1_level)
btrim2 trim2_drive 0 v=v(vdd)*v(trim2_level)
btrim3 trim3_drive 0 v=v(vdd)*v(trim3_level)
btrim4 trim4_drive 0 v=v(vdd)*v(trim4_level)

.else
* channel awake at code 16 and cleared until 4 us, without the counter. Icarus runs in only
* one analysis of an ngspice process, so the counter is left out until the counting transient.
vclr clr_drive 0 pwl(0 {vdd} 4u {vdd} {4u+1n} 0)
vpd pd_drive 0 0
vtrim0 trim0_drive 0 0
vtrim1 trim1_drive 0 0
vtrim2 trim2_drive 0 0
vtrim3 trim3_drive 0 0
vtrim4 trim4_drive 0 {vdd}

* the power-down inverter's output is a logic level with PD low; without this guess the
* operating point of the trip sweep fails at slow_cold
.nodeset v(xdut.xbias.pdb)={vdd}
.endif

.control
* find the trip point of VTH at code 16 with sh at rest, coarse then fine from below the hysteresis.
* The sweeps run first: a DC analysis starts from the last solution, and after the sensitivity's
* transient DET, the CSA output and the replica's output, which only a few pA hold, stayed where
* the pulse had left them, with sh tens of mV from rest (note on DC sweeps after a transient).
* The coarse sweep starts at the operating point of the other benches, VTH = 0.15 V, and spans
* every corner's rest level of sh.
dc vvth 0.15 0.55 2m
let half = v(vdd)[0]/2
set half_set = $&half
meas dc coarse when v(xdut.dout)=$half_set rise=1
let fine_lo = coarse - 6m
let fine_hi = coarse + 3m
set fine_lo_set = $&fine_lo
set fine_hi_set = $&fine_hi
dc vvth $fine_lo_set $fine_hi_set 0.1m
meas dc trip when v(xdut.dout)=$half_set rise=1
set trip_set = $&trip

* then the sensitivity of the channel alone, threshold far below
tran 10n 14u
meas tran base find v(xdut.sh) at=7.9u
meas tran low min v(xdut.sh) from=8u to=14u
let volts_per_e = (base - low)/1640
echo "volts_per_e = $&volts_per_e"
let vth_600 = $trip_set - 600*volts_per_e
echo "trip_v = $trip_set"
echo "vth_600_v = $&vth_600"
set vth_set = $&vth_600

* ramp VDD with the counter in reset, let it wake the channel, then count one 3300 e photon
alterparam logic = 1
alterparam start_level = 0
alterparam q_e = 3300
alterparam t_pulse = 58u
reset
alter vvth dc = $vth_set
save v(xdut.sh) v(hit) v(vdd) v(clr_level) v(pd_level) v(trim4_level) v(read_level)
tran 10n 69.6u
meas tran vdd_v find v(vdd) at=57.9u
meas tran pd_reset find v(pd_level) at=1.5u
meas tran clr_reset find v(clr_level) at=1.5u
meas tran trim4_reset find v(trim4_level) at=1.5u
meas tran pd_release when v(pd_level)=0.5 fall=1
meas tran clr_release when v(clr_level)=0.5 fall=1
meas tran hit_before_v find v(hit) at=57.9u
meas tran hit_peak_v max v(hit) from=58u to=60u
meas tran hit_end_v find v(hit) at=67u
meas tran dead_start when v(clr_level)=0.5 rise=2
meas tran dead_end when v(clr_level)=0.5 fall=2
let clr_hold_us = 1e6 * (clr_release - pd_release)
let dead_us = 1e6 * (dead_end - dead_start)
echo "clr_hold_us = $&clr_hold_us"
echo "dead_us = $&dead_us"

* shift the count out, MSB first, each bit 50 ns before the next rising clock edge
let counts = 0
let undefined_bits = 0
let bit_index = 0
while bit_index lt 12
  let t_sample = 67.25u + 200n*bit_index
  set t_sample_set = $&t_sample
  meas tran bit_level find v(read_level) at=$t_sample_set
  if bit_level gt 0.1
    if bit_level lt 0.9
      let undefined_bits = undefined_bits + 1
    end
  end
  let counts = 2*counts + (bit_level gt 0.5)
  let bit_index = bit_index + 1
end
echo "undefined_bits = $&undefined_bits"
if undefined_bits gt 0
  echo "error: the readout holds unknown bits"
  let counts = -1
end
echo "counts = $&counts"
.endc
.end
