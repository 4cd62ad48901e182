Piglux edge guard: delay from the sample edge to the swap and LED edges

.include ../spice/piglux_guard.spice
.include ../spice/piglux_commutator.spice
.include ../spice/piglux_capacitors.spice
.include parts/sampler.spice

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vrst rst 0 0

* sequencer outputs, 2 ns edges through kit buffers as in the frame benches
* Every source changes on a rising clock edge, at 1.25 us and then every
* 2.5 us, as at the end of an LED-off half.
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 0.623u 1.25u)
vsample sample_src 0 pulse({vdd} 0 1.25u 2n 2n 1.248u 2.5u)
vswap swap_src 0 pulse(0 {vdd} 1.25u 2n 2n 2.498u 5u)
vled led_src 0 pulse({vdd} 0 1.25u 2n 2n 2.498u 5u)
xbuf_clk clk_src vss vss vdd vdd guard_clk sky130_fd_sc_hd__buf_2
xbuf_sample sample_src vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_swap swap_src vss vss vdd vdd seq_swap sky130_fd_sc_hd__buf_2
xbuf_led led_src vss vss vdd vdd seq_led_on sky130_fd_sc_hd__buf_2

* guard and its loads: the commutator with the capacitors, the LED edge, two samplers
xguard vdd vss pd guard_clk seq_swap seq_led_on swap led_on piglux_guard
xcomm vdd vss swap sum_p sum_n out_p out_n topa bota topb botb piglux_commutator
xcaps vdd vss rst pd topa bota topb botb sum_p sum_n piglux_capacitors
vsum_p sum_p 0 {vdd / 2}
vsum_n sum_n 0 {vdd / 2}
vout_p out_p 0 {vdd / 2}
vout_n out_n 0 {vdd / 2}
rled led_on led_edge 20k
cled led_edge 0 1p
xsp vdd vss sample out_p sp piglux_sampler
xsn vdd vss sample out_n sn piglux_sampler

* The step is capped at 0.2 ns instead of the 0.05 ns print step, which took
* five minutes; the edges still get steps of picoseconds from the error control.
.tran 0.05n 6.3u 0 0.2n

* two sample edges: swap rises and the LED turns off after the first,
* swap falls and the LED turns on after the second
.meas tran sample_1 when v(sample)={vdd / 2} fall=1
.meas tran sample_2 when v(sample)={vdd / 2} fall=2
.meas tran swap_rise when v(swap)={vdd / 2} rise=1 td=1u
.meas tran swap_fall when v(swap)={vdd / 2} fall=1 td=3u
.meas tran led_fall when v(led_on)={vdd / 2} fall=1 td=1u
.meas tran led_rise when v(led_on)={vdd / 2} rise=1 td=3u
.meas tran guard_swap_rise_ns param='(swap_rise - sample_1) * 1e9'
.meas tran guard_swap_fall_ns param='(swap_fall - sample_2) * 1e9'
.meas tran guard_led_fall_ns param='(led_fall - sample_1) * 1e9'
.meas tran guard_led_rise_ns param='(led_rise - sample_2) * 1e9'
.meas tran guard_min_ns param='min(min(guard_swap_rise_ns, guard_swap_fall_ns), min(guard_led_fall_ns, guard_led_rise_ns))'
.meas tran guard_max_ns param='max(max(guard_swap_rise_ns, guard_swap_fall_ns), max(guard_led_fall_ns, guard_led_rise_ns))'
.meas tran guard_skew_ns param='guard_max_ns - guard_min_ns'
.meas tran swap_skew_ns param='abs(guard_swap_rise_ns - guard_swap_fall_ns)'
.end
