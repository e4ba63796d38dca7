* core trip points and hysteresis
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
vsh sh_source vss 0.45
rsh sh_source sh 1k
vvth vth_source vss 0.45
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

* core with its wire loads
xcore sh vth trim0 trim1 trim2 trim3 trim4 dout vbp vunit vhys vddcore vss core
xcwsh sh vss cparasitic C=10f
xcwdout dout vss cparasitic C=2f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(dout) v(vdd)

* find the rising trip of VTH for each code, coarse then fine, always sweeping upward
foreach code 0 15 16 17 31
  echo "core_dc: code $code"
  alterparam code=$code
  reset
  dc vvth 0.40 0.50 0.5m
  let ratio = v(dout)/v(vdd)
  meas dc coarse when ratio=0.5 rise=1
  let fine_start = coarse - 5e-3
  let fine_stop = coarse + 1.5e-3
  dc vvth $&fine_start $&fine_stop 20u
  let ratio = v(dout)/v(vdd)
  meas dc trip when ratio=0.5 rise=1
  set trip_$code = "$&trip"
  echo "trip_{$code}_v = $&trip"
end

* sweep down from above the rising trip at code 16 for the falling trip
alterparam code=16
reset
let down_start = $trip_16 + 3e-3
let down_stop = $trip_16 - 6e-3
dc vvth $&down_start $&down_stop -20u
let ratio = v(dout)/v(vdd)
meas dc release when ratio=0.5 fall=1

let lsb_mv = 1e3*($trip_31 - $trip_0)/31
let step_16_mv = 1e3*($trip_17 - $trip_16)
let step_15_mv = 1e3*($trip_16 - $trip_15)
let hyst_mv = 1e3*($trip_16 - release)
let centre_16_mv = 1e3*(0.5*($trip_16 + release) - 0.45)
echo "lsb_mv = $&lsb_mv"
echo "step_15_mv = $&step_15_mv"
echo "step_16_mv = $&step_16_mv"
echo "hyst_mv = $&hyst_mv"
echo "centre_16_mv = $&centre_16_mv"
.endc
.end
