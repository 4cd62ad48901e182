* Piglux power-down: pd asserted, clock running, synthesised sequencer

.include ../spice/piglux_channel.spice
.include parts/sampler.spice
.include $ROOT/build/seq/sequencer_gates.spice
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
vpd pd_src 0 {vdd}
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

* sequencer gates and their output buffers
xseq clk pd start cyc0 cyc1 cyc2 cyc3 cyc4 cyc5 seq_led_on seq_sample seq_ready
+ seq_bias_en seq_rst seq_swap seq_cmclk vdd 0 sequencer
xbuf_led_on seq_led_on 0 0 vdd vdd led_on sky130_fd_sc_hd__buf_2
xbuf_sample seq_sample 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_ready seq_ready 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
xbuf_bias_en seq_bias_en 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuf_rst seq_rst 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbuf_swap seq_swap 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2
xbuf_cmclk seq_cmclk 0 0 vdd vdd cmclk sky130_fd_sc_hd__buf_2

* channel
xdut vdd 0 pd bias_en rst swap cmclk pdp pdn outp outn piglux_channel

* photodiode: 20 pF and 0.3 uA of ambient
cpd pdp pdn 20p
iamb pdp pdn 0.3u

* ADC samplers
xsp vdd_bench 0 sample outp sp piglux_sampler
xsn vdd_bench 0 sample outn sn piglux_sampler

.save i(vdd_ip) v(pdp) v(pdn) v(outp) v(outn) v(bias_en) v(rst)

.control
tran 0.25u 200u
meas tran i_avg avg i(vdd_ip) from=100u to=200u
meas tran v_pdp find v(pdp) at=200u
meas tran v_pdn find v(pdn) at=200u
let pd_na = -1e9 * i_avg
print pd_na
.endc

.end
