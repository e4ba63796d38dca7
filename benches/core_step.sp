* core response to a slow pulse edge
.param code=16 vth_dc=0.43 t_fall=2u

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

* shaper output stand-in: 50 mV down in 1 us to 30 mV below VTH, back up from 5 us
vsh sh_source vss pwl(0 0.45 {t_fall} 0.45 {t_fall+1u} {vth_dc-0.03} 5u {vth_dc-0.03} 6u 0.45)
rsh sh_source sh 1k
vvth vth_source vss {vth_dc}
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

* hit latch as the load on dout, cleared at 0.5 us with 1 ns edges
vclr clr_source vss pwl(0 {vdd} 0.5u {vdd} {0.5u+1n} 0)
rclr clr_source clr 1k
rpd pd vss 1k
xlatch dout clr pd hit vdd vss latch
chit hit vss 50f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(sh) v(vth) v(dout) v(vdd) i(vddcore)
tran 2n 8u

* delay from the crossing of sh under VTH to dout at half supply
let ratio = v(dout)/v(vdd)
let difference = v(sh) - v(vth)
meas tran cross_down when difference=0 fall=1
meas tran dout_rise when ratio=0.5 rise=1
meas tran cross_up when difference=0 rise=1
meas tran dout_fall when ratio=0.5 fall=1
let delay_ns = 1e9*(dout_rise - cross_down)
let release_ns = 1e9*(dout_fall - cross_up)

* output levels, and the lowest point after the edge to catch chatter
meas tran dout_low find ratio at=1.9u
meas tran dout_high find ratio at=4.9u
meas tran rest_max max ratio from=0.6u to=1.95u
let settle_start = dout_rise + 20n
meas tran dip min ratio from=$&settle_start to=4.9u

* supply current at rest and while dout is high
meas tran rest avg i(vddcore) from=1u to=1.9u
meas tran active avg i(vddcore) from=4u to=4.9u
let i_rest_ua = -1e6*rest
let i_active_ua = -1e6*active

echo "delay_ns = $&delay_ns"
echo "release_ns = $&release_ns"
echo "dout_low_frac = $&dout_low"
echo "dout_high_frac = $&dout_high"
echo "rest_max_frac = $&rest_max"
echo "after_edge_min_frac = $&dip"
echo "i_rest_ua = $&i_rest_ua"
echo "i_active_ua = $&i_active_ua"
.endc
.end
