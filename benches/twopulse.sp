kosa-pulse two-pulse bench
.include $ROOT/spice/kosa_channel.spice
.include $ROOT/benches/channel_bench.spice

.param q_e=3300 t_clr=4u t_clr2=15u t_pulse=8u vth_dc=0.15 inj_dc=0.11 inj_step=0 trim_code=16 pd_level=0 t_pd=1u
.param q2_e=1000 t_pulse2=18u
* more DC iterations carry the trip sweeps through the hysteresis flip at slow_cold, and a tighter
* truncation tolerance keeps the hit latch from flipping in one step when dout falls at fast_hot. In the
* channel's gmin steps of 2 the operating point at tt came from ngspice's transient fallback, and in
* steps of 10 at tt and slow_cold; in steps of 3 every corner converges by gmin stepping.
.option method=gear reltol=1e-4 itl2=400 trtol=2 gminfactor=3
* start the power-down and hold logic at the level PD gives it, and the hit latch cleared, as CLR
* is high from t = 0; without these the trip sweep's operating point at slow_cold falls back to a
* transient operating point
.nodeset v(xdut.xbias.pdb)={vdd*(1-pd_level)} v(xdut.xbias.tcap)={vdd*(1-pd_level)}
.nodeset v(xdut.xbias.hold)={vdd*pd_level} v(xdut.xbias.holdb)={vdd*(1-pd_level)}
.nodeset v(xdut.xbias.conb)={vdd*pd_level} v(xdut.xbias.con)={vdd*(1-pd_level)}
.nodeset v(xdut.xbias.bste)={vdd*pd_level} v(xdut.xbias.bstb)={vdd*(1-pd_level)} v(xdut.xbias.bs)={vdd*pd_level}
.nodeset v(xdut.xlatch.rstn)=0 v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd} v(hit)=0
.save v(xdut.sh) v(xdut.vfb) v(xdut.vunit) v(xdut.dout) v(hit) v(vdd)

vvdd vdd 0 {vdd}

* second charge pulse out of DET, 10 us after the first
iq2 det 0 pulse(0 {q2_e*1.602176634e-19/10n} {t_pulse2} 1n 1n 9n 1)

.control
* measure the sensitivity with one 1640 e pulse, threshold far below
alterparam q_e = 1640
alterparam q2_e = 0
reset
tran 10n 14u
meas tran base find v(xdut.sh) at=7.9u
meas tran low min v(xdut.sh) from=8u to=14u
let volts_per_e = (base - low)/1640
echo "volts_per_e = $&volts_per_e"
set volts_per_e_set = $&volts_per_e
meas tran vdd_v find v(vdd) at=7.9u
let half = vdd_v/2
set half_set = $&half
let sweep_lo = base - 0.08
let sweep_hi = base + 0.08
set sweep_lo_set = $&sweep_lo
set sweep_hi_set = $&sweep_hi

foreach code 0 16 31
  * find the trip point of VTH with sh at rest: a coarse sweep, then a fine one from below the hysteresis
  alterparam trim_code = $code
  alterparam q_e = 3300
  alterparam q2_e = 1000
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
  set vth_set = $&vth_600

  * 3300 e, a clear, then 1000 e 10 us later at that code's own 600 e threshold
  alter vvth dc = $vth_set
  tran 10n 22u
  meas tran sh_before1 find v(xdut.sh) at=7.95u
  meas tran sh_before2 find v(xdut.sh) at=17.95u
  meas tran hit_before2 find v(hit) at=17.9u
  meas tran hit_after2 find v(hit) at=22u
  meas tran vfb_max max v(xdut.vfb) from=8u to=18u
  meas tran vfb_min min v(xdut.vfb) from=8u to=18u
  meas tran vunit_max max v(xdut.vunit) from=8u to=18u
  meas tran vunit_min min v(xdut.vunit) from=8u to=18u
  let vunit_pp_mv = 1e3*(vunit_max - vunit_min)
  echo "sh_before1_v_c$code = $&sh_before1"
  echo "sh_before2_v_c$code = $&sh_before2"
  echo "hit_before2_v_c$code = $&hit_before2"
  echo "hit_after2_v_c$code = $&hit_after2"
  echo "vfb_max_v_c$code = $&vfb_max"
  echo "vfb_min_v_c$code = $&vfb_min"
  echo "vunit_pp_mv_c$code = $&vunit_pp_mv"
end
.endc
.end
