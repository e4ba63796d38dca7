kosa-pulse threshold spread by block
.include $ROOT/spice/kosa_channel.spice
.include $ROOT/benches/channel_bench.spice

.param q_e=0 t_clr=4u t_clr2=100u t_pulse=8u vth_dc=0.15 inj_dc=0.11 inj_step=0 trim_code=16 pd_level=0 t_pd=1u
.option method=gear reltol=1e-4

vvdd vdd 0 {vdd}

.control
set num_threads=1

* rest levels of the baseline and the shaper output
op
let vbl_mv = 1e3*v(xdut.vbl)
let sh_mv = 1e3*v(xdut.sh)
let shaper_offset_mv = sh_mv - vbl_mv
echo "vbl_mv = $&vbl_mv"
echo "sh_mv = $&sh_mv"
echo "shaper_offset_mv = $&shaper_offset_mv"
set sh_set = $&sh_mv

* rising trip of VTH at code 16, coarse then fine from below the hysteresis
dc vvth 0.38 0.50 0.5m
let ratio = v(xdut.dout)/v(vdd)
meas dc coarse when ratio=0.5 rise=1
let fine_start = coarse - 6e-3
let fine_stop = coarse + 2e-3
dc vvth $&fine_start $&fine_stop 50u
let ratio = v(xdut.dout)/v(vdd)
meas dc trip when ratio=0.5 rise=1
let disc_offset_mv = 1e3*trip - $sh_set
echo "disc_offset_mv = $&disc_offset_mv"
.endc
.end
