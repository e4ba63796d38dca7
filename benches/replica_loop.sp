kosa-pulse vfb replica loop gain
.include $ROOT/build/netlist/kosa_channel_loops.spice

.param vth_dc=0.15 inj_dc=0.11 trim_code=16
.option method=gear reltol=1e-4

* break the replica loop between its follower and the Mfr gate, tie the other three
xdut det inj vth ibias trim0 trim1 trim2 trim3 trim4 pd clr hit shout vdd 0
+ csa_out csa_out sh sh shout vfbr replica_fb kosa_channel_loops

* probe: 0 V from the Mfr gate to the follower output, and a current into the follower output
vprobe replica_fb vfbr dc 0 ac 1
iprobe 0 vfbr dc 0 ac 0

* supply
vvdd vdd 0 {vdd}

* detector: 460 fF and 1 pA of leakage out of DET
cdet det 0 460f
ileak det 0 1p

* reference current, drawn from the supply rail
iibias vdd ibias 2u
* the reference's compliance ends one diode above VDD, as at the pin's ESD diode; without it gmin
* stepping can drive IBIAS to hundreds of volts and stop short of the operating point
xdibias ibias vdd dpantenna l=10u w=10u

* threshold through 10 kohm
vvth vth_source 0 {vth_dc}
rvth vth_source vth 10k

* injection input at rest through 1 kohm
vinj inj_source 0 {inj_dc}
rinj inj_source inj 1k

* trim word through 1 kohm
vtrim0 trim0_source 0 {trim_code - 2*floor(trim_code/2) > 0.5 ? vdd : 0}
vtrim1 trim1_source 0 {floor(trim_code/2) - 2*floor(trim_code/4) > 0.5 ? vdd : 0}
vtrim2 trim2_source 0 {floor(trim_code/4) - 2*floor(trim_code/8) > 0.5 ? vdd : 0}
vtrim3 trim3_source 0 {floor(trim_code/8) - 2*floor(trim_code/16) > 0.5 ? vdd : 0}
vtrim4 trim4_source 0 {floor(trim_code/16) - 2*floor(trim_code/32) > 0.5 ? vdd : 0}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k

* power-down low and clear held, each through 1 kohm
vpd pd_source 0 0
rpd pd_source pd 1k
vclr clr_source 0 {vdd}
rclr clr_source clr 1k

* output loads
chit hit 0 50f
cshout shout 0 2p

.control
set num_threads=1
save v(vfbr) i(vprobe)

* inject voltage, then current
ac dec 40 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g

* write both runs' probe voltage and current
let out_v = ac1.v(vfbr)
let probe_i = -ac1.i(vprobe)
let out_v_iinj = ac2.v(vfbr)
let probe_i_iinj = -ac2.i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata loop_probe.txt out_v probe_i out_v_iinj probe_i_iinj
.endc
.end
