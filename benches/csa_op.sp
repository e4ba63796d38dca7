* csa operating point with its bias block

* supply, reference and detector
vvdd vdd 0 {vdd}
vvss vss 0 0
iibias vdd ibias 2u
vpd pd 0 0
vinj inj 0 0
cdet det 0 460f
ileak det 0 1p

* blocks as in the channel, loop closed
xbias ibias pd vbn vbp vunit vhys vbl vpsrc vcasp vcasn vfb vfbr vfbr vdd vss bias
xcsa det inj out out sfo vpsrc vcasp vcasn vfb vbn vbp vdd vss csa

* copy of Mf with its drain high, so it carries the forward current alone
edet det_copy 0 det 0 1
xmf_copy vdd vfb det_copy vss sg13_lv_nmos w=0.45u l=10u ng=3

.option method=gear reltol=1e-4
.control
set num_threads=1
op

* gate current, forward current and margin over leakage plus gate current
let ig_pa = @n.xcsa.xm1.nsg13_lv_nmos[ige]*1e12
let mf_forward_pa = @n.xmf_copy.nsg13_lv_nmos[ids]*1e12
let mf_margin = mf_forward_pa/(1 + ig_pa)
let input_ua = @n.xcsa.xm1.nsg13_lv_nmos[ids]*1e6
let det_v = v(det)
let out_v = v(out)
let fold_v = v(xcsa.fold)
let vpsrc_v = v(vpsrc)
let vfb_v = v(vfb)
let replica_offset_mv = (v(xbias.detr) - v(det))*1e3
let mfr_vds_mv = (v(xbias.dr) - v(xbias.detr))*1e3
let mfr_pa = @n.xbias.xmfr.nsg13_lv_nmos[ids]*1e12
echo "ig_pa = $&ig_pa"
echo "mf_forward_pa = $&mf_forward_pa"
echo "mf_margin = $&mf_margin"
echo "input_ua = $&input_ua"
echo "det_v = $&det_v"
echo "out_v = $&out_v"
echo "fold_v = $&fold_v"
echo "vpsrc_v = $&vpsrc_v"
echo "vfb_v = $&vfb_v"
echo "replica_offset_mv = $&replica_offset_mv"
echo "mfr_vds_mv = $&mfr_vds_mv"
echo "mfr_pa = $&mfr_pa"
.endc
.end
