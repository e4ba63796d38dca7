kosa-pulse ripple bench
.include $ROOT/spice/kosa_channel.spice
.include $ROOT/benches/channel_bench.spice

.param q_e=1640 t_clr=4u t_clr2=100u t_pulse=8u vth_dc=0.15 inj_dc=0.11 inj_step=0 trim_code=16 pd_level=0 t_pd=1u
.param ripple_pp=0
* more DC iterations carry the trip sweeps through the hysteresis flip at slow_cold, and a tighter
* truncation tolerance keeps the hit latch from flipping in one step when dout falls at fast_hot
.option method=gear reltol=1e-4 itl2=400 trtol=2
.save v(xdut.sh) v(xdut.dout) v(hit) v(vdd)

* supply with a square wave of 1 ns edges on top
vdc vdd_dc 0 {vdd}
vvdd vdd vdd_dc pulse({-ripple_pp/2} {ripple_pp/2} 0 1n 1n 99n 200n)

.control
* measure this run's own sensitivity on a quiet supply, threshold far below
tran 10n 14u
meas tran base find v(xdut.sh) at=7.9u
meas tran low min v(xdut.sh) from=8u to=14u
let volts_per_e = (base - low)/1640
echo "volts_per_e = $&volts_per_e"
set volts_per_e_set = $&volts_per_e
meas tran vdd_quiet find v(vdd) at=7.9u
let half = vdd_quiet/2
set half_set = $&half
let sweep_lo = base - 0.08
let sweep_hi = base + 0.08
set sweep_lo_set = $&sweep_lo
set sweep_hi_set = $&sweep_hi
let window_start_s = 5u
let window_stop_s = 25u
echo "window_start_s = $&window_start_s"
echo "window_stop_s = $&window_stop_s"

foreach code 0 16 31
  * find the trip point of VTH with sh at rest on a quiet supply, coarse, then fine from below the hysteresis
  alterparam trim_code = $code
  alterparam ripple_pp = 0
  alterparam q_e = 1640
  alterparam t_pulse = 8u
  alterparam t_clr2 = 100u
  reset
  * a discriminator that never fires has no trip point: trip_found is 0, and the figure
  * counts the code as failed
  set trip_found = 0
  dc vvth $sweep_lo_set $sweep_hi_set 2m
  let coarse = -1
  meas dc coarse when v(xdut.dout)=$half_set rise=1
  if coarse > 0
    let fine_lo = coarse - 6m
    let fine_hi = coarse + 3m
    set fine_lo_set = $&fine_lo
    set fine_hi_set = $&fine_hi
    dc vvth $fine_lo_set $fine_hi_set 0.1m
    let trip = -1
    meas dc trip when v(xdut.dout)=$half_set rise=1
    if trip > 0
      set trip_found = 1
      set trip_set = $&trip
    end
  end
  echo "trip_found_c$code = $trip_found"

  * ripple from power-up, window from 5 to 25 us, clear at 26 us, control pulse at 28 us;
  * a code without a trip point has failed already, so its transient is not run
  if $trip_found
    echo "trip_v_c$code = $trip_set"
    let vth_600 = $trip_set - 600*$volts_per_e_set
    set vth_set = $&vth_600
    alterparam ripple_pp = 20m
    alterparam q_e = 800
    alterparam t_pulse = 28u
    alterparam t_clr2 = 26u
    reset
    alter vvth dc = $vth_set
    tran 10n 33u
    meas tran vdd_avg avg v(vdd) from=5u to=25u
    meas tran control_before_v find v(hit) at=27.9u
    meas tran control_after_v find v(hit) at=33u
    echo "vdd_v_c$code = $&vdd_avg"
    echo "control_before_v_c$code = $&control_before_v"
    echo "control_after_v_c$code = $&control_after_v"
    wrdata ripple_dout_c$code v(xdut.dout)
  end
end
.endc
.end
