* kosa-pulse channel bench harness

* device under test
xdut det inj vth ibias trim0 trim1 trim2 trim3 trim4 pd clr hit shout vdd 0 kosa_channel

* detector: 460 fF and 1 pA of leakage out of DET
cdet det 0 460f
ileak det 0 1p

* charge: a current pulse out of DET, 10 ns of area at q_e electrons; the AC value names it as .noise input
iq det 0 ac 1 pulse(0 {q_e*1.602176634e-19/10n} {t_pulse} 1n 1n 9n 1)

* reference current, drawn from the supply rail
iibias vdd ibias 2u
* the reference's compliance ends one diode above VDD, as at the pin's ESD diode; without it gmin
* stepping can drive IBIAS to hundreds of volts and stop short of the operating point
xdibias ibias vdd dpantenna l=10u w=10u

* threshold through 10 kohm
vvth vth_source 0 {vth_dc}
rvth vth_source vth 10k

* injection input: rest level, then a 10 ns step of inj_step down at t_pulse
vinj inj_source 0 pwl(0 {inj_dc} {t_pulse} {inj_dc} {t_pulse+10n} {inj_dc-inj_step})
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

* power-down through 1 kohm: high until t_pd when pd_level is 1, then low
vpd pd_source 0 pwl(0 {pd_level*vdd} {t_pd} {pd_level*vdd} {t_pd+1n} 0)
rpd pd_source pd 1k

* clear: held from power-up and released at t_clr, then a 0.5 us clear at t_clr2, 1 ns edges
vclr clr_source 0 pwl(0 {vdd} {t_clr} {vdd} {t_clr+1n} 0 {t_clr2} 0 {t_clr2+1n} {vdd} {t_clr2+0.5u} {vdd} {t_clr2+0.5u+1n} 0)
rclr clr_source clr 1k

* output loads
chit hit 0 50f
cshout shout 0 2p
