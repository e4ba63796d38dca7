* shaper step response
.param q330=330 q1640=1640 q3300=3300
.param cf=5f follower=0.9 edge=15n

* supply and bench stand-ins for the bias block
vdd vdd 0 {vdd}
vss vss 0 0
ibp vbp vss 1u
xmbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
ibn vdd vbn 1u
xmbn vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1
vbl vbl vss 0.45

* follower stand-ins, steps of 0.9 Q/Cf at 2 us through its 27 kohm output resistance
vin1 src1 vss pwl(0 0.75 2u 0.75 {2u+edge} {0.75+follower*q330*1.602e-19/cf})
vin2 src2 vss pwl(0 0.75 2u 0.75 {2u+edge} {0.75+follower*q1640*1.602e-19/cf})
vin3 src3 vss pwl(0 0.75 2u 0.75 {2u+edge} {0.75+follower*q3300*1.602e-19/cf})
rsrc1 src1 in1 27k
rsrc2 src2 in2 27k
rsrc3 src3 in3 27k

* shapers with the loop closed as in the channel
xsh1 in1 sh1 sh1 vbl vbn vbp vdd vss shaper
xsh2 in2 sh2 sh2 vbl vbn vbp vdd vss shaper
xsh3 in3 sh3 sh3 vbl vbn vbp vdd vss shaper

* loads: test buffer, wire, and a stand-in for the discriminator gates
xbuf1 sh1 shout1 shout1 vbn vbp vdd vss tbuf
xbuf2 sh2 shout2 shout2 vbn vbp vdd vss tbuf
xbuf3 sh3 shout3 shout3 vbn vbp vdd vss tbuf
xcw1 sh1 vss cparasitic C=10f
xcw2 sh2 vss cparasitic C=10f
xcw3 sh3 vss cparasitic C=10f
xcd1 sh1 vss cparasitic C=40f
xcd2 sh2 vss cparasitic C=40f
xcd3 sh3 vss cparasitic C=40f
cload1 shout1 vss 2p
cload2 shout2 vss 2p
cload3 shout3 vss 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(sh1) v(sh2) v(sh3) i(vdd)
tran 5n 12u

* measure baseline and peaks
meas tran baseline_v find v(sh2) at=1.95u
meas tran sh1_min min v(sh1) from=2u to=8u
meas tran sh2_min min v(sh2) from=2u to=8u
meas tran sh3_min min v(sh3) from=2u to=8u
meas tran base1 find v(sh1) at=1.95u
meas tran base3 find v(sh3) at=1.95u

* take the peaking time where the slope turns
let slope1 = deriv(v(sh1))
let slope2 = deriv(v(sh2))
let slope3 = deriv(v(sh3))
meas tran t1 when slope1=0 rise=1 from=2.05u
meas tran t2 when slope2=0 rise=1 from=2.05u
meas tran t3 when slope3=0 rise=1 from=2.05u

let peak_330_mv = 1e3*(base1 - sh1_min)
let peak_1640_mv = 1e3*(baseline_v - sh2_min)
let peak_3300_mv = 1e3*(base3 - sh3_min)
let tpeak_330_ns = 1e9*(t1 - 2u)
let tpeak_1640_ns = 1e9*(t2 - 2u)
let tpeak_3300_ns = 1e9*(t3 - 2u)
let sens_mv_fc = peak_1640_mv/(1640*1.602e-4)
echo "baseline_v = $&baseline_v"
echo "peak_330_mv = $&peak_330_mv"
echo "peak_1640_mv = $&peak_1640_mv"
echo "peak_3300_mv = $&peak_3300_mv"
echo "tpeak_330_ns = $&tpeak_330_ns"
echo "tpeak_1640_ns = $&tpeak_1640_ns"
echo "tpeak_3300_ns = $&tpeak_3300_ns"
echo "sens_mv_fc = $&sens_mv_fc"
.endc
.end
