* core trip points, code steps and hysteresis
.param code=16

* supplies and bench stand-ins for the bias block
vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
vss vss 0 0
ibp vbp vss 1u
xmbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
iunit vdd vunit 10n
xmunit vunit vunit vss vss sg13_lv_nmos w=1u l=8u ng=1
ihys vdd vhys 10n
xmhys vhys vhys vss vss sg13_lv_nmos w=1u l=8u ng=1

* shaper output at its baseline, threshold through 10 kohm
* The ramp is zero at the operating point, so it leaves the DC sweeps alone.
vsh sh_source vss 0.45
rsh sh_source sh 1k
vvth vth_dc vss 0.45
vramp vth_source vth_dc pwl(0 0 20u 0 920u -9m)
rvth vth_source vth 10k

* trim word through 1 kohm
vtrim0 trim0_source vss {code - 2*floor(code/2) > 0.5 ? vdd : 0}
vtrim1 trim1_source vss {floor(code/2) - 2*floor(code/4) > 0.5 ? vdd : 0}
vtrim2 trim2_source vss {floor(code/4) - 2*floor(code/8) > 0.5 ? vdd : 0}
vtrim3 trim3_source vss {floor(code/8) - 2*floor(code/16) > 0.5 ? vdd : 0}
vtrim4 trim4_source vss {floor(code/16) - 2*floor(code/32) > 0.5 ? vdd : 0}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k

* core with the wire loads of its ports
xcore sh vth trim0 trim1 trim2 trim3 trim4 dout vbp vunit vhys vddcore vss core
xcwsh sh vss cparasitic C=10f
xcwdout dout vss cparasitic C=2f

.option method=gear reltol=1e-4 itl2=200
.control
set num_threads=1
save v(dout) v(vdd)
let trips = vector(32)

* find the rising trip of VTH for every code, coarse then fine, always sweeping upward
* The fine sweep starts 6 mV below the coarse trip, three times the hysteresis, so that
* its first operating point is on the low branch.
let code = 0
while code < 32
  alterparam code=$&code
  reset
  dc vvth 0.30 0.60 1m
  let ratio = v(dout)/v(vdd)
  meas dc coarse when ratio=0.5 rise=1
  let fine_start = coarse - 6e-3
  let fine_stop = coarse + 1.5e-3
  dc vvth $&fine_start $&fine_stop 20u
  let ratio = v(dout)/v(vdd)
  meas dc trip when ratio=0.5 rise=1
  let trips[code] = trip
  echo "core_dc: code $&code trip $&trip V"
  let code = code + 1
end

* Ramp VTH down 9 mV in 900 us from above the rising trip at code 16 for the falling
* trip. A DC sweep downward has no solution near the fold and fell back to transient
* operating points there.
alterparam code=16
reset
let ramp_top = trips[16] + 3e-3
alter vvth $&ramp_top
save v(dout) v(vdd) v(vth_source)
tran 0.5u 920u
let ratio = v(dout)/v(vdd)
meas tran release find v(vth_source) when ratio=0.5 fall=1

* steps between adjacent codes
let steps_mv = 1e3*(trips[1,31] - trips[0,30])
let max_step_mv = vecmax(abs(steps_mv))
let min_step_mv = vecmin(steps_mv)
let lsb_mv = 1e3*(trips[31] - trips[0])/31
let step_15_mv = steps_mv[15]
let hyst_mv = 1e3*(trips[16] - release)
let centre_16_mv = 1e3*(0.5*(trips[16] + release) - 0.45)
let trip_0_v = trips[0]
let trip_16_v = trips[16]
let trip_31_v = trips[31]
echo "trip_0_v = $&trip_0_v"
echo "trip_16_v = $&trip_16_v"
echo "trip_31_v = $&trip_31_v"
echo "lsb_mv = $&lsb_mv"
echo "step_15_mv = $&step_15_mv"
echo "min_step_mv = $&min_step_mv"
echo "max_step_mv = $&max_step_mv"
echo "hyst_mv = $&hyst_mv"
echo "centre_16_mv = $&centre_16_mv"
.endc
.end
