kosa-pulse gain bench
.include $ROOT/spice/kosa_channel.spice
.include $ROOT/benches/channel_bench.spice

.param q_e=1640 t_clr=4u t_clr2=100u t_pulse=8u vth_dc=0.15 inj_dc=0.11 inj_step=0 trim_code=16 pd_level=0 t_pd=1u
.option method=gear reltol=1e-4
.save v(xdut.sh) v(det) i(vdethold)

* a holder for DET, open but for the run that counts the INJ step's charge
rdethold det dethold 1e18
vdethold dethold 0 0

vvdd vdd 0 {vdd}

.control
* pull 1640 e out of DET
tran 5n 14u
meas tran det_base find v(xdut.sh) at=7.9u
meas tran det_low min v(xdut.sh) from=8u to=14u
let det_amp_v = det_base - det_low
echo "det_base_v = $&det_base"
echo "det_amp_v = $&det_amp_v"

* step INJ down by 1640 e on a nominal 5 fF
alterparam q_e = 0
alterparam inj_step = 52.5m
reset
tran 5n 14u
meas tran inj_base find v(xdut.sh) at=7.9u
meas tran inj_low min v(xdut.sh) from=8u to=14u
meas tran det_rest find v(det) at=7.9u
let inj_amp_v = inj_base - inj_low
let inj_step_v = 52.5m
echo "inj_amp_v = $&inj_amp_v"
echo "inj_step_v = $&inj_step_v"

* hold DET at its rest level and count the charge that the same step pulls out of it; the
* source's own charge would also count the INJ wire's capacitance to VSS and other nets
reset
alter rdethold = 1
alter vdethold dc = $&det_rest
tran 5n 9u
meas tran held_charge integ i(vdethold) from=7.9u to=9u
let inj_charge = -held_charge
echo "inj_charge_c = $&inj_charge"
.endc
.end
