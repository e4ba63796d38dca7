* test buffer step into the pad load
.param edge=15n low=0.2 high=0.45

* supply and bench stand-ins for the bias block
vdd vdd 0 {vdd}
vss vss 0 0
ibp vbp vss 1u
xmbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
ibn vdd vbn 1u
xmbn vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1

* falling step like a pulse on sh, then back to the baseline
vin src vss pwl(0 {high} 2u {high} {2u+edge} {low} 6u {low} {6u+edge} {high})
rsrc src in 1k
xbuf in out out vbn vbp vdd vss tbuf
cload out vss 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(in) v(out)
tran 2n 10u

* edges and settling
meas tran base find v(out) at=1.9u
meas tran settled_low find v(out) at=5.9u
meas tran settled_high find v(out) at=9.9u
meas tran fall_start when v(out)=0.425 fall=1
meas tran fall_end when v(out)=0.225 fall=1
meas tran rise_start when v(out)=0.225 rise=1
meas tran rise_end when v(out)=0.425 rise=1
meas tran out_min min v(out) from=2u to=6u
meas tran out_max max v(out) from=6u to=10u
let fall_ns = 1e9*(fall_end - fall_start)
let rise_ns = 1e9*(rise_end - rise_start)
let undershoot_mv = 1e3*(settled_low - out_min)
let overshoot_mv = 1e3*(out_max - settled_high)
let step_gain = (base - settled_low)/0.25
echo "fall_ns = $&fall_ns"
echo "rise_ns = $&rise_ns"
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "step_gain = $&step_gain"
.endc
.end
