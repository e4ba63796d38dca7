kosa-pulse fe55 bench
.include $ROOT/spice/kosa_channel.spice
.include $ROOT/benches/channel_bench.spice

.param q_e=1640 t_clr=4u t_clr2=100u t_pulse=8u vth_dc=0.15 inj_dc=0.11 inj_step=0 trim_code=16 pd_level=0 t_pd=1u
* a tighter truncation tolerance keeps the hit latch from flipping back in one step when dout
* falls at tt
.option method=gear reltol=1e-4 trtol=2
.save v(xdut.sh) v(hit) v(vdd)

vvdd vdd 0 {vdd}

.control
* measure this run's own pulse height, threshold far below
tran 5n 14u
meas tran base find v(xdut.sh) at=7.9u
meas tran low min v(xdut.sh) from=8u to=14u
let amp = base - low
let vth_600 = base - amp * 600 / 1640
echo "sh_base_v = $&base"
echo "sh_amp_v = $&amp"
echo "vth_600_v = $&vth_600"
set vth_600_set = $&vth_600

* rerun with VTH at 600 e and watch the latch
alter vvth dc = $vth_600_set
tran 5n 14u
meas tran vdd_v find v(vdd) at=7.9u
meas tran hit_before_v find v(hit) at=7.9u
meas tran hit_after_v find v(hit) at=14u

* same threshold, 1640 e through INJ on a nominal 5 fF, as a tester would inject it
alterparam q_e = 0
alterparam inj_step = 52.5m
reset
alter vvth dc = $vth_600_set
tran 5n 14u
meas tran inj_hit_before_v find v(hit) at=7.9u
meas tran inj_hit_after_v find v(hit) at=14u
.endc
.end
