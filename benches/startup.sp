* Piglux bias start-up: fast ramp, slow ramp and pd release

.include ../spice/piglux_bias.spice

* fast supply ramp, 1 us
vfast vdd_fast 0 pwl(0 0 1u {vdd})
vpd_fast pd_fast 0 0
xfast vdd_fast 0 pd_fast vbn_fast vbp_fast vcn_fast vcp_fast piglux_bias
vread_fast dread_fast 0 {vdd/2}
xread_fast dread_fast vbn_fast 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slow supply ramp, 1 ms
vslow vdd_slow 0 pwl(0 0 1m {vdd})
vpd_slow pd_slow 0 0
xslow vdd_slow 0 pd_slow vbn_slow vbp_slow vcn_slow vcp_slow piglux_bias
vread_slow dread_slow 0 {vdd/2}
xread_slow dread_slow vbn_slow 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* powered, pd released at 50 us through a 20 ns edge
vwake vdd_wake 0 {vdd}
vpd_wake pd_drive 0 pwl(0 {vdd} 50u {vdd} 50.02u 0)
rpd_wake pd_drive pd_wake 1k
xwake vdd_wake 0 pd_wake vbn_wake vbp_wake vcn_wake vcp_wake piglux_bias
vread_wake dread_wake 0 {vdd/2}
xread_wake dread_wake vbn_wake 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save i(vread_fast) i(vread_slow) i(vread_wake)

* gear, because trapezoidal steps ring on the read currents
.options method=gear

.control
tran 0.2u 1.02m 0 2u
let fast_na = -1e9 * i(vread_fast)
let slow_na = -1e9 * i(vread_slow)
let wake_na = -1e9 * i(vread_wake)

* each current 20 us after its event
meas tran iref_fast_na find fast_na at=21u
meas tran iref_slow_na find slow_na at=1.02m
meas tran iref_wake_na find wake_na at=70u
let currents = vector(3)
let currents[0] = iref_fast_na
let currents[1] = iref_slow_na
let currents[2] = iref_wake_na
let iref_min_na = vecmin(currents)
print iref_min_na
.endc

.end
