* csa operating point and reset current from its ports

* 4000 e lifts the output by about 125 mV. That keeps Mf's drop above 3.5 U_T through the return
* window and the output below the top of its range at 70 C, where the CSA's loop gain falls and a
* larger step reads I_F low.
.param q_e=4000 t_step=1u t_early=3u t_late=11u
.csparam q_e={q_e}
.csparam t_step={t_step}
.csparam t_early={t_early}
.csparam t_late={t_late}

* supply, reference and detector
vvdd vdd 0 {vdd}
vvss vss 0 0
iibias vdd ibias 2u
* the reference's compliance ends one diode above VDD, as at the pin's ESD diode; without it gmin
* stepping can drive IBIAS to hundreds of volts and stop short of the operating point
xdibias ibias vdd dpantenna l=10u w=10u
vpd pd 0 0
vinj inj 0 0
cdet det 0 460f
ileak det 0 1p

* charge step out of DET, 10 ns of area at q_e electrons
iq det 0 pulse(0 {q_e*1.602176634e-19/10n} {t_step} 1n 1n 9n 1)

* run temperature as a node
btemp temp_c 0 v=temper

* blocks as in the channel, loop closed
xbias ibias pd vbn vbp vunit vhys vbl vpsrc vcasp vcasn vfb vfbr vfbr vdd vss bias
xcsa det inj out out sfo vpsrc vcasp vcasn vfb vbn vbp vdd vss csa

* A tenth of the usual relative tolerance: at 1e-4 Newton accepts about 27 uV of error at DET, which
* on 460 fF is charge enough to stall the return of the extracted CSA in some mismatch samples.
* At the default gmin of 1e-12 S, operating points that ngspice reached by source stepping left the
* replica's drain drifting in the transient (the output moved about 300 uV before the step and I_F
* read 25% low). A gmin of 1e-14 S with gmin steps of 1.5 reaches nearly every mismatch sample at
* rest; the post still refuses a transient that starts more than 150 uV away from the operating point.
.option method=gear reltol=1e-5 gmin=1e-14 gminfactor=1.5
.control
set num_threads=1
* A few mismatch samples at slow_cold and 0 C reach their rest only through ngspice's transient
* fallback. By default that fallback stops after 10 us, inside the wake logic's hold; 2 ms takes it
* past the wake-up to rest, and the post counts a fallback only when it ran at least 1 ms.
let optran_stop_s = 2e-3
optran 1 1 1 100n $&optran_stop_s 0
echo "optran_stop_s = $&optran_stop_s"
op

* rest levels
let rest_drop_mv = (v(out) - v(det))*1e3
let temp_c = v(temp_c)
let det_v = v(det)
let out_v = v(out)
let fold_v = v(xcsa.fold)
let vpsrc_v = v(vpsrc)
let vfb_v = v(vfb)
let replica_offset_mv = (v(xbias.detr) - v(det))*1e3
let mfr_vds_mv = (v(xbias.dr) - v(xbias.detr))*1e3
echo "rest_drop_mv = $&rest_drop_mv"
echo "temp_c = $&temp_c"
echo "det_v = $&det_v"
echo "out_v = $&out_v"
echo "fold_v = $&fold_v"
echo "vpsrc_v = $&vpsrc_v"
echo "vfb_v = $&vfb_v"
echo "replica_offset_mv = $&replica_offset_mv"
echo "mfr_vds_mv = $&mfr_vds_mv"

* step out of DET, then sample the return 2 to 10 us after it
save v(out) v(det)
let stop_s = t_late + 0.2u
tran 20n $&stop_s
let before_time_s = t_step - 0.1u
meas tran out_before_v find v(out) at=$&before_time_s
meas tran out_early_v find v(out) at=$&t_early
meas tran out_late_v find v(out) at=$&t_late
meas tran det_late_v find v(det) at=$&t_late
let charge_c = q_e*1.602176634e-19
let step_time_s = t_step
let early_time_s = t_early
let late_time_s = t_late
let late_drop_mv = (out_late_v - det_late_v)*1e3
echo "charge_c = $&charge_c"
echo "step_time_s = $&step_time_s"
echo "early_time_s = $&early_time_s"
echo "late_time_s = $&late_time_s"
echo "late_drop_mv = $&late_drop_mv"
.endc
.end
