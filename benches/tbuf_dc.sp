* test buffer transfer and input load

* supply and bench stand-ins for the bias block
vdd vdd 0 {vdd}
vddbuf vddbuf 0 {vdd}
vss vss 0 0
ibp vbp vss 1u
xmbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
ibn vdd vbn 1u
xmbn vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1

* buffer with its pad load, driven from sh through the shaper output resistance
vin src vss dc 0.45 ac 1
rsrc src in 1k
xbuf in out out vbn vbp vddbuf vss tbuf
cload out vss 2p

.control
set num_threads=1
save v(in) v(out) i(vin) i(vddbuf)

* sweep the input over the test range
dc vin 0.1 0.65 5m
let error = v(out) - v(in)
meas dc error_150 find error at=0.15
meas dc error_300 find error at=0.3
meas dc error_450 find error at=0.45
meas dc error_600 find error at=0.6
let slope = deriv(v(out))
meas dc slope_min min slope from=0.15 to=0.6
meas dc slope_max max slope from=0.15 to=0.6
let err_150_mv = 1e3*error_150
let err_300_mv = 1e3*error_300
let err_450_mv = 1e3*error_450
let err_600_mv = 1e3*error_600
echo "err_150_mv = $&err_150_mv"
echo "err_300_mv = $&err_300_mv"
echo "err_450_mv = $&err_450_mv"
echo "err_600_mv = $&err_600_mv"
echo "gain_min = $&slope_min"
echo "gain_max = $&slope_max"

* input load and supply current at the baseline
op
let i_tbuf_ua = -1e6*i(vddbuf)
echo "i_tbuf_ua = $&i_tbuf_ua"
ac dec 10 10k 10meg
let cin = imag(-i(vin))/(2*pi*frequency)
meas ac cin_100k find cin at=100k
let cin_ff = 1e15*cin_100k
echo "cin_ff = $&cin_ff"
.endc
.end
