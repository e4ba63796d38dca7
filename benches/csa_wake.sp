* csa and bias wake after power-down

* supply, reference and power-down
vvdd vdd 0 {vdd}
vvss vss 0 0
iibias vdd ibias 2u
* the reference's compliance ends one diode above VDD, as at the pin's ESD diode; without it gmin
* stepping can drive IBIAS to hundreds of volts and stop short of the operating point
xdibias ibias vdd dpantenna l=10u w=10u
vpd pd_source 0 pwl(0 {vdd} 10u {vdd} {10u+1n} 0)
rpd pd_source pd 1k

* detector and injection input
cdet det 0 460f
ileak det 0 1p
vinj inj 0 0

* blocks as in the channel, loop closed
xbias ibias pd vbn vbp vunit vhys vbl vpsrc vcasp vcasn vfb vfbr vfbr vdd vss bias
xcsa det inj out out sfo vpsrc vcasp vcasn vfb vbn vbp vdd vss csa

* wire loads, and the shaper input network as the follower load
xwdet det vss cparasitic C=10f
xwout out vss cparasitic C=3f
xwsfo sfo vss cparasitic C=5f
xwvfb vfb vss cparasitic C=5f
xwvbn vbn vss cparasitic C=10f
xwvbp vbp vss cparasitic C=10f
rshaper sfo shaper_in 250k
cshaper shaper_in vss 4p

.option method=gear reltol=1e-4 gmin=1e-14 gminfactor=3
* PD is high at t = 0, so the operating point is the power-down state. The off mirror chains in it
* float near VDD on leakage alone, and the last step of gmin stepping from the default 1e-12 S fails
* there; a smaller gmin ends the stepping near their real levels. In gmin steps of 2 (the channel's)
* or 10 the stepping still failed at slow_cold and the operating point came from ngspice's transient
* fallback; in steps of 3 it converges at the three corners and the four crossings.
.nodeset v(xbias.pdb)=0 v(xbias.tcap)=0 v(xbias.hold)={vdd} v(xbias.holdb)=0 v(xbias.dr)=0
.nodeset v(xbias.conb)={vdd} v(xbias.con)=0 v(xbias.bste)={vdd} v(xbias.bstb)=0 v(xbias.bs)={vdd}
.control
set num_threads=1
save v(out) v(vfb) i(vvdd)
tran 20n 1m

* take the final level and the last exit from a 3 mV band
meas tran out_final_v avg v(out) from=950u to=1m
let error = abs(v(out) - out_final_v)
meas tran t_last when error=3m cross=last
let wake_us = (t_last - 10u)*1e6
meas tran vfb_final_v find v(vfb) at=1m
meas tran idd_pd avg i(vvdd) from=5u to=9u
meas tran idd_on avg i(vvdd) from=950u to=1m
let supply_pd_ua = -idd_pd*1e6
let supply_on_ua = -idd_on*1e6
echo "out_final_v = $&out_final_v"
echo "wake_us = $&wake_us"
echo "vfb_final_v = $&vfb_final_v"
echo "supply_pd_ua = $&supply_pd_ua"
echo "supply_on_ua = $&supply_on_ua"
.endc
.end
