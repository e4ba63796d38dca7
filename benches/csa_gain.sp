* csa charge gain with its bias block

.param q_e=1640
.param charge={q_e*1.602176634e-19}

* supply, reference and power-down
vvdd vdd 0 {vdd}
vvss vss 0 0
iibias vdd ibias 2u
* the reference's compliance ends one diode above VDD, as at the pin's ESD diode; without it gmin
* stepping can drive IBIAS to hundreds of volts and stop short of the operating point
xdibias ibias vdd dpantenna l=10u w=10u
vpd pd 0 0
vinj inj 0 0

* detector, and the charge as a 10 ns current pulse out of DET
cdet det 0 460f
ileak det 0 1p
iq det 0 pulse(0 {charge/10n} 2u 1n 1n 9n 1)

* blocks as in the channel, loops closed
xbias ibias pd vbn vbp vunit vhys vbl vpsrc vcasp vcasn vfb vfbr vfbr vdd vss bias
xcsa det inj out out sfo vpsrc vcasp vcasn vfb vbn vbp vdd vss csa

* wire loads between blocks, as in the channel
xwdet det vss cparasitic C=10f
xwout out vss cparasitic C=3f
xwsfo sfo vss cparasitic C=5f
xwvfb vfb vss cparasitic C=5f
xwvbn vbn vss cparasitic C=10f
xwvbp vbp vss cparasitic C=10f

* shaper input as the follower load: Rs (rppd, about 33 kohm) into C1 (about 3.5 pF)
rshaper sfo shaper_in 33k
cshaper shaper_in vss 3.5p

.option method=gear reltol=1e-4 abstol=1e-15
.control
set num_threads=1
save v(out) v(det) @iq[current]
tran 2n 6u

* charge of the pulse
meas tran charge_c integ @iq[current] from=1.9u to=2.1u
let charge_fc = charge_c*1e15
echo "charge_fc = $&charge_fc"

* Both the rest level and Mf's return are read as lines through two points and taken
* to the middle of the pulse (2.005 us). The line through the rest level removes the
* slow drift that the operating point leaves in the bias block.
meas tran rest1_v find v(out) at=1u
meas tran rest2_v find v(out) at=2u
meas tran return1_v find v(out) at=3u
meas tran return2_v find v(out) at=5u
let drift_mv_us = (rest2_v - rest1_v)*1e3
let return_mv_us = (return2_v - return1_v)*1e3/2
let rest_v = rest2_v + drift_mv_us*0.005e-3
let step_mv = (return1_v - rest_v)*1e3 - return_mv_us*0.995
let gain_mv_fc = step_mv/charge_fc
echo "rest_v = $&rest_v"
echo "drift_mv_us = $&drift_mv_us"
echo "return_mv_us = $&return_mv_us"
echo "step_mv = $&step_mv"

* output shortly after the rise and at its peak, against the rest line
meas tran early_v find v(out) at=2.3u
meas tran peak_v max v(out) from=2u to=3u
let early_mv = (early_v - rest2_v)*1e3 - drift_mv_us*0.3
let peak_mv = (peak_v - rest2_v)*1e3
echo "early_mv = $&early_mv"
echo "peak_mv = $&peak_mv"
echo "gain_mv_fc = $&gain_mv_fc"
.endc
.end
