* Piglux power-down and SLEEP: pd high, then pd low with no frame, clock running, routed sequencer

.include ../spice/piglux_channel.spice
.include ../spice/piglux_guard.spice
.include parts/sampler.spice
.include $ROOT/build/flow/sequencer_routed.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies: the IP apart from the bench parts
vdd_ip vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* clock, start, pd and cycles through 1 kOhm
* The clock edges are 1 ns, as from an on-chip driver. Crowbar current in the
* cells on clk grows with the edge time, and 5 ns edges nearly triple the
* sequencer's share at fast_hot.
vclk clk_src 0 pulse(0 {vdd} 0.1u 1n 1n 0.624u 1.25u)
rclk clk_src clk 1k
vstart start_src 0 0
rstart start_src start 1k
vpd pd_src 0 pwl(0 {vdd} 50u {vdd} 50.001u 0)
rpd pd_src pd 1k
vcyc0 cyc0_src 0 0
rcyc0 cyc0_src cyc0 1k
vcyc1 cyc1_src 0 0
rcyc1 cyc1_src cyc1 1k
vcyc2 cyc2_src 0 0
rcyc2 cyc2_src cyc2 1k
vcyc3 cyc3_src 0 0
rcyc3 cyc3_src cyc3 1k
vcyc4 cyc4_src 0 0
rcyc4 cyc4_src cyc4 1k
vcyc5 cyc5_src 0 {vdd}
rcyc5 cyc5_src cyc5 1k

* routed sequencer and its output buffers
xseq clk pd start cyc0 cyc1 cyc2 cyc3 cyc4 cyc5 q_led_on q_sample q_ready q_bias_en q_rst q_swap
+ q_cmclk q_frame_clk q_guard_clk vdd 0 sequencer
xbuf_led_on q_led_on 0 0 vdd vdd seq_led_on sky130_fd_sc_hd__buf_2
xbuf_sample q_sample 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_ready q_ready 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
xbuf_bias_en q_bias_en 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuf_rst q_rst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbuf_swap q_swap 0 0 vdd vdd seq_swap sky130_fd_sc_hd__buf_2
xbuf_cmclk q_cmclk 0 0 vdd vdd cmclk sky130_fd_sc_hd__buf_2
xbuf_guard_clk q_guard_clk 0 0 vdd vdd guard_clk sky130_fd_sc_hd__buf_2
xbuf_frame_clk q_frame_clk 0 0 vdd vdd frame_clk sky130_fd_sc_hd__buf_2

* edge guard and channel
xguard vdd 0 pd guard_clk seq_swap seq_led_on swap led_on piglux_guard
xdut vdd 0 pd bias_en rst swap cmclk pdp pdn outp outn piglux_channel

* photodiode: 20 pF and 0.3 uA of ambient
cpd pdp pdn 20p
iamb pdp pdn 0.3u

* ADC samplers
xsp vdd_bench 0 sample outp sp piglux_sampler
xsn vdd_bench 0 sample outn sn piglux_sampler

.save i(vdd_ip) v(pd) v(bias_en) v(rst) v(frame_clk) v(guard_clk) v(ready)

* KLU gave the same currents at tt in 8 minutes against 13. Bypass skips
* the devices whose terminals did not move since their last evaluation,
* nearly all of them here: the same currents at tt to 0.02% in two thirds of
* the time.
.option klu bypass=1

* The deck starts from the operating point in power-down, so 20 us settle
* it; SLEEP follows the release by 30 us. Each state is then averaged over
* 24 clock periods, a whole number of them. The clocks and the bias are
* checked over the whole of SLEEP, 60 us.
.control
tran 0.25u 110u
meas tran i_pd avg i(vdd_ip) from=20u to=50u
meas tran i_sleep avg i(vdd_ip) from=80u to=110u
meas tran frame_clk_max max v(frame_clk) from=50.1u to=110u
meas tran guard_clk_max max v(guard_clk) from=50.1u to=110u
meas tran bias_en_max max v(bias_en) from=50.1u to=110u
let pd_na = -1e9 * i_pd
let sleep_na = -1e9 * i_sleep
print pd_na

* SLEEP must stop the core and guard clocks and keep the bias off
if frame_clk_max < 0.5 & guard_clk_max < 0.5 & bias_en_max < 0.5
  print sleep_na
else
  echo "error: the sequencer left SLEEP after the pd release"
end
.endc

.end
