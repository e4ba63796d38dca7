kosa-pulse linearity bench
.include $ROOT/spice/kosa_channel.spice
.include $ROOT/benches/channel_bench.spice

.param q_e=330 t_clr=4u t_clr2=100u t_pulse=8u vth_dc=0.15 inj_dc=0.11 inj_step=0 trim_code=16 pd_level=0 t_pd=1u
.option method=gear reltol=1e-4
.save v(xdut.sh)

vvdd vdd 0 {vdd}

.control
foreach charge 330 660 1000 1640 2000 2640 3300
  alterparam q_e = $charge
  reset
  tran 5n 14u
  meas tran base find v(xdut.sh) at=7.9u
  meas tran low min v(xdut.sh) from=8u to=14u
  let peak = base - low
  echo "peak_v_$charge = $&peak"
  wrdata sh_pulse_$charge v(xdut.sh)
end
.endc
.end
