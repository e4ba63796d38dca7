kosa-pulse baseline against temperature
.include $ROOT/spice/kosa_channel.spice
.include $ROOT/benches/channel_bench.spice

.param q_e=1640 t_clr=4u t_clr2=100u t_pulse=8u vth_dc=0.15 inj_dc=0.11 inj_step=0 trim_code=16 pd_level=0 t_pd=1u
.option method=gear reltol=1e-4
.save v(xdut.sh)

vvdd vdd 0 {vdd}

.control
* measure the sensitivity at 27 C, threshold far below
option temp=27
tran 5n 14u
meas tran base find v(xdut.sh) at=7.9u
meas tran low min v(xdut.sh) from=8u to=14u
let volts_per_e = (base - low)/1640
echo "volts_per_e = $&volts_per_e"
set volts_per_e_set = $&volts_per_e

* rest level of sh at each temperature
option temp=0
op
let sh_0 = v(xdut.sh)
set sh_0_set = $&sh_0
option temp=27
op
let sh_27 = v(xdut.sh)
set sh_27_set = $&sh_27
option temp=70
op
let sh_70 = v(xdut.sh)
set sh_70_set = $&sh_70
echo "sh_rest_v_t0 = $sh_0_set"
echo "sh_rest_v_t27 = $sh_27_set"
echo "sh_rest_v_t70 = $sh_70_set"

* temperature coefficient over 0 to 70 C
let tc_mv_per_k = 1e3*($sh_70_set - $sh_0_set)/70
let tc_e_per_k = ($sh_70_set - $sh_0_set)/70/$volts_per_e_set
echo "tc_mv_per_k = $&tc_mv_per_k"
echo "tc_e_per_k = $&tc_e_per_k"
.endc
.end
