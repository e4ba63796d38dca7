* shaper offset and supply current

* supplies and bench stand-ins for the bias block
vdd vdd 0 {vdd}
vddsh vddsh 0 {vdd}
vss vss 0 0
ibp vbp vss 1u
xmbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
ibn vdd vbn 1u
xmbn vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1
vbl vbl vss 0.45

* follower stand-in
vsrc src vss 0.75
rsrc src in 27k

* shaper with its loads
xsh in sh sh vbl vbn vbp vddsh vss shaper
xbuf sh shout shout vbn vbp vdd vss tbuf
xcw sh vss cparasitic C=10f
xcd sh vss cparasitic C=40f
cload shout vss 2p

.control
set num_threads=1
op
let offset_mv = 1e3*(v(sh) - v(vbl))
let i_shaper_ua = -1e6*i(vddsh)
echo "offset_mv = $&offset_mv"
echo "i_shaper_ua = $&i_shaper_ua"
.endc
.end
