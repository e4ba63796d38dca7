* hit latch edge set and clear
.param edge=1n

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* dout edges at 1, 4.5, 8, 11.5 and 14.5 us
vdout dout_src vss pwl(0 0 1u 0 {1u+edge} {vdd} 2u {vdd} {2u+edge} 0
+ 4.5u 0 {4.5u+edge} {vdd} 7u {vdd} {7u+edge} 0
+ 8u 0 {8u+edge} {vdd} 10.8u {vdd} {10.8u+edge} 0
+ 11.5u 0 {11.5u+edge} {vdd} 13.5u {vdd} {13.5u+edge} 0
+ 14.5u 0 {14.5u+edge} {vdd})

* CLR at start-up, as a pulse, and held across the second dout edge
vclr clr_src vss pwl(0 {vdd} 0.5u {vdd} {0.5u+edge} 0
+ 3u 0 {3u+edge} {vdd} 3.5u {vdd} {3.5u+edge} 0
+ 4u 0 {4u+edge} {vdd} 5.5u {vdd} {5.5u+edge} 0)

* PD once with dout high, then held across a dout edge
vpd pd_src vss pwl(0 0 9u 0 {9u+edge} {vdd} 10u {vdd} {10u+edge} 0
+ 11u 0 {11u+edge} {vdd} 12.5u {vdd} {12.5u+edge} 0)

* source impedance of the driving stages
rdout dout_src dout 1k
rclr clr_src clr 1k
rpd pd_src pd 1k
xwdout dout vss cparasitic C=2f

* latch with the HIT load
xlatch dout clr pd hit vdd vss latch
chit hit vss 50f

* switch to gear, because trapezoidal steps of 5 ns across the 1 ns edges flip the latch at random
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(dout) v(clr) v(pd) v(hit) v(xlatch.setn) i(vdd)
tran 5n 15u

* take the extreme of HIT over each step
meas tran vsupply find v(vdd) at=1u
meas tran hit_cleared max v(hit) from=0.6u to=0.99u
meas tran hit_set min v(hit) from=1.1u to=2.9u
meas tran hit_clr_pulse max v(hit) from=3.1u to=3.99u
meas tran hit_clr_held max v(hit) from=4u to=5.49u
meas tran hit_clr_released max v(hit) from=5.5u to=7.99u
meas tran hit_next_edge min v(hit) from=8.1u to=8.99u
meas tran hit_pd max v(hit) from=9.1u to=9.99u
meas tran hit_pd_released max v(hit) from=10u to=10.99u
meas tran hit_pd_held max v(hit) from=11u to=12.49u
meas tran hit_pd_edge_released max v(hit) from=12.5u to=14.49u
meas tran hit_last_edge find v(hit) at=14.9u

* count every step on the wrong side of 10% or 90%
let high = 0.9*vsupply
let low = 0.1*vsupply
let failures = 0
let failures = failures + (hit_cleared gt low)
let failures = failures + (hit_set lt high)
let failures = failures + (hit_clr_pulse gt low)
let failures = failures + (hit_clr_held gt low)
let failures = failures + (hit_clr_released gt low)
let failures = failures + (hit_next_edge lt high)
let failures = failures + (hit_pd gt low)
let failures = failures + (hit_pd_released gt low)
let failures = failures + (hit_pd_held gt low)
let failures = failures + (hit_pd_edge_released gt low)
let failures = failures + (hit_last_edge lt high)

* delays and the internal set pulse
let half = 0.5*vsupply
meas tran dout_rise when v(dout)=$&half rise=1 from=0.9u
meas tran hit_rise when v(hit)=$&half rise=1 from=0.9u
meas tran clr_rise when v(clr)=$&half rise=1 from=2.9u
meas tran hit_fall when v(hit)=$&half fall=1 from=2.9u
meas tran set_start when v(xlatch.setn)=$&half fall=1 from=0.9u
meas tran set_end when v(xlatch.setn)=$&half rise=1 from=0.9u
let set_delay_ns = 1e9*(hit_rise - dout_rise)
let clear_delay_ns = 1e9*(hit_fall - clr_rise)
let set_pulse_ns = 1e9*(set_end - set_start)

* supply current while idle, HIT high and HIT low
meas tran idle_high avg i(vdd) from=2.3u to=2.9u
meas tran idle_low avg i(vdd) from=6.5u to=6.9u
let i_idle_high_na = -1e9*idle_high
let i_idle_low_na = -1e9*idle_low

echo "failures = $&failures"
echo "set_delay_ns = $&set_delay_ns"
echo "clear_delay_ns = $&clear_delay_ns"
echo "set_pulse_ns = $&set_pulse_ns"
echo "i_idle_high_na = $&i_idle_high_na"
echo "i_idle_low_na = $&i_idle_low_na"
.endc
.end
