kosa-pulse wake bench
.include $ROOT/spice/kosa_channel.spice
.include $ROOT/benches/channel_bench.spice

.param q_e=1640 t_clr=4u t_clr2=200u t_pulse=8u vth_dc=0.15 inj_dc=0.11 inj_step=0 trim_code=16 pd_level=0 t_pd=1u
.param start_level=1 t_ramp=1u
* more DC iterations carry the trip sweeps through the hysteresis flip at slow_cold, and a tighter
* truncation tolerance keeps the hit latch from flipping in one step when dout falls at fast_hot
.option method=gear reltol=1e-4 itl2=400 trtol=2
* the power-down inverter's output is a logic level with PD low; without this guess the
* operating point of the code-16 trip sweep fails at slow_cold (gmin and source stepping both stall)
.nodeset v(xdut.xbias.pdb)={vdd}
.save v(xdut.sh) v(xdut.dout) v(hit) v(vdd)

vvdd vdd 0 pwl(0 {start_level*vdd} {t_ramp} {vdd})

.control
* measure the sensitivity of a settled channel, threshold far below
tran 10n 14u
meas tran base find v(xdut.sh) at=7.9u
meas tran low min v(xdut.sh) from=8u to=14u
let volts_per_e = (base - low)/1640
echo "sh_base_v = $&base"
echo "volts_per_e = $&volts_per_e"
set base_set = $&base
set volts_per_e_set = $&volts_per_e
meas tran vdd_settled find v(vdd) at=7.9u
let half = vdd_settled/2
set half_set = $&half
let sweep_lo = base - 0.08
let sweep_hi = base + 0.08
set sweep_lo_set = $&sweep_lo
set sweep_hi_set = $&sweep_hi

* find every code's trip point of VTH with sh at rest before any wake, coarse then fine from below the hysteresis
foreach code 0 16 31
  alterparam trim_code = $code
  reset
  dc vvth $sweep_lo_set $sweep_hi_set 2m
  meas dc coarse when v(xdut.dout)=$half_set rise=1
  let fine_lo = coarse - 6m
  let fine_hi = coarse + 3m
  set fine_lo_set = $&fine_lo
  set fine_hi_set = $&fine_hi
  dc vvth $fine_lo_set $fine_hi_set 0.1m
  meas dc trip when v(xdut.dout)=$half_set rise=1
  let vth_600 = trip - 600*$volts_per_e_set
  echo "trip_v_c$code = $&trip"
  set vth_set_c$code = $&vth_600
end

foreach code 0 16 31
  alterparam trim_code = $code

  * ramp VDD with PD high, release PD at 5 us, clear until 55 us, 800 e at 60 us
  alterparam start_level = 0
  alterparam pd_level = 1
  alterparam t_pd = 5u
  alterparam t_clr = 55u
  alterparam q_e = 800
  alterparam t_pulse = 60u
  reset
  set vth_set = $vth_set_c0
  if $code = 16
    set vth_set = $vth_set_c16
  end
  if $code = 31
    set vth_set = $vth_set_c31
  end
  alter vvth dc = $vth_set
  tran 10n 66u
  meas tran vdd_at_pulse find v(vdd) at=59.9u
  meas tran sh_at_clear_v find v(xdut.sh) at=55u
  meas tran hit_before_v find v(hit) at=59.9u
  meas tran hit_after_v find v(hit) at=66u
  let sh_drift_mv = 1e3 * (sh_at_clear_v - $base_set)
  echo "vdd_v_c$code = $&vdd_at_pulse"
  echo "hit_before_v_c$code = $&hit_before_v"
  echo "hit_after_v_c$code = $&hit_after_v"
  echo "sh_drift_mv_c$code = $&sh_drift_mv"
end
.endc
.end
